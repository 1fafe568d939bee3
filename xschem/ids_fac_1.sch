v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIZING
Each rail is a static TH23 with hysteresis in the complementary form of Sobelman and Fant.
The pull-down of zn conducts once two of A, B, CI and CO are high, and the pull-up once at most one of them is.
The pull-up is the exact complement of the pull-down, so no hold device ever fights a driven node.
There is no keeper and no ratioed pair.
MP1 MP2 MP3 are the reset chain, three PMOS in series at the widest finger (2.8 um).
MN1 MN2 and MN3 MN4 MN5 are the set paths, two NMOS in series at the widest finger (1.2 um).
MP4 to MP8 and MN6 to MN8 only carry the held state, at half width to keep the input load down.
MN9 MP9 are the output inverter of ids_inv_1.} -300 1000 0 0 0.4 0.4 {}
N -20 -120 -40 -120 {lab=B_T}
N 20 -150 20 -170 {lab=VDD}
N 20 -90 20 -70 {lab=reset_b_t}
N 20 -120 40 -120 {lab=VDD}
N 120 -120 100 -120 {lab=A_T}
N 160 -150 160 -170 {lab=reset_b_t}
N 160 -90 160 -70 {lab=reset_ab_t}
N 160 -120 180 -120 {lab=VDD}
N 260 -120 240 -120 {lab=CI_T}
N 300 -150 300 -170 {lab=reset_ab_t}
N 300 -90 300 -70 {lab=zn_t}
N 300 -120 320 -120 {lab=VDD}
N 400 -120 380 -120 {lab=CO_T}
N 440 -150 440 -170 {lab=reset_ab_t}
N 440 -90 440 -70 {lab=zn_t}
N 440 -120 460 -120 {lab=VDD}
N 540 -120 520 -120 {lab=A_T}
N 580 -150 580 -170 {lab=VDD}
N 580 -90 580 -70 {lab=hold_or_t}
N 580 -120 600 -120 {lab=VDD}
N 680 -120 660 -120 {lab=B_T}
N 720 -150 720 -170 {lab=VDD}
N 720 -90 720 -70 {lab=hold_or_t}
N 720 -120 740 -120 {lab=VDD}
N 820 -120 800 -120 {lab=CO_T}
N 860 -150 860 -170 {lab=hold_or_t}
N 860 -90 860 -70 {lab=hold_orz_t}
N 860 -120 880 -120 {lab=VDD}
N 960 -120 940 -120 {lab=CI_T}
N 1000 -150 1000 -170 {lab=hold_orz_t}
N 1000 -90 1000 -70 {lab=zn_t}
N 1000 -120 1020 -120 {lab=VDD}
N 1100 -120 1080 -120 {lab=zn_t}
N 1140 -150 1140 -170 {lab=VDD}
N 1140 -90 1140 -70 {lab=CO_T}
N 1140 -120 1160 -120 {lab=VDD}
N -20 120 -40 120 {lab=A_T}
N 20 90 20 70 {lab=zn_t}
N 20 150 20 170 {lab=set_ab_t}
N 20 120 40 120 {lab=VSS}
N 120 120 100 120 {lab=B_T}
N 160 90 160 70 {lab=set_ab_t}
N 160 150 160 170 {lab=VSS}
N 160 120 180 120 {lab=VSS}
N 260 120 240 120 {lab=A_T}
N 300 90 300 70 {lab=set_or_t}
N 300 150 300 170 {lab=VSS}
N 300 120 320 120 {lab=VSS}
N 400 120 380 120 {lab=B_T}
N 440 90 440 70 {lab=set_or_t}
N 440 150 440 170 {lab=VSS}
N 440 120 460 120 {lab=VSS}
N 540 120 520 120 {lab=CI_T}
N 580 90 580 70 {lab=zn_t}
N 580 150 580 170 {lab=set_or_t}
N 580 120 600 120 {lab=VSS}
N 680 120 660 120 {lab=CO_T}
N 720 90 720 70 {lab=zn_t}
N 720 150 720 170 {lab=set_or_t}
N 720 120 740 120 {lab=VSS}
N 820 120 800 120 {lab=CI_T}
N 860 90 860 70 {lab=zn_t}
N 860 150 860 170 {lab=hold_cz_t}
N 860 120 880 120 {lab=VSS}
N 960 120 940 120 {lab=CO_T}
N 1000 90 1000 70 {lab=hold_cz_t}
N 1000 150 1000 170 {lab=VSS}
N 1000 120 1020 120 {lab=VSS}
N 1100 120 1080 120 {lab=zn_t}
N 1140 90 1140 70 {lab=CO_T}
N 1140 150 1140 170 {lab=VSS}
N 1140 120 1160 120 {lab=VSS}
N -20 520 -40 520 {lab=B_F}
N 20 490 20 470 {lab=VDD}
N 20 550 20 570 {lab=reset_b_f}
N 20 520 40 520 {lab=VDD}
N 120 520 100 520 {lab=A_F}
N 160 490 160 470 {lab=reset_b_f}
N 160 550 160 570 {lab=reset_ab_f}
N 160 520 180 520 {lab=VDD}
N 260 520 240 520 {lab=CI_F}
N 300 490 300 470 {lab=reset_ab_f}
N 300 550 300 570 {lab=zn_f}
N 300 520 320 520 {lab=VDD}
N 400 520 380 520 {lab=CO_F}
N 440 490 440 470 {lab=reset_ab_f}
N 440 550 440 570 {lab=zn_f}
N 440 520 460 520 {lab=VDD}
N 540 520 520 520 {lab=A_F}
N 580 490 580 470 {lab=VDD}
N 580 550 580 570 {lab=hold_or_f}
N 580 520 600 520 {lab=VDD}
N 680 520 660 520 {lab=B_F}
N 720 490 720 470 {lab=VDD}
N 720 550 720 570 {lab=hold_or_f}
N 720 520 740 520 {lab=VDD}
N 820 520 800 520 {lab=CO_F}
N 860 490 860 470 {lab=hold_or_f}
N 860 550 860 570 {lab=hold_orz_f}
N 860 520 880 520 {lab=VDD}
N 960 520 940 520 {lab=CI_F}
N 1000 490 1000 470 {lab=hold_orz_f}
N 1000 550 1000 570 {lab=zn_f}
N 1000 520 1020 520 {lab=VDD}
N 1100 520 1080 520 {lab=zn_f}
N 1140 490 1140 470 {lab=VDD}
N 1140 550 1140 570 {lab=CO_F}
N 1140 520 1160 520 {lab=VDD}
N -20 760 -40 760 {lab=A_F}
N 20 730 20 710 {lab=zn_f}
N 20 790 20 810 {lab=set_ab_f}
N 20 760 40 760 {lab=VSS}
N 120 760 100 760 {lab=B_F}
N 160 730 160 710 {lab=set_ab_f}
N 160 790 160 810 {lab=VSS}
N 160 760 180 760 {lab=VSS}
N 260 760 240 760 {lab=A_F}
N 300 730 300 710 {lab=set_or_f}
N 300 790 300 810 {lab=VSS}
N 300 760 320 760 {lab=VSS}
N 400 760 380 760 {lab=B_F}
N 440 730 440 710 {lab=set_or_f}
N 440 790 440 810 {lab=VSS}
N 440 760 460 760 {lab=VSS}
N 540 760 520 760 {lab=CI_F}
N 580 730 580 710 {lab=zn_f}
N 580 790 580 810 {lab=set_or_f}
N 580 760 600 760 {lab=VSS}
N 680 760 660 760 {lab=CO_F}
N 720 730 720 710 {lab=zn_f}
N 720 790 720 810 {lab=set_or_f}
N 720 760 740 760 {lab=VSS}
N 820 760 800 760 {lab=CI_F}
N 860 730 860 710 {lab=zn_f}
N 860 790 860 810 {lab=hold_cz_f}
N 860 760 880 760 {lab=VSS}
N 960 760 940 760 {lab=CO_F}
N 1000 730 1000 710 {lab=hold_cz_f}
N 1000 790 1000 810 {lab=VSS}
N 1000 760 1020 760 {lab=VSS}
N 1100 760 1080 760 {lab=zn_f}
N 1140 730 1140 710 {lab=CO_F}
N 1140 790 1140 810 {lab=VSS}
N 1140 760 1160 760 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP1_T
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -120 0 0 {name=MP2_T
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -120 0 0 {name=MP3_T
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -120 0 0 {name=MP4_T
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -120 0 0 {name=MP5_T
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=MP6_T
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -120 0 0 {name=MP7_T
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -120 0 0 {name=MP8_T
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -120 0 0 {name=MP9_T
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN1_T
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 120 0 0 {name=MN2_T
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 120 0 0 {name=MN3_T
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=MN4_T
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 120 0 0 {name=MN5_T
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MN6_T
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=MN7_T
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 120 0 0 {name=MN8_T
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 120 0 0 {name=MN9_T
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP1_F
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 520 0 0 {name=MP2_F
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 520 0 0 {name=MP3_F
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MP4_F
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 520 0 0 {name=MP5_F
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=MP6_F
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MP7_F
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 520 0 0 {name=MP8_F
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 520 0 0 {name=MP9_F
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MN1_F
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 760 0 0 {name=MN2_F
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 760 0 0 {name=MN3_F
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 760 0 0 {name=MN4_F
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 760 0 0 {name=MN5_F
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 760 0 0 {name=MN6_F
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 760 0 0 {name=MN7_F
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 760 0 0 {name=MN8_F
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 760 0 0 {name=MN9_F
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -300 200 0 0 {name=p1 lab=A_T}
C {ipin.sym} -300 240 0 0 {name=p2 lab=A_F}
C {ipin.sym} -300 280 0 0 {name=p3 lab=B_T}
C {ipin.sym} -300 320 0 0 {name=p4 lab=B_F}
C {ipin.sym} -300 360 0 0 {name=p5 lab=CI_T}
C {ipin.sym} -300 400 0 0 {name=p6 lab=CI_F}
C {opin.sym} 1500 240 0 0 {name=p7 lab=CO_T}
C {opin.sym} 1500 280 0 0 {name=p8 lab=CO_F}
C {iopin.sym} -300 -300 0 1 {name=p9 lab=VDD}
C {iopin.sym} -300 900 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/ntap1.sym} 1400 -200 0 0 {name=R2
model=ntap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 1400 840 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {lab_pin.sym} -40 -120 0 0 {name=l1 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=reset_b_t}
C {lab_pin.sym} 40 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -120 0 0 {name=l5 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 160 -170 0 1 {name=l6 sig_type=std_logic lab=reset_b_t}
C {lab_pin.sym} 160 -70 0 1 {name=l7 sig_type=std_logic lab=reset_ab_t}
C {lab_pin.sym} 180 -120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -120 0 0 {name=l9 sig_type=std_logic lab=CI_T}
C {lab_pin.sym} 300 -170 0 1 {name=l10 sig_type=std_logic lab=reset_ab_t}
C {lab_pin.sym} 300 -70 0 1 {name=l11 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 320 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -120 0 0 {name=l13 sig_type=std_logic lab=CO_T}
C {lab_pin.sym} 440 -170 0 1 {name=l14 sig_type=std_logic lab=reset_ab_t}
C {lab_pin.sym} 440 -70 0 1 {name=l15 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 460 -120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -120 0 0 {name=l17 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 580 -170 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -70 0 1 {name=l19 sig_type=std_logic lab=hold_or_t}
C {lab_pin.sym} 600 -120 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -120 0 0 {name=l21 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 720 -170 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l23 sig_type=std_logic lab=hold_or_t}
C {lab_pin.sym} 740 -120 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -120 0 0 {name=l25 sig_type=std_logic lab=CO_T}
C {lab_pin.sym} 860 -170 0 1 {name=l26 sig_type=std_logic lab=hold_or_t}
C {lab_pin.sym} 860 -70 0 1 {name=l27 sig_type=std_logic lab=hold_orz_t}
C {lab_pin.sym} 880 -120 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -120 0 0 {name=l29 sig_type=std_logic lab=CI_T}
C {lab_pin.sym} 1000 -170 0 1 {name=l30 sig_type=std_logic lab=hold_orz_t}
C {lab_pin.sym} 1000 -70 0 1 {name=l31 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 1020 -120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -120 0 0 {name=l33 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 1140 -170 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -70 0 1 {name=l35 sig_type=std_logic lab=CO_T}
C {lab_pin.sym} 1160 -120 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 120 0 0 {name=l37 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 20 70 0 1 {name=l38 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 20 170 0 1 {name=l39 sig_type=std_logic lab=set_ab_t}
C {lab_pin.sym} 40 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 120 0 0 {name=l41 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 160 70 0 1 {name=l42 sig_type=std_logic lab=set_ab_t}
C {lab_pin.sym} 160 170 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 120 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l45 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 300 70 0 1 {name=l46 sig_type=std_logic lab=set_or_t}
C {lab_pin.sym} 300 170 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 120 0 0 {name=l49 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 440 70 0 1 {name=l50 sig_type=std_logic lab=set_or_t}
C {lab_pin.sym} 440 170 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 120 0 0 {name=l53 sig_type=std_logic lab=CI_T}
C {lab_pin.sym} 580 70 0 1 {name=l54 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 580 170 0 1 {name=l55 sig_type=std_logic lab=set_or_t}
C {lab_pin.sym} 600 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 120 0 0 {name=l57 sig_type=std_logic lab=CO_T}
C {lab_pin.sym} 720 70 0 1 {name=l58 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 720 170 0 1 {name=l59 sig_type=std_logic lab=set_or_t}
C {lab_pin.sym} 740 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 120 0 0 {name=l61 sig_type=std_logic lab=CI_T}
C {lab_pin.sym} 860 70 0 1 {name=l62 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 860 170 0 1 {name=l63 sig_type=std_logic lab=hold_cz_t}
C {lab_pin.sym} 880 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 120 0 0 {name=l65 sig_type=std_logic lab=CO_T}
C {lab_pin.sym} 1000 70 0 1 {name=l66 sig_type=std_logic lab=hold_cz_t}
C {lab_pin.sym} 1000 170 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 120 0 0 {name=l69 sig_type=std_logic lab=zn_t}
C {lab_pin.sym} 1140 70 0 1 {name=l70 sig_type=std_logic lab=CO_T}
C {lab_pin.sym} 1140 170 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 120 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 520 0 0 {name=l73 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 20 470 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 570 0 1 {name=l75 sig_type=std_logic lab=reset_b_f}
C {lab_pin.sym} 40 520 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 520 0 0 {name=l77 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 160 470 0 1 {name=l78 sig_type=std_logic lab=reset_b_f}
C {lab_pin.sym} 160 570 0 1 {name=l79 sig_type=std_logic lab=reset_ab_f}
C {lab_pin.sym} 180 520 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 520 0 0 {name=l81 sig_type=std_logic lab=CI_F}
C {lab_pin.sym} 300 470 0 1 {name=l82 sig_type=std_logic lab=reset_ab_f}
C {lab_pin.sym} 300 570 0 1 {name=l83 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 320 520 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 520 0 0 {name=l85 sig_type=std_logic lab=CO_F}
C {lab_pin.sym} 440 470 0 1 {name=l86 sig_type=std_logic lab=reset_ab_f}
C {lab_pin.sym} 440 570 0 1 {name=l87 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 460 520 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 520 0 0 {name=l89 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 580 470 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 570 0 1 {name=l91 sig_type=std_logic lab=hold_or_f}
C {lab_pin.sym} 600 520 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 520 0 0 {name=l93 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 720 470 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 570 0 1 {name=l95 sig_type=std_logic lab=hold_or_f}
C {lab_pin.sym} 740 520 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 520 0 0 {name=l97 sig_type=std_logic lab=CO_F}
C {lab_pin.sym} 860 470 0 1 {name=l98 sig_type=std_logic lab=hold_or_f}
C {lab_pin.sym} 860 570 0 1 {name=l99 sig_type=std_logic lab=hold_orz_f}
C {lab_pin.sym} 880 520 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 520 0 0 {name=l101 sig_type=std_logic lab=CI_F}
C {lab_pin.sym} 1000 470 0 1 {name=l102 sig_type=std_logic lab=hold_orz_f}
C {lab_pin.sym} 1000 570 0 1 {name=l103 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 1020 520 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 520 0 0 {name=l105 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 1140 470 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 570 0 1 {name=l107 sig_type=std_logic lab=CO_F}
C {lab_pin.sym} 1160 520 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 760 0 0 {name=l109 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 20 710 0 1 {name=l110 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 20 810 0 1 {name=l111 sig_type=std_logic lab=set_ab_f}
C {lab_pin.sym} 40 760 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 760 0 0 {name=l113 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 160 710 0 1 {name=l114 sig_type=std_logic lab=set_ab_f}
C {lab_pin.sym} 160 810 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 760 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 760 0 0 {name=l117 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 300 710 0 1 {name=l118 sig_type=std_logic lab=set_or_f}
C {lab_pin.sym} 300 810 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 760 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 760 0 0 {name=l121 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 440 710 0 1 {name=l122 sig_type=std_logic lab=set_or_f}
C {lab_pin.sym} 440 810 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 760 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 760 0 0 {name=l125 sig_type=std_logic lab=CI_F}
C {lab_pin.sym} 580 710 0 1 {name=l126 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 580 810 0 1 {name=l127 sig_type=std_logic lab=set_or_f}
C {lab_pin.sym} 600 760 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 760 0 0 {name=l129 sig_type=std_logic lab=CO_F}
C {lab_pin.sym} 720 710 0 1 {name=l130 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 720 810 0 1 {name=l131 sig_type=std_logic lab=set_or_f}
C {lab_pin.sym} 740 760 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 760 0 0 {name=l133 sig_type=std_logic lab=CI_F}
C {lab_pin.sym} 860 710 0 1 {name=l134 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 860 810 0 1 {name=l135 sig_type=std_logic lab=hold_cz_f}
C {lab_pin.sym} 880 760 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 760 0 0 {name=l137 sig_type=std_logic lab=CO_F}
C {lab_pin.sym} 1000 710 0 1 {name=l138 sig_type=std_logic lab=hold_cz_f}
C {lab_pin.sym} 1000 810 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 760 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 760 0 0 {name=l141 sig_type=std_logic lab=zn_f}
C {lab_pin.sym} 1140 710 0 1 {name=l142 sig_type=std_logic lab=CO_F}
C {lab_pin.sym} 1140 810 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 760 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -230 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -170 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 810 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 870 0 1 {name=l148 sig_type=std_logic lab=VSS}
