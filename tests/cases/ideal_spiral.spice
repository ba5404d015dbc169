* ideal_spiral.spice  two ideal 4.5 nH halves, centre tap at VDD
.subckt vco2g44_spiral a b ct sub
la a ct 4.5n
lb b ct 4.5n
.ends vco2g44_spiral
