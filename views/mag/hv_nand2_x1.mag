magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2066 -2032 3248 3078
<< nwell >>
rect 0 420 1248 1078
<< poly >>
rect 126 341 206 518
rect 126 311 150 341
rect 136 309 150 311
rect 182 311 206 341
rect 458 341 538 518
rect 458 311 482 341
rect 182 309 196 311
rect 136 295 196 309
rect 468 309 482 311
rect 514 311 538 341
rect 514 309 528 311
rect 468 295 528 309
<< polycont >>
rect 150 309 182 341
rect 482 309 514 341
<< metal1 >>
rect 0 976 1248 1040
rect 62 568 114 976
rect 228 704 436 746
rect 228 645 270 654
rect 228 605 229 645
rect 269 605 270 645
rect 228 596 270 605
rect 394 645 436 654
rect 394 605 395 645
rect 435 605 436 645
rect 394 596 436 605
rect 550 568 602 976
rect 939 745 981 754
rect 939 705 940 745
rect 980 705 981 745
rect 145 445 187 454
rect 145 405 146 445
rect 186 405 187 445
rect 145 351 187 405
rect 131 341 201 351
rect 131 309 150 341
rect 182 309 201 341
rect 131 299 201 309
rect 463 346 533 351
rect 939 346 981 705
rect 463 341 981 346
rect 463 309 482 341
rect 514 309 981 341
rect 463 304 981 309
rect 463 299 533 304
rect 62 245 104 254
rect 62 205 63 245
rect 103 205 104 245
rect 62 196 104 205
rect 228 104 436 146
rect 555 32 607 261
rect 0 -32 1248 32
<< via1 >>
rect 229 605 269 645
rect 395 605 435 645
rect 940 705 980 745
rect 146 405 186 445
rect 63 205 103 245
<< metal2 >>
rect 844 745 884 854
rect 146 705 884 745
rect 146 445 186 705
rect 844 696 884 705
rect 940 745 980 854
rect 940 696 980 705
rect 146 396 186 405
rect 229 645 269 654
rect 229 345 269 605
rect 395 645 435 654
rect 1036 645 1076 854
rect 435 605 1076 645
rect 395 596 435 605
rect 146 305 269 345
rect 63 245 103 254
rect 146 245 186 305
rect 103 205 186 245
rect 63 196 103 205
use sg13_hv_nmos_CN9LAQ  MN1
timestamp 0
transform 1 0 166 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN2
timestamp 0
transform 1 0 498 0 1 175
box -113 -136 113 136
use sg13_hv_pmos_XDGX3Y  MP1
timestamp 0
transform -1 0 166 0 1 754
box -232 -324 232 324
use sg13_hv_pmos_XDGX3Y  MP2
timestamp 0
transform 1 0 498 0 1 754
box -232 -324 232 324
<< labels >>
rlabel metal1 0 -32 1248 32 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 976 1248 1040 0 VDD
port 4 nsew power bidirectional
rlabel metal2 844 696 884 854 0 A
port 1 nsew signal input
rlabel metal2 940 696 980 854 0 B
port 2 nsew signal input
rlabel metal2 1036 696 1076 854 0 Y
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1248 1008
string LEFclass CORE
string LEFsite oddrail_hv
string LEFsymmetry X Y
string od_generator od::views from cells/hv_nand2_x1.tcl
string od_psd_cuts none
string od_template hv12
string od_width 6.24
<< end >>
