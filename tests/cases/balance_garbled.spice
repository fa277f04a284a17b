* balance_garbled, a value with two points
.subckt balance_garbled Y Y_N VSS
Cw0 Y VSS 1f
Cw1 Y_N VSS 1.2.3f
.ends balance_garbled
