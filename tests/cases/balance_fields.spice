* balance_fields, a capacitor without its value
.subckt balance_fields Y Y_N VSS
Cw0 Y VSS 1f
Cw1 Y_N VSS
.ends balance_fields
