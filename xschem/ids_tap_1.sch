v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -70 -100 40 -100 {lab=VDD}
N 40 -100 80 -100 {lab=VDD}
N 40 -100 40 -80 {lab=VDD}
N 40 -20 80 -20 {lab=VDD}
N 80 -100 80 -20 {lab=VDD}
N -70 100 40 100 {lab=VSS}
N 40 100 80 100 {lab=VSS}
N 40 80 40 100 {lab=VSS}
N 40 20 80 20 {lab=VSS}
N 80 20 80 100 {lab=VSS}
C {iopin.sym} -70 -100 0 1 {name=p1 lab=VDD}
C {iopin.sym} -70 100 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/ntap1.sym} 40 -50 0 0 {name=R2
model=ntap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 40 50 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
