v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -120 -40 -120 {lab=A_F}
N 20 -150 20 -170 {lab=VDD}
N 20 -90 20 -70 {lab=pa}
N 20 -120 40 -120 {lab=VDD}
N 120 -120 100 -120 {lab=A_T}
N 160 -150 160 -170 {lab=pa}
N 160 -90 160 -70 {lab=a_n}
N 160 -120 180 -120 {lab=VDD}
N 260 -120 240 -120 {lab=a_n}
N 300 -150 300 -170 {lab=VDD}
N 300 -90 300 -70 {lab=a_or}
N 300 -120 320 -120 {lab=VDD}
N 400 -120 380 -120 {lab=B_F}
N 440 -150 440 -170 {lab=VDD}
N 440 -90 440 -70 {lab=pb}
N 440 -120 460 -120 {lab=VDD}
N 540 -120 520 -120 {lab=B_T}
N 580 -150 580 -170 {lab=pb}
N 580 -90 580 -70 {lab=b_n}
N 580 -120 600 -120 {lab=VDD}
N 680 -120 660 -120 {lab=b_n}
N 720 -150 720 -170 {lab=VDD}
N 720 -90 720 -70 {lab=b_or}
N 720 -120 740 -120 {lab=VDD}
N 820 -120 800 -120 {lab=b_or}
N 860 -150 860 -170 {lab=p1}
N 860 -90 860 -70 {lab=qn}
N 860 -120 880 -120 {lab=VDD}
N 960 -120 940 -120 {lab=a_or}
N 1000 -150 1000 -170 {lab=VDD}
N 1000 -90 1000 -70 {lab=p1}
N 1000 -120 1020 -120 {lab=VDD}
N 1100 -120 1080 -120 {lab=a_or}
N 1140 -150 1140 -170 {lab=p2}
N 1140 -90 1140 -70 {lab=qn}
N 1140 -120 1160 -120 {lab=VDD}
N 1240 -120 1220 -120 {lab=b_or}
N 1280 -150 1280 -170 {lab=VDD}
N 1280 -90 1280 -70 {lab=p2}
N 1280 -120 1300 -120 {lab=VDD}
N 1380 -120 1360 -120 {lab=CD}
N 1420 -150 1420 -170 {lab=p2}
N 1420 -90 1420 -70 {lab=p1}
N 1420 -120 1440 -120 {lab=VDD}
N 1520 -120 1500 -120 {lab=qn}
N 1560 -150 1560 -170 {lab=VDD}
N 1560 -90 1560 -70 {lab=CD}
N 1560 -120 1580 -120 {lab=VDD}
N -20 120 -40 120 {lab=A_T}
N 20 90 20 70 {lab=a_n}
N 20 150 20 170 {lab=VSS}
N 20 120 40 120 {lab=VSS}
N 120 120 100 120 {lab=A_F}
N 160 90 160 70 {lab=a_n}
N 160 150 160 170 {lab=VSS}
N 160 120 180 120 {lab=VSS}
N 260 120 240 120 {lab=a_n}
N 300 90 300 70 {lab=a_or}
N 300 150 300 170 {lab=VSS}
N 300 120 320 120 {lab=VSS}
N 400 120 380 120 {lab=B_T}
N 440 90 440 70 {lab=b_n}
N 440 150 440 170 {lab=VSS}
N 440 120 460 120 {lab=VSS}
N 540 120 520 120 {lab=B_F}
N 580 90 580 70 {lab=b_n}
N 580 150 580 170 {lab=VSS}
N 580 120 600 120 {lab=VSS}
N 680 120 660 120 {lab=b_n}
N 720 90 720 70 {lab=b_or}
N 720 150 720 170 {lab=VSS}
N 720 120 740 120 {lab=VSS}
N 820 120 800 120 {lab=a_or}
N 860 90 860 70 {lab=qn}
N 860 150 860 170 {lab=n1}
N 860 120 880 120 {lab=VSS}
N 960 120 940 120 {lab=b_or}
N 1000 90 1000 70 {lab=n1}
N 1000 150 1000 170 {lab=VSS}
N 1000 120 1020 120 {lab=VSS}
N 1100 120 1080 120 {lab=b_or}
N 1140 90 1140 70 {lab=qn}
N 1140 150 1140 170 {lab=n2}
N 1140 120 1160 120 {lab=VSS}
N 1240 120 1220 120 {lab=a_or}
N 1280 90 1280 70 {lab=n2}
N 1280 150 1280 170 {lab=VSS}
N 1280 120 1300 120 {lab=VSS}
N 1380 120 1360 120 {lab=CD}
N 1420 90 1420 70 {lab=n1}
N 1420 150 1420 170 {lab=n2}
N 1420 120 1440 120 {lab=VSS}
N 1520 120 1500 120 {lab=qn}
N 1560 90 1560 70 {lab=CD}
N 1560 150 1560 170 {lab=VSS}
N 1560 120 1580 120 {lab=VSS}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=A_T}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=A_F}
C {ipin.sym} -200 20 0 0 {name=p3 lab=B_T}
C {ipin.sym} -200 60 0 0 {name=p4 lab=B_F}
C {opin.sym} 1800 0 0 0 {name=p5 lab=CD}
C {iopin.sym} -200 -260 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 260 0 1 {name=p7 lab=VSS}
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
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -120 0 0 {name=MP5
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=MP6
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -120 0 0 {name=MP7
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -120 0 0 {name=MP8
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -120 0 0 {name=MP9
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -120 0 0 {name=MP10
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -120 0 0 {name=MP11
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -120 0 0 {name=MP12
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 120 0 0 {name=MN2
l=0.45u
w=0.6u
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
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 120 0 0 {name=MN5
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MN6
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=MN7
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 120 0 0 {name=MN8
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 120 0 0 {name=MN9
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 120 0 0 {name=MN10
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 120 0 0 {name=MN11
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 120 0 0 {name=MN12
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/ntap1.sym} 1900 -200 0 0 {name=R2
model=ntap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 1900 200 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {lab_pin.sym} -40 -120 0 0 {name=l1 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=pa}
C {lab_pin.sym} 40 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -120 0 0 {name=l5 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 160 -170 0 1 {name=l6 sig_type=std_logic lab=pa}
C {lab_pin.sym} 160 -70 0 1 {name=l7 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 180 -120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -120 0 0 {name=l9 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 300 -170 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -70 0 1 {name=l11 sig_type=std_logic lab=a_or}
C {lab_pin.sym} 320 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -120 0 0 {name=l13 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 440 -170 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -70 0 1 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 460 -120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -120 0 0 {name=l17 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 580 -170 0 1 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 -70 0 1 {name=l19 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 600 -120 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -120 0 0 {name=l21 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 720 -170 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l23 sig_type=std_logic lab=b_or}
C {lab_pin.sym} 740 -120 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -120 0 0 {name=l25 sig_type=std_logic lab=b_or}
C {lab_pin.sym} 860 -170 0 1 {name=l26 sig_type=std_logic lab=p1}
C {lab_pin.sym} 860 -70 0 1 {name=l27 sig_type=std_logic lab=qn}
C {lab_pin.sym} 880 -120 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -120 0 0 {name=l29 sig_type=std_logic lab=a_or}
C {lab_pin.sym} 1000 -170 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -70 0 1 {name=l31 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 -120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -120 0 0 {name=l33 sig_type=std_logic lab=a_or}
C {lab_pin.sym} 1140 -170 0 1 {name=l34 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1140 -70 0 1 {name=l35 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1160 -120 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -120 0 0 {name=l37 sig_type=std_logic lab=b_or}
C {lab_pin.sym} 1280 -170 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -70 0 1 {name=l39 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1300 -120 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -120 0 0 {name=l41 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1420 -170 0 1 {name=l42 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 -70 0 1 {name=l43 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1440 -120 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -120 0 0 {name=l45 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1560 -170 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -70 0 1 {name=l47 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1580 -120 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 120 0 0 {name=l49 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 20 70 0 1 {name=l50 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 20 170 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 120 0 0 {name=l53 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 160 70 0 1 {name=l54 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 160 170 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l57 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 300 70 0 1 {name=l58 sig_type=std_logic lab=a_or}
C {lab_pin.sym} 300 170 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 120 0 0 {name=l61 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 440 70 0 1 {name=l62 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 440 170 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 120 0 0 {name=l65 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 580 70 0 1 {name=l66 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 580 170 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 120 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 120 0 0 {name=l69 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 720 70 0 1 {name=l70 sig_type=std_logic lab=b_or}
C {lab_pin.sym} 720 170 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 120 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 120 0 0 {name=l73 sig_type=std_logic lab=a_or}
C {lab_pin.sym} 860 70 0 1 {name=l74 sig_type=std_logic lab=qn}
C {lab_pin.sym} 860 170 0 1 {name=l75 sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 120 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 120 0 0 {name=l77 sig_type=std_logic lab=b_or}
C {lab_pin.sym} 1000 70 0 1 {name=l78 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1000 170 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 120 0 0 {name=l81 sig_type=std_logic lab=b_or}
C {lab_pin.sym} 1140 70 0 1 {name=l82 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1140 170 0 1 {name=l83 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1160 120 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=l85 sig_type=std_logic lab=a_or}
C {lab_pin.sym} 1280 70 0 1 {name=l86 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1280 170 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 120 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 120 0 0 {name=l89 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1420 70 0 1 {name=l90 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 170 0 1 {name=l91 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1440 120 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 120 0 0 {name=l93 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1560 70 0 1 {name=l94 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1560 170 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 120 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -230 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -170 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 170 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 230 0 1 {name=l100 sig_type=std_logic lab=VSS}
