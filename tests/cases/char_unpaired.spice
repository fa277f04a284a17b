* sabl_unpaired ports for the characteriser tests

.subckt sabl_unpaired A A_N B CLK Y Y_N VDD VSS
.ends sabl_unpaired
