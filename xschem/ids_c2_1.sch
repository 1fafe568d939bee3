v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -120 -40 -120 {lab=A}
N 20 -150 20 -170 {lab=p1}
N 20 -90 20 -70 {lab=qn}
N 20 -120 40 -120 {lab=VDD}
N 120 -120 100 -120 {lab=B}
N 160 -150 160 -170 {lab=VDD}
N 160 -90 160 -70 {lab=p1}
N 160 -120 180 -120 {lab=VDD}
N 260 -120 240 -120 {lab=qn}
N 300 -150 300 -170 {lab=VDD}
N 300 -90 300 -70 {lab=Q}
N 300 -120 320 -120 {lab=VDD}
N 400 -120 380 -120 {lab=Q}
N 440 -150 440 -170 {lab=VDD}
N 440 -90 440 -70 {lab=qn}
N 440 -120 460 -120 {lab=VDD}
N -20 120 -40 120 {lab=A}
N 20 90 20 70 {lab=qn}
N 20 150 20 170 {lab=n1}
N 20 120 40 120 {lab=VSS}
N 120 120 100 120 {lab=B}
N 160 90 160 70 {lab=n1}
N 160 150 160 170 {lab=VSS}
N 160 120 180 120 {lab=VSS}
N 260 120 240 120 {lab=qn}
N 300 90 300 70 {lab=Q}
N 300 150 300 170 {lab=VSS}
N 300 120 320 120 {lab=VSS}
N 400 120 380 120 {lab=Q}
N 440 90 440 70 {lab=qn}
N 440 150 440 170 {lab=k1}
N 440 120 460 120 {lab=VSS}
N 540 120 520 120 {lab=Q}
N 580 90 580 70 {lab=k1}
N 580 150 580 170 {lab=k2}
N 580 120 600 120 {lab=VSS}
N 680 120 660 120 {lab=Q}
N 720 90 720 70 {lab=k2}
N 720 150 720 170 {lab=VSS}
N 720 120 740 120 {lab=VSS}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=A}
C {ipin.sym} -200 20 0 0 {name=p2 lab=B}
C {opin.sym} 1200 0 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 -260 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 260 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP1
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -120 0 0 {name=MP2
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -120 0 0 {name=MP3
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -120 0 0 {name=MP4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN1
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 120 0 0 {name=MN2
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 120 0 0 {name=MN3
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=MN4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 120 0 0 {name=MN5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MN6
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/ntap1.sym} 1000 -200 0 0 {name=R2
model=ntap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 1000 200 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {lab_pin.sym} -40 -120 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=qn}
C {lab_pin.sym} 40 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -120 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 160 -170 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -70 0 1 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 180 -120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -120 0 0 {name=l9 sig_type=std_logic lab=qn}
C {lab_pin.sym} 300 -170 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -70 0 1 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -120 0 0 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 -170 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -70 0 1 {name=l15 sig_type=std_logic lab=qn}
C {lab_pin.sym} 460 -120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 120 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l18 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 40 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 120 0 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 160 70 0 1 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 160 170 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l25 sig_type=std_logic lab=qn}
C {lab_pin.sym} 300 70 0 1 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 300 170 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 120 0 0 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 70 0 1 {name=l30 sig_type=std_logic lab=qn}
C {lab_pin.sym} 440 170 0 1 {name=l31 sig_type=std_logic lab=k1}
C {lab_pin.sym} 460 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 120 0 0 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 70 0 1 {name=l34 sig_type=std_logic lab=k1}
C {lab_pin.sym} 580 170 0 1 {name=l35 sig_type=std_logic lab=k2}
C {lab_pin.sym} 600 120 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 120 0 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 70 0 1 {name=l38 sig_type=std_logic lab=k2}
C {lab_pin.sym} 720 170 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -170 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 170 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 230 0 1 {name=l44 sig_type=std_logic lab=VSS}
