* ids_c2_1 stand-in
.subckt ids_c2_1 A B Q VDD VSS
XMN1 qn A n1 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XMP1 qn A p1 VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMP2 p1 B VDD VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 m=1
XMN3 Q qn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP3 Q qn VDD VDD sg13_hv_pmos w=2.45u l=0.45u ng=1 m=1
XMN4 qn Q k1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN5 k1 Q k2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN6 k2 Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP4 qn Q VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
.ends
