* balance_unequal, Y 100 fF against Y_N 110 fF
.subckt balance_unequal Y Y_N VDD VSS
Cw0 Y VSS 60f
Cw1 Y VDD 40f
Cw2 Y_N VSS 70f
Cw3 Y_N VDD 40f
.ends balance_unequal
