magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1016 1240 1539
<< nwell >>
rect 0 210 240 539
<< hvptapdiff >>
rect 70 120 170 127
rect 70 34 77 120
rect 163 34 170 120
rect 70 27 170 34
<< hvntapdiff >>
rect 70 470 170 477
rect 70 384 77 470
rect 163 384 170 470
rect 70 377 170 384
<< hvptapdiffcont >>
rect 77 34 163 120
<< hvntapdiffcont >>
rect 77 384 163 470
<< metal1 >>
rect 0 488 240 520
rect 77 470 163 488
rect 77 379 163 384
rect 77 120 163 125
rect 77 16 163 34
rect 0 -16 240 16
<< labels >>
rlabel metal1 0 -16 240 16 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 0 488 240 520 0 VDD
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 240 504
string LEFclass CORE
string LEFsite oddrail_hv
string LEFsymmetry X Y
string od_generator od::views from cells/hv_tap.tcl
string od_psd_cuts 0.000 3.590 2.400 5.040
string od_template hv12
string od_width 2.4
<< end >>
