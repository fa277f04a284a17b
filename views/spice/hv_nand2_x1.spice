* hv_nand2_x1 schematic
* Written by od::views from the transistor network of cells/hv_nand2_x1.tcl

.subckt hv_nand2_x1 A B Y VDD VSS
XMN1 Y A n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMP2 Y B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends hv_nand2_x1
