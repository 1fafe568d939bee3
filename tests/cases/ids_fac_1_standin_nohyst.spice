* ids_fac_1 stand-in without hysteresis: a static majority gate and an inverter on each rail

.subckt standin_majority A B C Y VDD VSS
XMN1 yn A n1 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMN3 yn C n2 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMN4 n2 A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMN5 n2 B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMP1 yn A p1 VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMP2 p1 B VDD VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMP3 yn C p2 VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMP4 p2 A VDD VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMP5 p2 B VDD VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMN6 Y yn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP6 Y yn VDD VDD sg13_hv_pmos w=2.45u l=0.45u ng=1 m=1
.ends standin_majority

.subckt ids_fac_1 A_T A_F B_T B_F CI_T CI_F CO_T CO_F VDD VSS
XT A_T B_T CI_T CO_T VDD VSS standin_majority
XF A_F B_F CI_F CO_F VDD VSS standin_majority
.ends ids_fac_1
