* balance_negative, a capacitor below zero
.subckt balance_negative Y Y_N VSS
Cw0 Y VSS 1f
Cw1 Y_N VSS 2f
Cw2 Y_N Y -0.5f
.ends balance_negative
