magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1016 1192 1539
<< nwell >>
rect 0 210 192 539
<< hvnsubdiff >>
rect 62 448 130 455
rect 62 394 69 448
rect 123 394 130 448
rect 62 387 130 394
<< hvptapdiff >>
rect 62 88 130 95
rect 62 34 69 88
rect 123 34 130 88
rect 62 27 130 34
<< hvnsubdiffcont >>
rect 69 394 123 448
<< hvptapdiffcont >>
rect 69 34 123 88
<< metal1 >>
rect 0 488 192 520
rect 69 448 123 488
rect 69 389 123 394
rect 69 88 123 93
rect 69 16 123 34
rect 0 -16 192 16
<< labels >>
rlabel metal1 0 -16 192 16 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 0 488 192 520 0 VDD
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 504
string LEFclass CORE WELLTAP
string LEFsite oddrail_hv
string LEFsymmetry X Y
string od_generator od::views from cells/hv_tap.tcl
string od_psd_cuts 0.000 3.690 1.920 4.730
string od_template hv12
string od_width 1.92
<< end >>
