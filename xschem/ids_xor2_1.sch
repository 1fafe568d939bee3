v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -120 -40 -120 {lab=B_F}
N 20 -150 20 -170 {lab=p1_tf}
N 20 -90 20 -70 {lab=qn_tf}
N 20 -120 40 -120 {lab=VDD}
N 120 -120 100 -120 {lab=A_T}
N 160 -150 160 -170 {lab=VDD}
N 160 -90 160 -70 {lab=p1_tf}
N 160 -120 180 -120 {lab=VDD}
N 260 -120 240 -120 {lab=A_T}
N 300 -150 300 -170 {lab=p2_tf}
N 300 -90 300 -70 {lab=qn_tf}
N 300 -120 320 -120 {lab=VDD}
N 400 -120 380 -120 {lab=B_F}
N 440 -150 440 -170 {lab=VDD}
N 440 -90 440 -70 {lab=p2_tf}
N 440 -120 460 -120 {lab=VDD}
N 540 -120 520 -120 {lab=q_tf}
N 580 -150 580 -170 {lab=p2_tf}
N 580 -90 580 -70 {lab=p1_tf}
N 580 -120 600 -120 {lab=VDD}
N 680 -120 660 -120 {lab=qn_tf}
N 720 -150 720 -170 {lab=VDD}
N 720 -90 720 -70 {lab=q_tf}
N 720 -120 740 -120 {lab=VDD}
N -20 120 -40 120 {lab=A_T}
N 20 90 20 70 {lab=qn_tf}
N 20 150 20 170 {lab=n1_tf}
N 20 120 40 120 {lab=VSS}
N 120 120 100 120 {lab=B_F}
N 160 90 160 70 {lab=n1_tf}
N 160 150 160 170 {lab=VSS}
N 160 120 180 120 {lab=VSS}
N 260 120 240 120 {lab=B_F}
N 300 90 300 70 {lab=qn_tf}
N 300 150 300 170 {lab=n2_tf}
N 300 120 320 120 {lab=VSS}
N 400 120 380 120 {lab=A_T}
N 440 90 440 70 {lab=n2_tf}
N 440 150 440 170 {lab=VSS}
N 440 120 460 120 {lab=VSS}
N 540 120 520 120 {lab=q_tf}
N 580 90 580 70 {lab=n1_tf}
N 580 150 580 170 {lab=n2_tf}
N 580 120 600 120 {lab=VSS}
N 680 120 660 120 {lab=qn_tf}
N 720 90 720 70 {lab=q_tf}
N 720 150 720 170 {lab=VSS}
N 720 120 740 120 {lab=VSS}
N 980 -120 960 -120 {lab=B_T}
N 1020 -150 1020 -170 {lab=p1_ft}
N 1020 -90 1020 -70 {lab=qn_ft}
N 1020 -120 1040 -120 {lab=VDD}
N 1120 -120 1100 -120 {lab=A_F}
N 1160 -150 1160 -170 {lab=VDD}
N 1160 -90 1160 -70 {lab=p1_ft}
N 1160 -120 1180 -120 {lab=VDD}
N 1260 -120 1240 -120 {lab=A_F}
N 1300 -150 1300 -170 {lab=p2_ft}
N 1300 -90 1300 -70 {lab=qn_ft}
N 1300 -120 1320 -120 {lab=VDD}
N 1400 -120 1380 -120 {lab=B_T}
N 1440 -150 1440 -170 {lab=VDD}
N 1440 -90 1440 -70 {lab=p2_ft}
N 1440 -120 1460 -120 {lab=VDD}
N 1540 -120 1520 -120 {lab=q_ft}
N 1580 -150 1580 -170 {lab=p2_ft}
N 1580 -90 1580 -70 {lab=p1_ft}
N 1580 -120 1600 -120 {lab=VDD}
N 1680 -120 1660 -120 {lab=qn_ft}
N 1720 -150 1720 -170 {lab=VDD}
N 1720 -90 1720 -70 {lab=q_ft}
N 1720 -120 1740 -120 {lab=VDD}
N 980 120 960 120 {lab=A_F}
N 1020 90 1020 70 {lab=qn_ft}
N 1020 150 1020 170 {lab=n1_ft}
N 1020 120 1040 120 {lab=VSS}
N 1120 120 1100 120 {lab=B_T}
N 1160 90 1160 70 {lab=n1_ft}
N 1160 150 1160 170 {lab=VSS}
N 1160 120 1180 120 {lab=VSS}
N 1260 120 1240 120 {lab=B_T}
N 1300 90 1300 70 {lab=qn_ft}
N 1300 150 1300 170 {lab=n2_ft}
N 1300 120 1320 120 {lab=VSS}
N 1400 120 1380 120 {lab=A_F}
N 1440 90 1440 70 {lab=n2_ft}
N 1440 150 1440 170 {lab=VSS}
N 1440 120 1460 120 {lab=VSS}
N 1540 120 1520 120 {lab=q_ft}
N 1580 90 1580 70 {lab=n1_ft}
N 1580 150 1580 170 {lab=n2_ft}
N 1580 120 1600 120 {lab=VSS}
N 1680 120 1660 120 {lab=qn_ft}
N 1720 90 1720 70 {lab=q_ft}
N 1720 150 1720 170 {lab=VSS}
N 1720 120 1740 120 {lab=VSS}
N -20 520 -40 520 {lab=B_T}
N 20 490 20 470 {lab=p1_tt}
N 20 550 20 570 {lab=qn_tt}
N 20 520 40 520 {lab=VDD}
N 120 520 100 520 {lab=A_T}
N 160 490 160 470 {lab=VDD}
N 160 550 160 570 {lab=p1_tt}
N 160 520 180 520 {lab=VDD}
N 260 520 240 520 {lab=A_T}
N 300 490 300 470 {lab=p2_tt}
N 300 550 300 570 {lab=qn_tt}
N 300 520 320 520 {lab=VDD}
N 400 520 380 520 {lab=B_T}
N 440 490 440 470 {lab=VDD}
N 440 550 440 570 {lab=p2_tt}
N 440 520 460 520 {lab=VDD}
N 540 520 520 520 {lab=q_tt}
N 580 490 580 470 {lab=p2_tt}
N 580 550 580 570 {lab=p1_tt}
N 580 520 600 520 {lab=VDD}
N 680 520 660 520 {lab=qn_tt}
N 720 490 720 470 {lab=VDD}
N 720 550 720 570 {lab=q_tt}
N 720 520 740 520 {lab=VDD}
N -20 760 -40 760 {lab=A_T}
N 20 730 20 710 {lab=qn_tt}
N 20 790 20 810 {lab=n1_tt}
N 20 760 40 760 {lab=VSS}
N 120 760 100 760 {lab=B_T}
N 160 730 160 710 {lab=n1_tt}
N 160 790 160 810 {lab=VSS}
N 160 760 180 760 {lab=VSS}
N 260 760 240 760 {lab=B_T}
N 300 730 300 710 {lab=qn_tt}
N 300 790 300 810 {lab=n2_tt}
N 300 760 320 760 {lab=VSS}
N 400 760 380 760 {lab=A_T}
N 440 730 440 710 {lab=n2_tt}
N 440 790 440 810 {lab=VSS}
N 440 760 460 760 {lab=VSS}
N 540 760 520 760 {lab=q_tt}
N 580 730 580 710 {lab=n1_tt}
N 580 790 580 810 {lab=n2_tt}
N 580 760 600 760 {lab=VSS}
N 680 760 660 760 {lab=qn_tt}
N 720 730 720 710 {lab=q_tt}
N 720 790 720 810 {lab=VSS}
N 720 760 740 760 {lab=VSS}
N 980 520 960 520 {lab=B_F}
N 1020 490 1020 470 {lab=p1_ff}
N 1020 550 1020 570 {lab=qn_ff}
N 1020 520 1040 520 {lab=VDD}
N 1120 520 1100 520 {lab=A_F}
N 1160 490 1160 470 {lab=VDD}
N 1160 550 1160 570 {lab=p1_ff}
N 1160 520 1180 520 {lab=VDD}
N 1260 520 1240 520 {lab=A_F}
N 1300 490 1300 470 {lab=p2_ff}
N 1300 550 1300 570 {lab=qn_ff}
N 1300 520 1320 520 {lab=VDD}
N 1400 520 1380 520 {lab=B_F}
N 1440 490 1440 470 {lab=VDD}
N 1440 550 1440 570 {lab=p2_ff}
N 1440 520 1460 520 {lab=VDD}
N 1540 520 1520 520 {lab=q_ff}
N 1580 490 1580 470 {lab=p2_ff}
N 1580 550 1580 570 {lab=p1_ff}
N 1580 520 1600 520 {lab=VDD}
N 1680 520 1660 520 {lab=qn_ff}
N 1720 490 1720 470 {lab=VDD}
N 1720 550 1720 570 {lab=q_ff}
N 1720 520 1740 520 {lab=VDD}
N 980 760 960 760 {lab=A_F}
N 1020 730 1020 710 {lab=qn_ff}
N 1020 790 1020 810 {lab=n1_ff}
N 1020 760 1040 760 {lab=VSS}
N 1120 760 1100 760 {lab=B_F}
N 1160 730 1160 710 {lab=n1_ff}
N 1160 790 1160 810 {lab=VSS}
N 1160 760 1180 760 {lab=VSS}
N 1260 760 1240 760 {lab=B_F}
N 1300 730 1300 710 {lab=qn_ff}
N 1300 790 1300 810 {lab=n2_ff}
N 1300 760 1320 760 {lab=VSS}
N 1400 760 1380 760 {lab=A_F}
N 1440 730 1440 710 {lab=n2_ff}
N 1440 790 1440 810 {lab=VSS}
N 1440 760 1460 760 {lab=VSS}
N 1540 760 1520 760 {lab=q_ff}
N 1580 730 1580 710 {lab=n1_ff}
N 1580 790 1580 810 {lab=n2_ff}
N 1580 760 1600 760 {lab=VSS}
N 1680 760 1660 760 {lab=qn_ff}
N 1720 730 1720 710 {lab=q_ff}
N 1720 790 1720 810 {lab=VSS}
N 1720 760 1740 760 {lab=VSS}
N 1980 -120 1960 -120 {lab=qn_tf}
N 2020 -150 2020 -170 {lab=VDD}
N 2020 -90 2020 -70 {lab=Y_T}
N 2020 -120 2040 -120 {lab=VDD}
N 2120 -120 2100 -120 {lab=qn_ft}
N 2160 -150 2160 -170 {lab=VDD}
N 2160 -90 2160 -70 {lab=Y_T}
N 2160 -120 2180 -120 {lab=VDD}
N 1980 120 1960 120 {lab=qn_tf}
N 2020 90 2020 70 {lab=Y_T}
N 2020 150 2020 170 {lab=nt}
N 2020 120 2040 120 {lab=VSS}
N 2120 120 2100 120 {lab=qn_ft}
N 2160 90 2160 70 {lab=nt}
N 2160 150 2160 170 {lab=VSS}
N 2160 120 2180 120 {lab=VSS}
N 1980 520 1960 520 {lab=qn_tt}
N 2020 490 2020 470 {lab=VDD}
N 2020 550 2020 570 {lab=Y_F}
N 2020 520 2040 520 {lab=VDD}
N 2120 520 2100 520 {lab=qn_ff}
N 2160 490 2160 470 {lab=VDD}
N 2160 550 2160 570 {lab=Y_F}
N 2160 520 2180 520 {lab=VDD}
N 1980 760 1960 760 {lab=qn_tt}
N 2020 730 2020 710 {lab=Y_F}
N 2020 790 2020 810 {lab=nf}
N 2020 760 2040 760 {lab=VSS}
N 2120 760 2100 760 {lab=qn_ff}
N 2160 730 2160 710 {lab=nf}
N 2160 790 2160 810 {lab=VSS}
N 2160 760 2180 760 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP1_TF
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -120 0 0 {name=MP2_TF
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -120 0 0 {name=MP3_TF
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -120 0 0 {name=MP4_TF
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -120 0 0 {name=MP5_TF
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=MP6_TF
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN1_TF
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 120 0 0 {name=MN2_TF
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 120 0 0 {name=MN3_TF
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=MN4_TF
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 120 0 0 {name=MN5_TF
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MN6_TF
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -120 0 0 {name=MP1_FT
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -120 0 0 {name=MP2_FT
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -120 0 0 {name=MP3_FT
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -120 0 0 {name=MP4_FT
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -120 0 0 {name=MP5_FT
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -120 0 0 {name=MP6_FT
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=MN1_FT
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 120 0 0 {name=MN2_FT
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 120 0 0 {name=MN3_FT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 120 0 0 {name=MN4_FT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 120 0 0 {name=MN5_FT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 120 0 0 {name=MN6_FT
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP1_TT
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 520 0 0 {name=MP2_TT
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 520 0 0 {name=MP3_TT
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MP4_TT
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 520 0 0 {name=MP5_TT
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=MP6_TT
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MN1_TT
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 760 0 0 {name=MN2_TT
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 760 0 0 {name=MN3_TT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 760 0 0 {name=MN4_TT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 760 0 0 {name=MN5_TT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 760 0 0 {name=MN6_TT
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 520 0 0 {name=MP1_FF
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 520 0 0 {name=MP2_FF
l=0.45u
w=2.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=MP3_FF
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 520 0 0 {name=MP4_FF
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 520 0 0 {name=MP5_FF
l=0.45u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 520 0 0 {name=MP6_FF
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 760 0 0 {name=MN1_FF
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 760 0 0 {name=MN2_FF
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 760 0 0 {name=MN3_FF
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 760 0 0 {name=MN4_FF
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 760 0 0 {name=MN5_FF
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 760 0 0 {name=MN6_FF
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -120 0 0 {name=MP7_T
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -120 0 0 {name=MP8_T
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 120 0 0 {name=MN7_T
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 120 0 0 {name=MN8_T
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=MP7_F
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 520 0 0 {name=MP8_F
l=0.45u
w=2.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 760 0 0 {name=MN7_F
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 760 0 0 {name=MN8_F
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -300 200 0 0 {name=p1 lab=A_T}
C {ipin.sym} -300 240 0 0 {name=p2 lab=A_F}
C {ipin.sym} -300 280 0 0 {name=p3 lab=B_T}
C {ipin.sym} -300 320 0 0 {name=p4 lab=B_F}
C {opin.sym} 2500 240 0 0 {name=p5 lab=Y_T}
C {opin.sym} 2500 280 0 0 {name=p6 lab=Y_F}
C {iopin.sym} -300 -300 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 900 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/ntap1.sym} 2400 -200 0 0 {name=R2
model=ntap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 2400 840 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.3e-6
l=0.3e-6
}
C {lab_pin.sym} -40 -120 0 0 {name=l1 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=p1_tf}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=qn_tf}
C {lab_pin.sym} 40 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -120 0 0 {name=l5 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 160 -170 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -70 0 1 {name=l7 sig_type=std_logic lab=p1_tf}
C {lab_pin.sym} 180 -120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -120 0 0 {name=l9 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 300 -170 0 1 {name=l10 sig_type=std_logic lab=p2_tf}
C {lab_pin.sym} 300 -70 0 1 {name=l11 sig_type=std_logic lab=qn_tf}
C {lab_pin.sym} 320 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -120 0 0 {name=l13 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 440 -170 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -70 0 1 {name=l15 sig_type=std_logic lab=p2_tf}
C {lab_pin.sym} 460 -120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -120 0 0 {name=l17 sig_type=std_logic lab=q_tf}
C {lab_pin.sym} 580 -170 0 1 {name=l18 sig_type=std_logic lab=p2_tf}
C {lab_pin.sym} 580 -70 0 1 {name=l19 sig_type=std_logic lab=p1_tf}
C {lab_pin.sym} 600 -120 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -120 0 0 {name=l21 sig_type=std_logic lab=qn_tf}
C {lab_pin.sym} 720 -170 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l23 sig_type=std_logic lab=q_tf}
C {lab_pin.sym} 740 -120 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 120 0 0 {name=l25 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 20 70 0 1 {name=l26 sig_type=std_logic lab=qn_tf}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=n1_tf}
C {lab_pin.sym} 40 120 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 120 0 0 {name=l29 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 160 70 0 1 {name=l30 sig_type=std_logic lab=n1_tf}
C {lab_pin.sym} 160 170 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l33 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 300 70 0 1 {name=l34 sig_type=std_logic lab=qn_tf}
C {lab_pin.sym} 300 170 0 1 {name=l35 sig_type=std_logic lab=n2_tf}
C {lab_pin.sym} 320 120 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 120 0 0 {name=l37 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 440 70 0 1 {name=l38 sig_type=std_logic lab=n2_tf}
C {lab_pin.sym} 440 170 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 120 0 0 {name=l41 sig_type=std_logic lab=q_tf}
C {lab_pin.sym} 580 70 0 1 {name=l42 sig_type=std_logic lab=n1_tf}
C {lab_pin.sym} 580 170 0 1 {name=l43 sig_type=std_logic lab=n2_tf}
C {lab_pin.sym} 600 120 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 120 0 0 {name=l45 sig_type=std_logic lab=qn_tf}
C {lab_pin.sym} 720 70 0 1 {name=l46 sig_type=std_logic lab=q_tf}
C {lab_pin.sym} 720 170 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -120 0 0 {name=l49 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 1020 -170 0 1 {name=l50 sig_type=std_logic lab=p1_ft}
C {lab_pin.sym} 1020 -70 0 1 {name=l51 sig_type=std_logic lab=qn_ft}
C {lab_pin.sym} 1040 -120 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -120 0 0 {name=l53 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 1160 -170 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -70 0 1 {name=l55 sig_type=std_logic lab=p1_ft}
C {lab_pin.sym} 1180 -120 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 -120 0 0 {name=l57 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 1300 -170 0 1 {name=l58 sig_type=std_logic lab=p2_ft}
C {lab_pin.sym} 1300 -70 0 1 {name=l59 sig_type=std_logic lab=qn_ft}
C {lab_pin.sym} 1320 -120 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -120 0 0 {name=l61 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 1440 -170 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 -70 0 1 {name=l63 sig_type=std_logic lab=p2_ft}
C {lab_pin.sym} 1460 -120 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -120 0 0 {name=l65 sig_type=std_logic lab=q_ft}
C {lab_pin.sym} 1580 -170 0 1 {name=l66 sig_type=std_logic lab=p2_ft}
C {lab_pin.sym} 1580 -70 0 1 {name=l67 sig_type=std_logic lab=p1_ft}
C {lab_pin.sym} 1600 -120 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -120 0 0 {name=l69 sig_type=std_logic lab=qn_ft}
C {lab_pin.sym} 1720 -170 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -70 0 1 {name=l71 sig_type=std_logic lab=q_ft}
C {lab_pin.sym} 1740 -120 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 120 0 0 {name=l73 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 1020 70 0 1 {name=l74 sig_type=std_logic lab=qn_ft}
C {lab_pin.sym} 1020 170 0 1 {name=l75 sig_type=std_logic lab=n1_ft}
C {lab_pin.sym} 1040 120 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 120 0 0 {name=l77 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 1160 70 0 1 {name=l78 sig_type=std_logic lab=n1_ft}
C {lab_pin.sym} 1160 170 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 120 0 0 {name=l81 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 1300 70 0 1 {name=l82 sig_type=std_logic lab=qn_ft}
C {lab_pin.sym} 1300 170 0 1 {name=l83 sig_type=std_logic lab=n2_ft}
C {lab_pin.sym} 1320 120 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 120 0 0 {name=l85 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 1440 70 0 1 {name=l86 sig_type=std_logic lab=n2_ft}
C {lab_pin.sym} 1440 170 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 120 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 120 0 0 {name=l89 sig_type=std_logic lab=q_ft}
C {lab_pin.sym} 1580 70 0 1 {name=l90 sig_type=std_logic lab=n1_ft}
C {lab_pin.sym} 1580 170 0 1 {name=l91 sig_type=std_logic lab=n2_ft}
C {lab_pin.sym} 1600 120 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 120 0 0 {name=l93 sig_type=std_logic lab=qn_ft}
C {lab_pin.sym} 1720 70 0 1 {name=l94 sig_type=std_logic lab=q_ft}
C {lab_pin.sym} 1720 170 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 120 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 520 0 0 {name=l97 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 20 470 0 1 {name=l98 sig_type=std_logic lab=p1_tt}
C {lab_pin.sym} 20 570 0 1 {name=l99 sig_type=std_logic lab=qn_tt}
C {lab_pin.sym} 40 520 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 520 0 0 {name=l101 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 160 470 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 570 0 1 {name=l103 sig_type=std_logic lab=p1_tt}
C {lab_pin.sym} 180 520 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 520 0 0 {name=l105 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 300 470 0 1 {name=l106 sig_type=std_logic lab=p2_tt}
C {lab_pin.sym} 300 570 0 1 {name=l107 sig_type=std_logic lab=qn_tt}
C {lab_pin.sym} 320 520 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 520 0 0 {name=l109 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 440 470 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 570 0 1 {name=l111 sig_type=std_logic lab=p2_tt}
C {lab_pin.sym} 460 520 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 520 0 0 {name=l113 sig_type=std_logic lab=q_tt}
C {lab_pin.sym} 580 470 0 1 {name=l114 sig_type=std_logic lab=p2_tt}
C {lab_pin.sym} 580 570 0 1 {name=l115 sig_type=std_logic lab=p1_tt}
C {lab_pin.sym} 600 520 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 520 0 0 {name=l117 sig_type=std_logic lab=qn_tt}
C {lab_pin.sym} 720 470 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 570 0 1 {name=l119 sig_type=std_logic lab=q_tt}
C {lab_pin.sym} 740 520 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 760 0 0 {name=l121 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 20 710 0 1 {name=l122 sig_type=std_logic lab=qn_tt}
C {lab_pin.sym} 20 810 0 1 {name=l123 sig_type=std_logic lab=n1_tt}
C {lab_pin.sym} 40 760 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 760 0 0 {name=l125 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 160 710 0 1 {name=l126 sig_type=std_logic lab=n1_tt}
C {lab_pin.sym} 160 810 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 760 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 760 0 0 {name=l129 sig_type=std_logic lab=B_T}
C {lab_pin.sym} 300 710 0 1 {name=l130 sig_type=std_logic lab=qn_tt}
C {lab_pin.sym} 300 810 0 1 {name=l131 sig_type=std_logic lab=n2_tt}
C {lab_pin.sym} 320 760 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 760 0 0 {name=l133 sig_type=std_logic lab=A_T}
C {lab_pin.sym} 440 710 0 1 {name=l134 sig_type=std_logic lab=n2_tt}
C {lab_pin.sym} 440 810 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 760 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 760 0 0 {name=l137 sig_type=std_logic lab=q_tt}
C {lab_pin.sym} 580 710 0 1 {name=l138 sig_type=std_logic lab=n1_tt}
C {lab_pin.sym} 580 810 0 1 {name=l139 sig_type=std_logic lab=n2_tt}
C {lab_pin.sym} 600 760 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 760 0 0 {name=l141 sig_type=std_logic lab=qn_tt}
C {lab_pin.sym} 720 710 0 1 {name=l142 sig_type=std_logic lab=q_tt}
C {lab_pin.sym} 720 810 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 760 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 520 0 0 {name=l145 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 1020 470 0 1 {name=l146 sig_type=std_logic lab=p1_ff}
C {lab_pin.sym} 1020 570 0 1 {name=l147 sig_type=std_logic lab=qn_ff}
C {lab_pin.sym} 1040 520 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 520 0 0 {name=l149 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 1160 470 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 570 0 1 {name=l151 sig_type=std_logic lab=p1_ff}
C {lab_pin.sym} 1180 520 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 520 0 0 {name=l153 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 1300 470 0 1 {name=l154 sig_type=std_logic lab=p2_ff}
C {lab_pin.sym} 1300 570 0 1 {name=l155 sig_type=std_logic lab=qn_ff}
C {lab_pin.sym} 1320 520 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 520 0 0 {name=l157 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 1440 470 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 570 0 1 {name=l159 sig_type=std_logic lab=p2_ff}
C {lab_pin.sym} 1460 520 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 520 0 0 {name=l161 sig_type=std_logic lab=q_ff}
C {lab_pin.sym} 1580 470 0 1 {name=l162 sig_type=std_logic lab=p2_ff}
C {lab_pin.sym} 1580 570 0 1 {name=l163 sig_type=std_logic lab=p1_ff}
C {lab_pin.sym} 1600 520 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 520 0 0 {name=l165 sig_type=std_logic lab=qn_ff}
C {lab_pin.sym} 1720 470 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 570 0 1 {name=l167 sig_type=std_logic lab=q_ff}
C {lab_pin.sym} 1740 520 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 760 0 0 {name=l169 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 1020 710 0 1 {name=l170 sig_type=std_logic lab=qn_ff}
C {lab_pin.sym} 1020 810 0 1 {name=l171 sig_type=std_logic lab=n1_ff}
C {lab_pin.sym} 1040 760 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 760 0 0 {name=l173 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 1160 710 0 1 {name=l174 sig_type=std_logic lab=n1_ff}
C {lab_pin.sym} 1160 810 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 760 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 760 0 0 {name=l177 sig_type=std_logic lab=B_F}
C {lab_pin.sym} 1300 710 0 1 {name=l178 sig_type=std_logic lab=qn_ff}
C {lab_pin.sym} 1300 810 0 1 {name=l179 sig_type=std_logic lab=n2_ff}
C {lab_pin.sym} 1320 760 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 760 0 0 {name=l181 sig_type=std_logic lab=A_F}
C {lab_pin.sym} 1440 710 0 1 {name=l182 sig_type=std_logic lab=n2_ff}
C {lab_pin.sym} 1440 810 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 760 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 760 0 0 {name=l185 sig_type=std_logic lab=q_ff}
C {lab_pin.sym} 1580 710 0 1 {name=l186 sig_type=std_logic lab=n1_ff}
C {lab_pin.sym} 1580 810 0 1 {name=l187 sig_type=std_logic lab=n2_ff}
C {lab_pin.sym} 1600 760 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 760 0 0 {name=l189 sig_type=std_logic lab=qn_ff}
C {lab_pin.sym} 1720 710 0 1 {name=l190 sig_type=std_logic lab=q_ff}
C {lab_pin.sym} 1720 810 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 760 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -120 0 0 {name=l193 sig_type=std_logic lab=qn_tf}
C {lab_pin.sym} 2020 -170 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -70 0 1 {name=l195 sig_type=std_logic lab=Y_T}
C {lab_pin.sym} 2040 -120 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -120 0 0 {name=l197 sig_type=std_logic lab=qn_ft}
C {lab_pin.sym} 2160 -170 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 -70 0 1 {name=l199 sig_type=std_logic lab=Y_T}
C {lab_pin.sym} 2180 -120 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 120 0 0 {name=l201 sig_type=std_logic lab=qn_tf}
C {lab_pin.sym} 2020 70 0 1 {name=l202 sig_type=std_logic lab=Y_T}
C {lab_pin.sym} 2020 170 0 1 {name=l203 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2040 120 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 120 0 0 {name=l205 sig_type=std_logic lab=qn_ft}
C {lab_pin.sym} 2160 70 0 1 {name=l206 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2160 170 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 120 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 520 0 0 {name=l209 sig_type=std_logic lab=qn_tt}
C {lab_pin.sym} 2020 470 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 570 0 1 {name=l211 sig_type=std_logic lab=Y_F}
C {lab_pin.sym} 2040 520 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 520 0 0 {name=l213 sig_type=std_logic lab=qn_ff}
C {lab_pin.sym} 2160 470 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 570 0 1 {name=l215 sig_type=std_logic lab=Y_F}
C {lab_pin.sym} 2180 520 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 760 0 0 {name=l217 sig_type=std_logic lab=qn_tt}
C {lab_pin.sym} 2020 710 0 1 {name=l218 sig_type=std_logic lab=Y_F}
C {lab_pin.sym} 2020 810 0 1 {name=l219 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2040 760 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 760 0 0 {name=l221 sig_type=std_logic lab=qn_ff}
C {lab_pin.sym} 2160 710 0 1 {name=l222 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2160 810 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 760 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -230 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 -170 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 810 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 870 0 1 {name=l228 sig_type=std_logic lab=VSS}
