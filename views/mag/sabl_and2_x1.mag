magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2032 6896 3078
<< nwell >>
rect 0 420 4896 1078
<< poly >>
rect 2403 941 2493 955
rect 2403 909 2432 941
rect 2464 909 2493 941
rect 1134 641 1194 655
rect 1134 639 1148 641
rect 1124 609 1148 639
rect 1180 639 1194 641
rect 1180 609 1204 639
rect 1124 595 1204 609
rect 123 341 213 355
rect 123 311 152 341
rect 138 309 152 311
rect 184 311 213 341
rect 455 341 545 355
rect 455 311 484 341
rect 184 309 198 311
rect 138 295 198 309
rect 470 309 484 311
rect 516 311 545 341
rect 787 341 877 355
rect 787 311 816 341
rect 516 309 530 311
rect 470 295 530 309
rect 802 309 816 311
rect 848 311 877 341
rect 1119 341 1209 355
rect 1119 311 1148 341
rect 848 309 862 311
rect 802 295 862 309
rect 1134 309 1148 311
rect 1180 311 1209 341
rect 1456 341 1536 518
rect 1456 311 1480 341
rect 1180 309 1194 311
rect 1134 295 1194 309
rect 1466 309 1480 311
rect 1512 311 1536 341
rect 1788 341 1868 639
rect 1788 311 1812 341
rect 1512 309 1526 311
rect 1466 295 1526 309
rect 1798 309 1812 311
rect 1844 311 1868 341
rect 1844 309 1858 311
rect 1798 295 1858 309
rect 2403 211 2493 909
rect 3702 641 3762 655
rect 3702 639 3716 641
rect 3028 341 3108 639
rect 3692 609 3716 639
rect 3748 639 3762 641
rect 3748 609 3772 639
rect 3692 595 3772 609
rect 3028 311 3052 341
rect 3038 309 3052 311
rect 3084 311 3108 341
rect 3360 341 3440 518
rect 3360 311 3384 341
rect 3084 309 3098 311
rect 3038 295 3098 309
rect 3370 309 3384 311
rect 3416 311 3440 341
rect 3687 341 3777 355
rect 3687 311 3716 341
rect 3416 309 3430 311
rect 3370 295 3430 309
rect 3702 309 3716 311
rect 3748 311 3777 341
rect 4019 341 4109 355
rect 4019 311 4048 341
rect 3748 309 3762 311
rect 3702 295 3762 309
rect 4034 309 4048 311
rect 4080 311 4109 341
rect 4351 341 4441 355
rect 4351 311 4380 341
rect 4080 309 4094 311
rect 4034 295 4094 309
rect 4366 309 4380 311
rect 4412 311 4441 341
rect 4683 341 4773 355
rect 4683 311 4712 341
rect 4412 309 4426 311
rect 4366 295 4426 309
rect 4698 309 4712 311
rect 4744 311 4773 341
rect 4744 309 4758 311
rect 4698 295 4758 309
<< polycont >>
rect 2432 909 2464 941
rect 1148 609 1180 641
rect 152 309 184 341
rect 484 309 516 341
rect 816 309 848 341
rect 1148 309 1180 341
rect 1480 309 1512 341
rect 1812 309 1844 341
rect 3716 609 3748 641
rect 3052 309 3084 341
rect 3384 309 3416 341
rect 3716 309 3748 341
rect 4048 309 4080 341
rect 4380 309 4412 341
rect 4712 309 4744 341
<< metal1 >>
rect 0 976 4896 1040
rect 1060 745 1102 754
rect 1060 705 1061 745
rect 1101 705 1102 745
rect 1060 696 1102 705
rect 1216 689 1268 976
rect 1392 845 1434 854
rect 1392 805 1393 845
rect 1433 805 1434 845
rect 1392 796 1434 805
rect 1129 641 1199 651
rect 1129 609 1148 641
rect 1180 609 1199 641
rect 1129 599 1199 609
rect 479 545 521 554
rect 479 505 480 545
rect 520 505 521 545
rect 147 445 189 454
rect 147 405 148 445
rect 188 405 189 445
rect 147 351 189 405
rect 479 351 521 505
rect 811 545 853 554
rect 811 505 812 545
rect 852 505 853 545
rect 811 351 853 505
rect 1143 545 1185 599
rect 1143 505 1144 545
rect 1184 505 1185 545
rect 1143 496 1185 505
rect 1226 445 1268 454
rect 1392 446 1434 646
rect 1548 568 1600 976
rect 1641 746 1683 754
rect 1641 745 1766 746
rect 1641 705 1642 745
rect 1682 705 1766 745
rect 1641 704 1766 705
rect 1641 446 1683 704
rect 1880 689 1932 976
rect 2413 941 2483 976
rect 2413 909 2432 941
rect 2464 909 2483 941
rect 2413 899 2483 909
rect 1973 846 2015 854
rect 2379 846 2421 854
rect 1973 845 2421 846
rect 1973 805 1974 845
rect 2014 805 2380 845
rect 2420 805 2421 845
rect 1973 804 2421 805
rect 1973 796 2015 804
rect 2379 796 2421 804
rect 2475 846 2517 854
rect 2881 846 2923 854
rect 2475 845 2923 846
rect 2475 805 2476 845
rect 2516 805 2882 845
rect 2922 805 2923 845
rect 2475 804 2923 805
rect 2475 796 2517 804
rect 2881 796 2923 804
rect 2187 746 2229 754
rect 2667 746 2709 754
rect 2187 745 2709 746
rect 2187 705 2188 745
rect 2228 705 2668 745
rect 2708 705 2709 745
rect 2187 704 2709 705
rect 2187 696 2229 704
rect 2667 696 2709 704
rect 2763 745 2805 754
rect 2763 705 2764 745
rect 2804 705 2805 745
rect 2187 646 2229 654
rect 2763 646 2805 705
rect 2964 689 3016 976
rect 3130 745 3172 754
rect 3130 705 3131 745
rect 3171 705 3172 745
rect 2187 645 2805 646
rect 2187 605 2188 645
rect 2228 605 2805 645
rect 2187 604 2805 605
rect 2881 645 2923 654
rect 2881 605 2882 645
rect 2922 605 2923 645
rect 2187 596 2229 604
rect 2344 546 2386 554
rect 2881 546 2923 605
rect 2344 545 2923 546
rect 2344 505 2345 545
rect 2385 505 2923 545
rect 2344 504 2923 505
rect 2344 496 2386 504
rect 3130 446 3172 705
rect 3296 568 3348 976
rect 3462 845 3504 854
rect 3462 805 3463 845
rect 3503 805 3504 845
rect 3462 796 3504 805
rect 3628 689 3680 976
rect 3794 745 3836 754
rect 3794 705 3795 745
rect 3835 705 3836 745
rect 3794 696 3836 705
rect 3545 646 3587 654
rect 3697 646 3767 651
rect 3462 446 3504 646
rect 3545 645 3767 646
rect 3545 605 3546 645
rect 3586 641 3767 645
rect 3586 609 3716 641
rect 3748 609 3767 641
rect 3586 605 3767 609
rect 3545 604 3767 605
rect 3545 596 3587 604
rect 3697 599 3767 604
rect 1226 405 1227 445
rect 1267 405 1268 445
rect 133 341 203 351
rect 133 309 152 341
rect 184 309 203 341
rect 133 299 203 309
rect 465 341 535 351
rect 465 309 484 341
rect 516 309 535 341
rect 465 299 535 309
rect 797 341 867 351
rect 797 309 816 341
rect 848 309 867 341
rect 797 299 867 309
rect 977 345 1019 354
rect 1226 351 1268 405
rect 977 305 978 345
rect 1018 305 1019 345
rect 59 32 111 261
rect 728 245 770 254
rect 977 246 1019 305
rect 1129 341 1268 351
rect 1129 309 1148 341
rect 1180 309 1268 341
rect 1129 304 1268 309
rect 1309 404 1434 446
rect 1475 404 3006 446
rect 3130 404 3421 446
rect 3462 404 3587 446
rect 1129 299 1199 304
rect 728 205 729 245
rect 769 205 770 245
rect 728 196 770 205
rect 894 204 1019 246
rect 1226 245 1268 254
rect 1226 205 1227 245
rect 1267 205 1268 245
rect 1226 196 1268 205
rect 1309 246 1351 404
rect 1475 351 1517 404
rect 1461 341 1531 351
rect 1461 309 1480 341
rect 1512 309 1531 341
rect 1461 299 1531 309
rect 1309 204 1434 246
rect 396 146 438 154
rect 230 145 438 146
rect 230 105 397 145
rect 437 105 438 145
rect 230 104 438 105
rect 562 104 770 146
rect 1060 145 1102 154
rect 1060 105 1061 145
rect 1101 105 1102 145
rect 396 96 438 104
rect 1060 96 1102 105
rect 1553 32 1605 261
rect 1641 246 1683 404
rect 1793 341 1863 351
rect 1793 309 1812 341
rect 1844 309 1863 341
rect 1793 299 1863 309
rect 2427 345 2469 354
rect 2427 305 2428 345
rect 2468 305 2469 345
rect 1641 204 1766 246
rect 1807 245 1849 299
rect 1807 205 1808 245
rect 1848 205 1849 245
rect 1807 196 1849 205
rect 2427 246 2469 305
rect 2964 351 3006 404
rect 2964 341 3103 351
rect 2964 309 3052 341
rect 3084 309 3103 341
rect 2964 304 3103 309
rect 3033 299 3103 304
rect 3213 345 3255 404
rect 3379 351 3421 404
rect 3213 305 3214 345
rect 3254 305 3255 345
rect 2964 246 3006 254
rect 3213 246 3255 305
rect 3365 341 3435 351
rect 3365 309 3384 341
rect 3416 309 3435 341
rect 3365 299 3435 309
rect 2427 245 3006 246
rect 2427 205 2965 245
rect 3005 205 3006 245
rect 2427 204 3006 205
rect 3130 204 3255 246
rect 1807 146 1849 154
rect 1807 145 2386 146
rect 1807 105 1808 145
rect 1848 105 2386 145
rect 1807 104 2386 105
rect 2510 104 2552 204
rect 2964 196 3006 204
rect 1807 96 1849 104
rect 3291 32 3343 261
rect 3545 246 3587 404
rect 3711 445 3753 454
rect 3711 405 3712 445
rect 3752 405 3753 445
rect 3711 351 3753 405
rect 4043 445 4085 454
rect 4043 405 4044 445
rect 4084 405 4085 445
rect 4043 351 4085 405
rect 4375 445 4417 454
rect 4375 405 4376 445
rect 4416 405 4417 445
rect 4375 351 4417 405
rect 4707 445 4749 454
rect 4707 405 4708 445
rect 4748 405 4749 445
rect 4707 351 4749 405
rect 3697 341 3767 351
rect 3697 309 3716 341
rect 3748 309 3767 341
rect 3697 299 3767 309
rect 4029 341 4099 351
rect 4029 309 4048 341
rect 4080 309 4099 341
rect 4029 299 4099 309
rect 4361 341 4431 351
rect 4361 309 4380 341
rect 4412 309 4431 341
rect 4361 299 4431 309
rect 4693 341 4763 351
rect 4693 309 4712 341
rect 4744 309 4763 341
rect 4693 299 4763 309
rect 3462 204 3587 246
rect 3628 245 3670 254
rect 3628 205 3629 245
rect 3669 205 3670 245
rect 3628 196 3670 205
rect 4126 245 4168 254
rect 4126 205 4127 245
rect 4167 205 4168 245
rect 4126 196 4168 205
rect 3711 146 3753 154
rect 4458 146 4500 154
rect 3711 145 4002 146
rect 3711 105 3712 145
rect 3752 105 4002 145
rect 3711 104 4002 105
rect 4126 104 4334 146
rect 4458 145 4666 146
rect 4458 105 4459 145
rect 4499 105 4666 145
rect 4458 104 4666 105
rect 3711 96 3753 104
rect 4458 96 4500 104
rect 4785 32 4837 261
rect 0 -32 4896 32
<< via1 >>
rect 1061 705 1101 745
rect 1393 805 1433 845
rect 480 505 520 545
rect 148 405 188 445
rect 812 505 852 545
rect 1144 505 1184 545
rect 1642 705 1682 745
rect 1974 805 2014 845
rect 2380 805 2420 845
rect 2476 805 2516 845
rect 2882 805 2922 845
rect 2188 705 2228 745
rect 2668 705 2708 745
rect 2764 705 2804 745
rect 3131 705 3171 745
rect 2188 605 2228 645
rect 2882 605 2922 645
rect 2345 505 2385 545
rect 3463 805 3503 845
rect 3795 705 3835 745
rect 3546 605 3586 645
rect 1227 405 1267 445
rect 978 305 1018 345
rect 729 205 769 245
rect 1227 205 1267 245
rect 397 105 437 145
rect 1061 105 1101 145
rect 2428 305 2468 345
rect 1808 205 1848 245
rect 3214 305 3254 345
rect 2965 205 3005 245
rect 1808 105 1848 145
rect 3712 405 3752 445
rect 4044 405 4084 445
rect 4376 405 4416 445
rect 4708 405 4748 445
rect 3629 205 3669 245
rect 4127 205 4167 245
rect 3712 105 3752 145
rect 4459 105 4499 145
<< metal2 >>
rect 2188 945 2228 954
rect 1310 905 2228 945
rect 1310 845 1350 905
rect 978 805 1350 845
rect 1393 845 1433 854
rect 1974 845 2014 854
rect 1433 805 1974 845
rect 978 745 1018 805
rect 1393 796 1433 805
rect 1974 796 2014 805
rect 2188 796 2228 905
rect 563 705 1018 745
rect 1061 745 1101 754
rect 1642 745 1682 754
rect 2188 745 2228 754
rect 1101 705 1642 745
rect 480 545 520 554
rect 563 545 603 705
rect 1061 696 1101 705
rect 1642 696 1682 705
rect 2092 705 2188 745
rect 2092 645 2132 705
rect 2188 696 2228 705
rect 895 605 2132 645
rect 2188 645 2228 654
rect 2284 645 2324 954
rect 2380 845 2420 954
rect 2380 796 2420 805
rect 2476 845 2516 954
rect 2476 796 2516 805
rect 2572 645 2612 954
rect 2284 605 2385 645
rect 520 505 603 545
rect 812 545 852 554
rect 895 545 935 605
rect 852 505 935 545
rect 1144 545 1184 554
rect 2188 545 2228 605
rect 1184 505 2228 545
rect 2345 545 2385 605
rect 480 496 520 505
rect 812 496 852 505
rect 148 445 188 454
rect 1144 445 1184 505
rect 2345 496 2385 505
rect 2428 605 2612 645
rect 2668 745 2708 954
rect 188 405 1184 445
rect 1227 445 1267 454
rect 2428 445 2468 605
rect 2668 545 2708 705
rect 2764 745 2804 954
rect 2882 845 2922 854
rect 3463 845 3503 854
rect 2922 805 3463 845
rect 2882 796 2922 805
rect 3463 796 3503 805
rect 3131 745 3171 754
rect 3795 745 3835 754
rect 2804 705 3088 745
rect 2764 696 2804 705
rect 2882 645 2922 654
rect 2965 645 3005 654
rect 2922 605 2965 645
rect 3048 645 3088 705
rect 3171 705 3795 745
rect 3131 696 3171 705
rect 3795 696 3835 705
rect 3546 645 3586 654
rect 3048 605 3546 645
rect 3586 605 4748 645
rect 2882 596 2922 605
rect 2965 596 3005 605
rect 3546 596 3586 605
rect 4044 545 4084 554
rect 2668 505 4001 545
rect 3712 445 3752 454
rect 1267 405 3712 445
rect 3961 445 4001 505
rect 4084 505 4167 545
rect 4044 496 4084 505
rect 4044 445 4084 454
rect 3961 405 4044 445
rect 4127 445 4167 505
rect 4376 445 4416 454
rect 4127 405 4376 445
rect 148 396 188 405
rect 1227 396 1267 405
rect 3712 396 3752 405
rect 4044 396 4084 405
rect 4376 396 4416 405
rect 4708 445 4748 605
rect 4708 396 4748 405
rect 978 345 1018 354
rect 2428 345 2468 354
rect 3214 345 3254 354
rect 1018 305 2428 345
rect 978 296 1018 305
rect 2428 296 2468 305
rect 2511 305 3214 345
rect 729 245 769 254
rect 1227 245 1267 254
rect 769 205 1227 245
rect 729 196 769 205
rect 1227 196 1267 205
rect 1808 245 1848 254
rect 2511 245 2551 305
rect 3214 296 3254 305
rect 1848 205 2551 245
rect 2965 245 3005 254
rect 3629 245 3669 254
rect 4127 245 4167 254
rect 3005 205 3586 245
rect 1808 196 1848 205
rect 2965 196 3005 205
rect 397 145 437 154
rect 978 145 1018 154
rect 437 105 978 145
rect 397 96 437 105
rect 978 96 1018 105
rect 1061 145 1101 154
rect 1808 145 1848 154
rect 1101 105 1808 145
rect 1061 96 1101 105
rect 1808 96 1848 105
rect 1974 145 2014 154
rect 2965 145 3005 154
rect 2014 105 2965 145
rect 3546 145 3586 205
rect 3669 205 4127 245
rect 3629 196 3669 205
rect 4127 196 4167 205
rect 3712 145 3752 154
rect 3546 105 3712 145
rect 1974 96 2014 105
rect 2965 96 3005 105
rect 3712 96 3752 105
rect 3795 145 3835 154
rect 4459 145 4499 154
rect 3835 105 4459 145
rect 3795 96 3835 105
rect 4459 96 4499 105
<< via2 >>
rect 2965 605 3005 645
rect 4044 505 4084 545
rect 978 105 1018 145
rect 1974 105 2014 145
rect 2965 105 3005 145
rect 3795 105 3835 145
<< metal3 >>
rect 2965 645 3005 654
rect 2965 545 3005 605
rect 4044 545 4084 554
rect 2965 505 4044 545
rect 4044 496 4084 505
rect 978 145 1018 154
rect 1974 145 2014 154
rect 1018 105 1974 145
rect 978 96 1018 105
rect 1974 96 2014 105
rect 2965 145 3005 154
rect 3795 145 3835 154
rect 3005 105 3795 145
rect 2965 96 3005 105
rect 3795 96 3835 105
use sg13_hv_nmos_CN9LAQ  MN_D0_0_A_N
timestamp 0
transform 1 0 4396 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN_D0_0_A
timestamp 0
transform -1 0 500 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN_D1_0_B
timestamp 0
transform 1 0 1164 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN_D1_0_B_N
timestamp 0
transform -1 0 832 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN_D1_1_B_N
timestamp 0
transform 1 0 4064 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MN_D1_1_B
timestamp 0
transform -1 0 3732 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CNDPJE  MNB
timestamp 0
transform 1 0 2448 0 1 125
box -113 -86 113 86
use sg13_hv_nmos_CN9LAQ  MNFF
timestamp 0
transform 1 0 4728 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MNFT
timestamp 0
transform -1 0 168 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MNIF
timestamp 0
transform -1 0 3400 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MNIT
timestamp 0
transform 1 0 1496 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MNSF
timestamp 0
transform -1 0 3068 0 1 175
box -113 -136 113 136
use sg13_hv_nmos_CN9LAQ  MNST
timestamp 0
transform 1 0 1828 0 1 175
box -113 -136 113 136
use sg13_hv_pmos_XDCLCY  MPCF
timestamp 0
transform -1 0 3732 0 1 775
box -232 -224 232 224
use sg13_hv_pmos_XDCLCY  MPCT
timestamp 0
transform 1 0 1164 0 1 775
box -232 -224 232 224
use sg13_hv_pmos_XDGX3Y  MPIF
timestamp 0
transform -1 0 3400 0 1 754
box -232 -324 232 324
use sg13_hv_pmos_XDGX3Y  MPIT
timestamp 0
transform 1 0 1496 0 1 754
box -232 -324 232 324
use sg13_hv_pmos_XDCLCY  MPSF
timestamp 0
transform -1 0 3068 0 1 775
box -232 -224 232 224
use sg13_hv_pmos_XDCLCY  MPST
timestamp 0
transform 1 0 1828 0 1 775
box -232 -224 232 224
<< labels >>
rlabel metal1 0 -32 4896 32 0 VSS
port 9 nsew ground bidirectional
rlabel metal1 0 976 4896 1040 0 VDD
port 8 nsew power bidirectional
rlabel metal2 2380 796 2420 954 0 Y
port 6 nsew signal output
rlabel metal2 2476 796 2516 954 0 Y_N
port 7 nsew signal output
rlabel metal2 2188 796 2228 954 0 A
port 1 nsew signal input
rlabel metal2 2284 796 2324 954 0 A_N
port 2 nsew signal input
rlabel metal2 2572 796 2612 954 0 B
port 3 nsew signal input
rlabel metal2 2668 796 2708 954 0 B_N
port 4 nsew signal input
rlabel metal2 2764 796 2804 954 0 CLK
port 5 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 4896 1008
string LEFclass CORE
string LEFsite oddrail_hv
string LEFsymmetry X Y
string od_generator od::views from cells/sabl_and2_x1.tcl
string od_psd_cuts none
string od_template hv12
string od_width 24.48
<< end >>
