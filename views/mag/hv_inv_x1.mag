magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2040 -2032 2424 3078
<< nwell >>
rect 0 420 384 1078
<< poly >>
rect 152 436 232 518
rect 152 404 176 436
rect 208 404 232 436
rect 152 290 232 404
<< polycont >>
rect 176 404 208 436
<< metal1 >>
rect 0 976 384 1040
rect 57 68 135 940
rect 244 568 296 976
rect 171 436 213 449
rect 171 404 176 436
rect 208 404 213 436
rect 171 307 213 404
rect 249 32 301 240
rect 0 -32 384 32
use sg13_hv_nmos_CN9LAQ  MN
timestamp 0
transform 1 0 192 0 1 154
box -113 -136 113 136
use sg13_hv_pmos_XDGX3Y  MP
timestamp 0
transform 1 0 192 0 1 754
box -232 -324 232 324
<< labels >>
rlabel metal1 0 -32 384 32 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 0 976 384 1040 0 VDD
port 3 nsew power bidirectional
rlabel metal1 57 68 135 940 0 Y
port 2 nsew signal output
rlabel metal1 171 307 213 449 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 384 1008
string LEFclass CORE
string LEFsite oddrail_hv
string LEFsymmetry X Y
string od_generator od::views from cells/hv_inv_x1.tcl
string od_psd_cuts none
string od_template hv12
string od_width 1.92
<< end >>
