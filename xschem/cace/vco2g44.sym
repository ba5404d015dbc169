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
L 4 60 -120 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -120 {}
T {@symname} -50 -116 0 0 0.2 0.2 {}
T {@name} -50 104 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=OUTP dir=inout}
L 4 -80 -100 -60 -100 {}
T {OUTP} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=OUTN dir=inout}
L 4 -80 -80 -60 -80 {}
T {OUTN} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VTUNE dir=in}
L 4 -80 -60 -60 -60 {}
T {VTUNE} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B0 dir=in}
L 4 -80 -40 -60 -40 {}
T {B0} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B1 dir=in}
L 4 -80 -20 -60 -20 {}
T {B1} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=B2 dir=in}
L 4 -80 0 -60 0 {}
T {B2} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VB dir=in}
L 4 -80 20 -60 20 {}
T {VB} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=inout}
L 4 -80 40 -60 40 {}
T {IBIAS} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
L 4 -80 60 -60 60 {}
T {VDD} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
L 4 -80 80 -60 80 {}
T {VSS} -55 74 0 0 0.15 0.15 {}
