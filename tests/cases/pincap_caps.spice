* Known capacitors on the SABL input pins, and resistors that give the
* outputs a DC path in place of the output stage
.subckt sabl_and2_x1 A A_N B B_N CLK Y Y_N VDD VSS
ca   A   VSS 2f
can  A_N VSS 2.1f
cb   B   VSS 2f
cbn  B_N VSS 2.1f
cclk CLK VSS 5f
ry   Y   VSS 1k
ryn  Y_N VSS 1k
.ends
