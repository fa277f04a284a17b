* balance_between, one capacitor joins the pair
.subckt balance_between Y Y_N VSS
Cw0 Y VSS 1f
Cw1 Y_N VSS 2f
Cw2 Y Y_N 1f
.ends balance_between
