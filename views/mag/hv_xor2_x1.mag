magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2066 -2032 4592 3078
<< nwell >>
rect 0 420 2592 1078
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
rect 790 341 870 518
rect 790 311 814 341
rect 514 309 528 311
rect 468 295 528 309
rect 800 309 814 311
rect 846 311 870 341
rect 1122 341 1202 518
rect 1122 311 1146 341
rect 846 309 860 311
rect 800 295 860 309
rect 1132 309 1146 311
rect 1178 311 1202 341
rect 1454 341 1534 518
rect 1454 311 1478 341
rect 1178 309 1192 311
rect 1132 295 1192 309
rect 1464 309 1478 311
rect 1510 311 1534 341
rect 1786 341 1866 518
rect 1786 311 1810 341
rect 1510 309 1524 311
rect 1464 295 1524 309
rect 1796 309 1810 311
rect 1842 311 1866 341
rect 1842 309 1856 311
rect 1796 295 1856 309
<< polycont >>
rect 150 309 182 341
rect 482 309 514 341
rect 814 309 846 341
rect 1146 309 1178 341
rect 1478 309 1510 341
rect 1810 309 1842 341
<< metal1 >>
rect 0 976 2592 1040
rect 62 645 104 654
rect 62 605 63 645
rect 103 605 104 645
rect 62 596 104 605
rect 218 568 270 976
rect 145 445 187 454
rect 394 446 436 646
rect 550 568 602 976
rect 1058 845 1100 854
rect 1058 805 1059 845
rect 1099 805 1100 845
rect 1058 796 1100 805
rect 726 645 768 654
rect 726 605 727 645
rect 767 605 768 645
rect 726 596 768 605
rect 892 604 1100 646
rect 1224 645 1266 654
rect 1224 605 1225 645
rect 1265 605 1266 645
rect 1224 596 1266 605
rect 1390 568 1442 976
rect 1556 846 1598 854
rect 1556 845 1764 846
rect 1556 805 1557 845
rect 1597 805 1764 845
rect 1556 804 1764 805
rect 1556 796 1598 804
rect 1878 568 1930 976
rect 145 405 146 445
rect 186 405 187 445
rect 145 351 187 405
rect 311 404 436 446
rect 643 545 685 554
rect 643 505 644 545
rect 684 505 685 545
rect 643 446 685 505
rect 1307 545 1349 554
rect 1307 505 1308 545
rect 1348 505 1349 545
rect 1307 446 1349 505
rect 643 404 851 446
rect 131 341 201 351
rect 131 309 150 341
rect 182 309 201 341
rect 131 299 201 309
rect 62 245 104 254
rect 62 205 63 245
rect 103 205 104 245
rect 62 196 104 205
rect 223 32 275 261
rect 311 246 353 404
rect 463 346 533 351
rect 643 346 685 354
rect 809 351 851 404
rect 1224 404 1349 446
rect 463 345 685 346
rect 463 341 644 345
rect 463 309 482 341
rect 514 309 644 341
rect 463 305 644 309
rect 684 305 685 345
rect 463 304 685 305
rect 463 299 533 304
rect 643 296 685 304
rect 795 341 865 351
rect 795 309 814 341
rect 846 309 865 341
rect 795 299 865 309
rect 975 346 1017 354
rect 1224 351 1266 404
rect 1127 346 1266 351
rect 975 345 1266 346
rect 975 305 976 345
rect 1016 341 1266 345
rect 1016 309 1146 341
rect 1178 309 1266 341
rect 1016 305 1266 309
rect 975 304 1266 305
rect 1307 346 1349 354
rect 1459 346 1529 351
rect 1307 345 1529 346
rect 1307 305 1308 345
rect 1348 341 1529 345
rect 1348 309 1478 341
rect 1510 309 1529 341
rect 1348 305 1529 309
rect 1307 304 1529 305
rect 975 296 1017 304
rect 1127 299 1197 304
rect 1307 296 1349 304
rect 1459 299 1529 304
rect 1791 341 1861 351
rect 1791 309 1810 341
rect 1842 309 1861 341
rect 1791 299 1861 309
rect 311 204 436 246
rect 394 145 436 154
rect 394 105 395 145
rect 435 105 436 145
rect 394 96 436 105
rect 555 32 607 261
rect 809 246 851 254
rect 726 245 851 246
rect 726 205 810 245
rect 850 205 851 245
rect 726 204 851 205
rect 809 196 851 204
rect 892 104 1100 146
rect 1219 32 1271 261
rect 1390 245 1432 254
rect 1390 205 1391 245
rect 1431 205 1432 245
rect 1390 196 1432 205
rect 1805 245 1847 299
rect 1805 205 1806 245
rect 1846 205 1847 245
rect 1805 196 1847 205
rect 1556 104 1764 146
rect 1883 32 1935 261
rect 0 -32 2592 32
<< via1 >>
rect 63 605 103 645
rect 1059 805 1099 845
rect 727 605 767 645
rect 1225 605 1265 645
rect 1557 805 1597 845
rect 146 405 186 445
rect 644 505 684 545
rect 1308 505 1348 545
rect 63 205 103 245
rect 644 305 684 345
rect 976 305 1016 345
rect 1308 305 1348 345
rect 395 105 435 145
rect 810 205 850 245
rect 1391 205 1431 245
rect 1806 205 1846 245
<< metal2 >>
rect 1059 845 1099 854
rect 1557 845 1597 854
rect 1099 805 1557 845
rect 1059 796 1099 805
rect 1557 796 1597 805
rect 2188 745 2228 854
rect 644 705 2228 745
rect 63 645 103 654
rect 63 345 103 605
rect 644 545 684 705
rect 2188 696 2228 705
rect 727 645 767 654
rect 1225 645 1265 654
rect 2284 645 2324 854
rect 767 605 1225 645
rect 727 596 767 605
rect 146 505 644 545
rect 146 445 186 505
rect 644 496 684 505
rect 1225 445 1265 605
rect 1308 605 2324 645
rect 1308 545 1348 605
rect 1308 496 1348 505
rect 2380 445 2420 854
rect 146 396 186 405
rect 312 405 1182 445
rect 1225 405 2420 445
rect 312 345 352 405
rect 63 305 352 345
rect 644 345 684 354
rect 976 345 1016 354
rect 684 305 976 345
rect 1142 345 1182 405
rect 1308 345 1348 354
rect 1142 305 1308 345
rect 63 245 103 305
rect 644 296 684 305
rect 976 296 1016 305
rect 1308 296 1348 305
rect 63 196 103 205
rect 810 245 850 254
rect 1391 245 1431 405
rect 1806 245 1846 254
rect 850 205 1391 245
rect 810 196 850 205
rect 1391 196 1431 205
rect 1723 205 1806 245
rect 395 145 435 154
rect 1723 145 1763 205
rect 1806 196 1846 205
rect 435 105 1763 145
rect 395 96 435 105
use sg13_hv_nmos_CN9LAQ  MN1
timestamp 0
transform 1 0 830 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN2
timestamp 0
transform 1 0 1162 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN3
timestamp 0
transform 1 0 1494 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN4
timestamp 0
transform 1 0 1826 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MNI_A
timestamp 0
transform 1 0 166 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MNI_B
timestamp 0
transform 1 0 498 0 1 175
box -113 -136 113 136
use sg13_hv_pmos_XDGX3Y  MP1
timestamp 0
transform 1 0 830 0 1 754
box -232 -324 232 324
use sg13_hv_pmos_XDGX3Y  MP2
timestamp 0
transform -1 0 1162 0 1 754
box -232 -324 232 324
use sg13_hv_pmos_XDGX3Y  MP3
timestamp 0
transform -1 0 1494 0 1 754
box -232 -324 232 324
use sg13_hv_pmos_XDGX3Y  MP4
timestamp 0
transform 1 0 1826 0 1 754
box -232 -324 232 324
use sg13_hv_pmos_XDGX3Y  MPI_A
timestamp 0
transform 1 0 166 0 1 754
box -232 -324 232 324
use sg13_hv_pmos_XDGX3Y  MPI_B
timestamp 0
transform 1 0 498 0 1 754
box -232 -324 232 324
<< labels >>
rlabel metal1 0 -32 2592 32 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 976 2592 1040 0 VDD
port 4 nsew power bidirectional
rlabel metal2 2188 696 2228 854 0 A
port 1 nsew signal input
rlabel metal2 2284 696 2324 854 0 B
port 2 nsew signal input
rlabel metal2 2380 696 2420 854 0 Y
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2592 1008
string LEFclass CORE
string LEFsite oddrail_hv
string LEFsymmetry X Y
string od_generator od::views from cells/hv_xor2_x1.tcl
string od_psd_cuts none
string od_template hv12
string od_width 12.96
<< end >>
