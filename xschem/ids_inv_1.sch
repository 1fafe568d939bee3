v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 0 0 0 {lab=A}
N 0 -50 0 0 {lab=A}
N 0 0 0 50 {lab=A}
N 40 -20 40 0 {lab=Y}
N 40 0 40 20 {lab=Y}
N 40 0 80 0 {lab=Y}
N -70 -100 40 -100 {lab=VDD}
N 40 -100 60 -100 {lab=VDD}
N 60 -100 140 -100 {lab=VDD}
N 140 -100 180 -100 {lab=VDD}
N 40 -100 40 -80 {lab=VDD}
N 40 -50 60 -50 {lab=VDD}
N 60 -100 60 -50 {lab=VDD}
N 140 -100 140 -80 {lab=VDD}
N 140 -20 180 -20 {lab=VDD}
N 180 -100 180 -20 {lab=VDD}
N -70 100 40 100 {lab=VSS}
N 40 100 60 100 {lab=VSS}
N 60 100 140 100 {lab=VSS}
N 140 100 180 100 {lab=VSS}
N 40 80 40 100 {lab=VSS}
N 40 50 60 50 {lab=VSS}
N 60 50 60 100 {lab=VSS}
N 140 80 140 100 {lab=VSS}
N 140 20 180 20 {lab=VSS}
N 180 20 180 100 {lab=VSS}
C {ipin.sym} -40 0 0 0 {name=p1 lab=A}
C {opin.sym} 80 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -70 -100 0 1 {name=p3 lab=VDD}
C {iopin.sym} -70 100 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -50 0 0 {name=MP1
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 50 0 0 {name=MN1
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/ntap1.sym} 140 -50 0 0 {name=R2
model=ntap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 140 50 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
