* balance_units, 3 fF on each net in several spellings
.SUBCKT balance_units y Y_N SEN SEN_N VSS
Cw0 y VSS 1f
Cw1 y VSS 0.001p
cw2 y VSS 1e-15 $ trailing comment
Cw3 Y_N VSS 3E-15
Cw4 SEN VSS c=2f
Cw5 SEN VSS
+ 1000a
Cw6 SEN_N VSS 0.000003n
.ENDS balance_units
