* ids_xor2_1 stand-in: four symmetric C-elements and two static OR2

.subckt standin_c2s A B Q VDD VSS
XMN1 qn A n1 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMN3 qn B n2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN4 n2 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN5 n1 Q n2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP1 qn B p1 VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMP2 p1 A VDD VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMP3 qn A p2 VDD sg13_hv_pmos w=1.4u l=0.45u ng=1 m=1
XMP4 p2 B VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1 m=1
XMP5 p1 Q p2 VDD sg13_hv_pmos w=1.4u l=0.45u ng=1 m=1
XMN6 Q qn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP6 Q qn VDD VDD sg13_hv_pmos w=2.45u l=0.45u ng=1 m=1
.ends standin_c2s

.subckt standin_or2 A B Y VDD VSS
XMP1 yn A p1 VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMP2 p1 B VDD VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMN1 yn A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN2 yn B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN3 Y yn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP3 Y yn VDD VDD sg13_hv_pmos w=2.45u l=0.45u ng=1 m=1
.ends standin_or2

.subckt ids_xor2_1 A_T A_F B_T B_F Y_T Y_F VDD VSS
* MINTERMS
XC1 A_T B_F m_tf VDD VSS standin_c2s
XC2 A_F B_T m_ft VDD VSS standin_c2s
XC3 A_T B_T m_tt VDD VSS standin_c2s
XC4 A_F B_F m_ff VDD VSS standin_c2s

* RAILS
XO1 m_tf m_ft Y_T VDD VSS standin_or2
XO2 m_tt m_ff Y_F VDD VSS standin_or2
.ends ids_xor2_1
