v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 20 {}
L 4 60 20 -60 20 {}
L 4 -60 20 -60 -120 {}
T {@symname} -50 -116 0 0 0.2 0.2 {}
T {@name} -50 24 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=OUTP dir=inout}
L 4 -80 -100 -60 -100 {}
T {OUTP} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=OUTN dir=inout}
L 4 -80 -80 -60 -80 {}
T {OUTN} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=TAIL dir=inout}
L 4 -80 -60 -60 -60 {}
T {TAIL} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VB dir=in}
L 4 -80 -40 -60 -40 {}
T {VB} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
L 4 -80 -20 -60 -20 {}
T {VDD} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
T {VSS} -55 -6 0 0 0.15 0.15 {}
