* balance_nosubckt, capacitors with no subcircuit around them
Cw0 Y VSS 1f
Cw1 Y_N VSS 1f
