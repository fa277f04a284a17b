* balance_equal, both pairs matched
.subckt balance_equal Y Y_N SEN SEN_N VDD VSS
Cw0 Y VSS 1.2e-16
Cw1 Y VDD 3e-17
Cw2 Y_N VSS 1.2e-16
Cw3 Y_N VDD 3e-17
Cw4 SEN VSS 2.5e-16
Cw5 SEN_N VSS 2.5e-16
.ends balance_equal
