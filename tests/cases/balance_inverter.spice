* hv_inv_x1, extracted by Magic
.subckt hv_inv_x1 A Y VDD VSS
X0 VSS A Y VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 VDD A Y VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
Cw0 A VDD 6.078e-17
Cw1 A VDD 1.5962e-16
Cw2 A VSS 4.877e-17
Cw3 A VSS 2.5003e-16
Cw4 A Y 2.3397e-16
Cw5 VDD VSS 8.43e-18
Cw6 VDD VSS 1.178e-17
Cw7 VDD VSS 1.6119e-16
Cw8 VDD Y 4.861e-17
Cw9 VDD Y 2.1456e-16
Cw10 VSS Y 1.3965e-16
Cw11 VSS Y 1.9025e-16
.ends hv_inv_x1
