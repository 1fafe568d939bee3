* ids_c2s_1 stand-in
.subckt ids_c2s_1 A B Q VDD VSS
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
.ends
