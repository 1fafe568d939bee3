v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 -20 -30 0 -30 {}
L 4 -20 30 0 30 {}
L 4 -20 -30 -20 30 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
A 4 0 0 30 270 180 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Q dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {C} -10 -10 0 0 0.3 0.3 {}
T {A} -35 -34 0 0 0.2 0.2 {}
T {B} -35 6 0 0 0.2 0.2 {}
T {Q} 36.25 -14 0 1 0.2 0.2 {}
T {VDD} 5 -48 0 0 0.15 0.15 {}
T {VSS} 5 36 0 0 0.15 0.15 {}
T {@name} -5 42 0 1 0.2 0.2 {}
T {@symname} -5 -55 0 1 0.2 0.2 {}
