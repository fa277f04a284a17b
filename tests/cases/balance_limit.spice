* balance_limit, pairs either side of 5 %
.subckt balance_limit Y Y_N SEN SEN_N A A_N VSS
Cw0 Y VSS 100f
Cw1 Y_N VSS 105.01f
Cw2 SEN VSS 100f
Cw3 SEN_N VSS 104.99f
Cw4 A VSS 100f
Cw5 A_N VSS 94.99f
.ends balance_limit
