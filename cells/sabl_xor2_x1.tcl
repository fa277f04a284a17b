# ==============================================================================
#  sabl_xor2_x1.tcl    SABL XOR with internal precharge, drive 1
# ==============================================================================

od::synth sabl -fn {A^B} -name sabl_xor2_x1 -precharge dual
