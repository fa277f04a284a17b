* sabl_and2_x1 schematic, bridge gate on CLK
* Test case made from the sabl_and2_x1 schematic written by od::views

.subckt sabl_and2_x1 A A_N B B_N CLK Y Y_N VDD VSS
XMNIT Y SEN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPIT Y SEN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMNST SEN SEN_N TOP VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPST SEN SEN_N VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMPCT SEN CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMNFT D0_0 CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNIF Y_N SEN_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPIF Y_N SEN_N VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMNSF SEN_N SEN TOP_N VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPSF SEN_N SEN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMPCF SEN_N CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMNFF D0_0 CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNB TOP CLK TOP_N VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMN_D0_0_A D1_0 A D0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN_D0_0_A_N D1_1 A_N D0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN_D1_0_B TOP B D1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN_D1_0_B_N TOP_N B_N D1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN_D1_1_B TOP_N B D1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN_D1_1_B_N TOP_N B_N D1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends sabl_and2_x1
