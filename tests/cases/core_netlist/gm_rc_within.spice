* gm_rc.spice reduced by core_netlist.reduced_network, with the TAIL trunk
* Rr33 raised from 1.35631 to 7.83 ohm, which moves the common-mode
* admittance at 2.3926 GHz by 0.49% of its magnitude
.subckt vco2g44_gm OUTP OUTN TAIL VB VDD VSS
X0 OUTP__t1 OUTN__gate0 TAIL__diffusion0 TAIL__body sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 TAIL__diffusion0 OUTN__gate0 OUTP__diffusion0 TAIL__body sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 OUTN__diffusion1 OUTP__gate1 TAIL__diffusion1 TAIL__body sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 TAIL__diffusion1 OUTP__gate1 OUTN__diffusion1 TAIL__body sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 OUTP__diffusion2 OUTN__gate2 OUTP__diffusion2 VB__body sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X5 OUTN__diffusion3 OUTP__gate3 OUTN__diffusion3 VB__body sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
Cw0 OUTP__n1 OUTN__n1 5e-15
Cw1 TAIL__n2 VDD 7e-15
Cw2 OUTP__t1 VSS 1e-15
Rr0 OUTN__diffusion1 OUTN 124.305
Rr1 OUTN__diffusion1 OUTN__gate0 28590.1
Rr2 OUTN__diffusion1 OUTN__gate2 23617.9
Rr3 OUTN__diffusion1 OUTN__n1 24.8348
Rr4 OUTN__diffusion3 OUTN__n1 20
Rr5 OUTN__gate0 OUTN 1394.64
Rr6 OUTN__gate0 OUTN__gate2 264982
Rr7 OUTN__gate0 OUTN__n1 278.635
Rr8 OUTN__gate2 OUTN 1152.09
Rr9 OUTN__gate2 OUTN__n1 583.801
Rr10 OUTN__n1 OUTN 0.430024
Rr11 OUTP__diffusion0 OUTP 128.312
Rr12 OUTP__diffusion0 OUTP__gate1 29511.8
Rr13 OUTP__diffusion0 OUTP__gate3 24379.3
Rr14 OUTP__diffusion0 OUTP__n1 64.226
Rr15 OUTP__diffusion0 OUTP__t1 5000
Rr16 OUTP__diffusion2 OUTP__n1 20
Rr17 OUTP__gate1 OUTP 1405.33
Rr18 OUTP__gate1 OUTP__gate3 267012
Rr19 OUTP__gate1 OUTP__n1 278.124
Rr20 OUTP__gate3 OUTP 1160.92
Rr21 OUTP__gate3 OUTP__n1 581.092
Rr22 OUTP__n1 OUTP 0.429743
Rr23 OUTP__n1 OUTP__t1 40
Rr24 TAIL__body TAIL 103.476
Rr25 TAIL__body TAIL__diffusion0 4591.76
Rr26 TAIL__body TAIL__diffusion1 4591.76
Rr27 TAIL__body TAIL__n2 50.0692
Rr28 TAIL__diffusion0 TAIL 55.4477
Rr29 TAIL__diffusion0 TAIL__diffusion1 2460.49
Rr30 TAIL__diffusion0 TAIL__n2 26.8295
Rr31 TAIL__diffusion1 TAIL 55.4477
Rr32 TAIL__diffusion1 TAIL__n2 26.8295
Rr33 TAIL__n2 TAIL 7.83
Rr34 VB__body VB 67.489
.ends vco2g44_gm
