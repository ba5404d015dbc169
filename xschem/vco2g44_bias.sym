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
L 4 60 -120 60 -40 {}
L 4 60 -40 -60 -40 {}
L 4 -60 -40 -60 -120 {}
T {@symname} -50 -116 0 0 0.2 0.2 {}
T {@name} -50 -36 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=IBIAS dir=inout}
L 4 -80 -100 -60 -100 {}
T {IBIAS} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=TAIL dir=inout}
L 4 -80 -80 -60 -80 {}
T {TAIL} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
T {VSS} -55 -66 0 0 0.15 0.15 {}
