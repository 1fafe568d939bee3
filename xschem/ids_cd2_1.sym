v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 0 60 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A_T dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A_F dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B_T dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=B_F dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=CD dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {CD} -10 -8 0 0 0.3 0.3 {}
T {A_T} -36 -36 0 0 0.15 0.15 {}
T {A_F} -36 -16 0 0 0.15 0.15 {}
T {B_T} -36 4 0 0 0.15 0.15 {}
T {B_F} -36 24 0 0 0.15 0.15 {}
T {CD} 36 -6 0 1 0.15 0.15 {}
T {VDD} 5 -68 0 0 0.15 0.15 {}
T {VSS} 5 56 0 0 0.15 0.15 {}
T {@name} -5 72 0 1 0.2 0.2 {}
T {@symname} -5 -85 0 1 0.2 0.2 {}
