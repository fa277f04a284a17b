* balance_after_ends, a capacitor left past the subcircuit
.subckt balance_after_ends Y Y_N VSS
Cw0 Y VSS 1f
.ends balance_after_ends
Cw1 Y_N VSS 1f
