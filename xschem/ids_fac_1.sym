v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 -40 70 40 70 {}
L 4 -40 -70 -40 70 {}
L 4 40 -70 40 70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=A_T dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A_F dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=B_T dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B_F dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=CI_T dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=CI_F dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=CO_T dir=out}
B 5 57.5 7.5 62.5 12.5 {name=CO_F dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {FAC} -15 -8 0 0 0.3 0.3 {}
T {A_T} -36 -56 0 0 0.15 0.15 {}
T {A_F} -36 -36 0 0 0.15 0.15 {}
T {B_T} -36 -16 0 0 0.15 0.15 {}
T {B_F} -36 4 0 0 0.15 0.15 {}
T {CI_T} -36 24 0 0 0.15 0.15 {}
T {CI_F} -36 44 0 0 0.15 0.15 {}
T {CO_T} 36 -16 0 1 0.15 0.15 {}
T {CO_F} 36 4 0 1 0.15 0.15 {}
T {VDD} 5 -88 0 0 0.15 0.15 {}
T {VSS} 5 76 0 0 0.15 0.15 {}
T {@name} -5 92 0 1 0.2 0.2 {}
T {@symname} -5 -105 0 1 0.2 0.2 {}
