* ideal_spiral_op.spice  two 4.5 nH halves, centre tap at VDD, with 1 mohm each
* The op bench holds its second spiral between voltage sources, which two
* ideal inductors would short at DC; 1 mohm a half adds about 0.1 uS to the
* tank at 2.4 GHz, under 0.1% of the loss that the tests set.
.subckt vco2g44_spiral a b ct sub
la a ia 4.5n
ra ia ct 1m
lb b ib 4.5n
rb ib ct 1m
.ends vco2g44_spiral
