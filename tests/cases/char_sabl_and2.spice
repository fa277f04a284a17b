* sabl_and2_x1 ports for the characteriser tests

.subckt sabl_and2_x1 A A_N B B_N CLK Y Y_N VDD VSS
.ends sabl_and2_x1
