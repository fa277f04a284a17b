* hv_xor2_x1 schematic
* Written by od::views from the transistor network of cells/hv_xor2_x1.tcl

.subckt hv_xor2_x1 A B Y VDD VSS
XMN1 Y A n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN3 Y a_n n2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN4 n2 b_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 Y A p3 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMP2 Y B p3 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMP3 p3 a_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMP4 p3 b_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMNI_A a_n A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPI_A a_n A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMNI_B b_n B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPI_B b_n B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends hv_xor2_x1
