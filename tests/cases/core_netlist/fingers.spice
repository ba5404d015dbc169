* fingers.spice  a mirror of three fingers, two of them swapped, a dummy and two varactors
.subckt vco2g44_bias IBIAS TAIL VSS
X0 TAIL ng VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X1 VSS ng TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 VSS ng TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 TAIL IBIAS VSS sky130_fd_pr__cap_var_lvt w=3 l=0.35
X6 TAIL IBIAS VSS sky130_fd_pr__cap_var_lvt w=3 l=0.35
Cw0 TAIL VSS 1e-15
.ends
