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
rect 1129 641 1199 651
rect 1129 609 1148 641
rect 1180 609 1199 641
rect 1129 599 1199 609
rect 1392 645 1434 654
rect 1392 605 1393 645
rect 1433 605 1434 645
rect 479 545 521 554
rect 479 505 480 545
rect 520 505 521 545
rect 147 445 189 454
rect 147 405 148 445
rect 188 405 189 445
rect 147 351 189 405
rect 479 351 521 505
rect 1143 545 1185 599
rect 1392 596 1434 605
rect 1548 568 1600 976
rect 1724 745 1766 754
rect 1724 705 1725 745
rect 1765 705 1766 745
rect 1724 696 1766 705
rect 1880 689 1932 976
rect 2413 941 2483 976
rect 2413 909 2432 941
rect 2464 909 2483 941
rect 2413 899 2483 909
rect 2763 846 2805 854
rect 2187 845 2805 846
rect 2187 805 2764 845
rect 2804 805 2805 845
rect 2187 804 2805 805
rect 1143 505 1144 545
rect 1184 505 1185 545
rect 1143 496 1185 505
rect 2187 545 2229 804
rect 2763 796 2805 804
rect 2187 505 2188 545
rect 2228 505 2229 545
rect 2187 496 2229 505
rect 2283 745 2325 754
rect 2283 705 2284 745
rect 2324 705 2325 745
rect 2283 545 2325 705
rect 2283 505 2284 545
rect 2324 505 2325 545
rect 2283 496 2325 505
rect 2571 745 2613 754
rect 2571 705 2572 745
rect 2612 705 2613 745
rect 2571 545 2613 705
rect 2571 505 2572 545
rect 2612 505 2613 545
rect 2571 496 2613 505
rect 2667 745 2709 754
rect 2667 705 2668 745
rect 2708 705 2709 745
rect 2667 545 2709 705
rect 2964 689 3016 976
rect 3130 745 3172 754
rect 3130 705 3131 745
rect 3171 705 3172 745
rect 3130 696 3172 705
rect 3296 568 3348 976
rect 3545 845 3587 854
rect 3545 805 3546 845
rect 3586 805 3587 845
rect 3462 645 3504 654
rect 3462 605 3463 645
rect 3503 605 3504 645
rect 3462 596 3504 605
rect 3545 646 3587 805
rect 3628 689 3680 976
rect 3794 745 3836 754
rect 3794 705 3795 745
rect 3835 705 3836 745
rect 3794 696 3836 705
rect 3697 646 3767 651
rect 3545 641 3767 646
rect 3545 609 3716 641
rect 3748 609 3767 641
rect 3545 604 3767 609
rect 3697 599 3767 604
rect 2667 505 2668 545
rect 2708 505 2709 545
rect 2667 496 2709 505
rect 3711 545 3753 599
rect 3711 505 3712 545
rect 3752 505 3753 545
rect 3711 496 3753 505
rect 1475 446 1517 454
rect 3379 446 3421 454
rect 1226 445 1517 446
rect 1226 405 1476 445
rect 1516 405 1517 445
rect 1226 404 1517 405
rect 133 341 203 351
rect 133 309 152 341
rect 184 309 203 341
rect 133 299 203 309
rect 465 341 535 351
rect 465 309 484 341
rect 516 309 535 341
rect 465 299 535 309
rect 797 346 867 351
rect 977 346 1019 354
rect 1226 351 1268 404
rect 1475 396 1517 404
rect 1641 404 2613 446
rect 797 345 1019 346
rect 797 341 978 345
rect 797 309 816 341
rect 848 309 978 341
rect 797 305 978 309
rect 1018 305 1019 345
rect 797 304 1019 305
rect 797 299 867 304
rect 977 296 1019 304
rect 1129 341 1268 351
rect 1129 309 1148 341
rect 1180 309 1268 341
rect 1129 304 1268 309
rect 1309 346 1351 354
rect 1461 346 1531 351
rect 1641 346 1683 404
rect 1309 345 1683 346
rect 1309 305 1310 345
rect 1350 341 1683 345
rect 1350 309 1480 341
rect 1512 309 1683 341
rect 1350 305 1683 309
rect 1309 304 1683 305
rect 1129 299 1199 304
rect 1309 296 1351 304
rect 1461 299 1531 304
rect 59 32 111 261
rect 396 245 438 254
rect 396 205 397 245
rect 437 205 438 245
rect 396 196 438 205
rect 728 245 770 254
rect 728 205 729 245
rect 769 205 770 245
rect 728 196 770 205
rect 1143 246 1185 254
rect 1143 245 1268 246
rect 1143 205 1144 245
rect 1184 205 1268 245
rect 1143 204 1268 205
rect 1392 245 1434 254
rect 1392 205 1393 245
rect 1433 205 1434 245
rect 1143 196 1185 204
rect 1392 196 1434 205
rect 230 104 438 146
rect 562 104 770 146
rect 894 145 936 154
rect 1143 146 1185 154
rect 894 105 895 145
rect 935 105 936 145
rect 894 96 936 105
rect 1060 145 1185 146
rect 1060 105 1144 145
rect 1184 105 1185 145
rect 1060 104 1185 105
rect 1143 96 1185 104
rect 1553 32 1605 261
rect 1641 246 1683 304
rect 1793 341 1863 351
rect 1793 309 1812 341
rect 1844 309 1863 341
rect 1793 299 1863 309
rect 2571 346 2613 404
rect 3379 445 3753 446
rect 3379 405 3380 445
rect 3420 405 3753 445
rect 3379 404 3753 405
rect 3379 396 3421 404
rect 3033 346 3103 351
rect 3365 346 3435 351
rect 3545 346 3587 354
rect 3711 351 3753 404
rect 4375 445 4417 454
rect 4375 405 4376 445
rect 4416 405 4417 445
rect 2571 341 3103 346
rect 2571 309 3052 341
rect 3084 309 3103 341
rect 2571 304 3103 309
rect 3033 299 3103 304
rect 3213 345 3587 346
rect 3213 341 3546 345
rect 3213 309 3384 341
rect 3416 309 3546 341
rect 3213 305 3546 309
rect 3586 305 3587 345
rect 3213 304 3587 305
rect 1641 204 1766 246
rect 1807 245 1849 299
rect 1807 205 1808 245
rect 1848 205 1849 245
rect 1807 196 1849 205
rect 3130 246 3172 254
rect 3213 246 3255 304
rect 3365 299 3435 304
rect 3545 296 3587 304
rect 3697 341 3767 351
rect 3697 309 3716 341
rect 3748 309 3767 341
rect 3697 299 3767 309
rect 3877 346 3919 354
rect 4375 351 4417 405
rect 4707 445 4749 454
rect 4707 405 4708 445
rect 4748 405 4749 445
rect 4707 351 4749 405
rect 4029 346 4099 351
rect 3877 345 4099 346
rect 3877 305 3878 345
rect 3918 341 4099 345
rect 3918 309 4048 341
rect 4080 309 4099 341
rect 3918 305 4099 309
rect 3877 304 4099 305
rect 3877 296 3919 304
rect 4029 299 4099 304
rect 4361 341 4431 351
rect 4361 309 4380 341
rect 4412 309 4431 341
rect 4361 299 4431 309
rect 4693 341 4763 351
rect 4693 309 4712 341
rect 4744 309 4763 341
rect 4693 299 4763 309
rect 3130 245 3255 246
rect 3130 205 3131 245
rect 3171 205 3255 245
rect 3130 204 3255 205
rect 3130 196 3172 204
rect 1807 146 1849 154
rect 1807 145 2386 146
rect 1807 105 1808 145
rect 1848 105 2386 145
rect 1807 104 2386 105
rect 2510 145 2552 154
rect 2510 105 2511 145
rect 2551 105 2552 145
rect 1807 96 1849 104
rect 2510 96 2552 105
rect 2964 145 3006 154
rect 2964 105 2965 145
rect 3005 105 3006 145
rect 2964 96 3006 105
rect 3291 32 3343 261
rect 3462 245 3504 254
rect 3711 246 3753 254
rect 3462 205 3463 245
rect 3503 205 3504 245
rect 3462 196 3504 205
rect 3628 245 3753 246
rect 3628 205 3712 245
rect 3752 205 3753 245
rect 3628 204 3753 205
rect 3711 196 3753 204
rect 4126 245 4168 254
rect 4126 205 4127 245
rect 4167 205 4168 245
rect 4126 196 4168 205
rect 4458 246 4500 254
rect 4458 245 4666 246
rect 4458 205 4459 245
rect 4499 205 4666 245
rect 4458 204 4666 205
rect 4458 196 4500 204
rect 3794 146 3836 154
rect 3794 145 4002 146
rect 3794 105 3795 145
rect 3835 105 4002 145
rect 3794 104 4002 105
rect 4126 104 4334 146
rect 3794 96 3836 104
rect 4785 32 4837 261
rect 0 -32 4896 32
<< via1 >>
rect 1061 705 1101 745
rect 1393 605 1433 645
rect 480 505 520 545
rect 148 405 188 445
rect 1725 705 1765 745
rect 2764 805 2804 845
rect 1144 505 1184 545
rect 2188 505 2228 545
rect 2284 705 2324 745
rect 2284 505 2324 545
rect 2572 705 2612 745
rect 2572 505 2612 545
rect 2668 705 2708 745
rect 3131 705 3171 745
rect 3546 805 3586 845
rect 3463 605 3503 645
rect 3795 705 3835 745
rect 2668 505 2708 545
rect 3712 505 3752 545
rect 1476 405 1516 445
rect 978 305 1018 345
rect 1310 305 1350 345
rect 397 205 437 245
rect 729 205 769 245
rect 1144 205 1184 245
rect 1393 205 1433 245
rect 895 105 935 145
rect 1144 105 1184 145
rect 3380 405 3420 445
rect 4376 405 4416 445
rect 3546 305 3586 345
rect 1808 205 1848 245
rect 4708 405 4748 445
rect 3878 305 3918 345
rect 3131 205 3171 245
rect 1808 105 1848 145
rect 2511 105 2551 145
rect 2965 105 3005 145
rect 3463 205 3503 245
rect 3712 205 3752 245
rect 4127 205 4167 245
rect 4459 205 4499 245
rect 3795 105 3835 145
<< metal2 >>
rect 2188 845 2228 854
rect 978 805 2228 845
rect 480 545 520 554
rect 978 545 1018 805
rect 520 505 1018 545
rect 1061 745 1101 754
rect 1725 745 1765 754
rect 1101 705 1725 745
rect 1765 705 1848 745
rect 1061 645 1101 705
rect 1144 645 1184 705
rect 1227 645 1267 705
rect 1310 645 1350 705
rect 1725 696 1765 705
rect 2188 696 2228 805
rect 2284 745 2324 854
rect 2284 696 2324 705
rect 1061 605 1350 645
rect 1061 505 1101 605
rect 1144 545 1184 554
rect 1227 545 1267 554
rect 1184 505 1227 545
rect 480 496 520 505
rect 148 445 188 454
rect 1144 445 1184 505
rect 1227 496 1267 505
rect 1310 445 1350 605
rect 188 405 1184 445
rect 1227 405 1350 445
rect 148 396 188 405
rect 978 345 1018 354
rect 1227 345 1267 354
rect 1018 305 1227 345
rect 978 296 1018 305
rect 1227 296 1267 305
rect 1310 345 1350 405
rect 397 245 437 254
rect 646 245 686 254
rect 437 205 646 245
rect 397 196 437 205
rect 646 196 686 205
rect 729 245 769 254
rect 1144 245 1184 254
rect 1310 245 1350 305
rect 769 205 1144 245
rect 1227 205 1350 245
rect 1393 645 1433 654
rect 2380 645 2420 854
rect 1433 605 2420 645
rect 2476 645 2516 854
rect 2572 745 2612 854
rect 2572 696 2612 705
rect 2668 745 2708 854
rect 2668 696 2708 705
rect 2764 845 2804 854
rect 3546 845 3586 854
rect 2804 805 3546 845
rect 2764 696 2804 805
rect 3546 796 3586 805
rect 3131 745 3171 754
rect 3795 745 3835 754
rect 3171 705 3795 745
rect 3131 696 3171 705
rect 3463 645 3503 654
rect 2476 605 3463 645
rect 1393 245 1433 605
rect 1476 545 1516 554
rect 2188 545 2228 554
rect 1516 505 2188 545
rect 1476 496 1516 505
rect 2188 496 2228 505
rect 2284 545 2324 554
rect 2380 545 2420 554
rect 2324 505 2380 545
rect 2476 505 2516 605
rect 2572 545 2612 554
rect 2284 496 2324 505
rect 2380 496 2420 505
rect 1476 445 1516 454
rect 2572 445 2612 505
rect 1516 405 2572 445
rect 1476 396 1516 405
rect 2572 396 2612 405
rect 2668 545 2708 554
rect 2764 545 2804 605
rect 2764 505 3005 545
rect 1476 345 1516 354
rect 2668 345 2708 505
rect 2764 445 2804 454
rect 3380 445 3420 454
rect 2804 405 3380 445
rect 2764 396 2804 405
rect 3380 396 3420 405
rect 3380 345 3420 354
rect 1516 305 3380 345
rect 1476 296 1516 305
rect 3380 296 3420 305
rect 729 196 769 205
rect 1144 196 1184 205
rect 1393 196 1433 205
rect 1808 245 1848 254
rect 3131 245 3171 254
rect 1848 205 3131 245
rect 1808 196 1848 205
rect 3131 196 3171 205
rect 3463 245 3503 605
rect 3546 345 3586 705
rect 3795 696 3835 705
rect 3629 545 3669 554
rect 3629 445 3669 505
rect 3712 545 3752 554
rect 3752 505 4748 545
rect 3712 496 3752 505
rect 4376 445 4416 454
rect 3629 405 4376 445
rect 4376 396 4416 405
rect 4708 445 4748 505
rect 4708 396 4748 405
rect 3546 296 3586 305
rect 3629 345 3669 354
rect 3878 345 3918 354
rect 3669 305 3878 345
rect 3629 296 3669 305
rect 3878 296 3918 305
rect 3463 196 3503 205
rect 3712 245 3752 254
rect 4127 245 4167 254
rect 3752 205 4127 245
rect 3712 196 3752 205
rect 4127 196 4167 205
rect 4210 245 4250 254
rect 4459 245 4499 254
rect 4250 205 4459 245
rect 4210 196 4250 205
rect 4459 196 4499 205
rect 895 145 935 154
rect 978 145 1018 154
rect 935 105 978 145
rect 895 96 935 105
rect 978 96 1018 105
rect 1144 145 1184 154
rect 1808 145 1848 154
rect 1184 105 1808 145
rect 1144 96 1184 105
rect 1808 96 1848 105
rect 2476 145 2551 154
rect 2965 145 3005 154
rect 3795 145 3835 154
rect 2551 105 2965 145
rect 3005 105 3795 145
rect 2476 96 2551 105
rect 2965 96 3005 105
rect 3795 96 3835 105
<< via2 >>
rect 1227 505 1267 545
rect 1227 305 1267 345
rect 646 205 686 245
rect 1476 505 1516 545
rect 2380 505 2420 545
rect 2572 405 2612 445
rect 2764 405 2804 445
rect 1476 305 1516 345
rect 3380 305 3420 345
rect 3629 505 3669 545
rect 3629 305 3669 345
rect 4210 205 4250 245
rect 978 105 1018 145
rect 2476 105 2511 145
rect 2511 105 2516 145
<< metal3 >>
rect 1227 545 1267 554
rect 1476 545 1516 554
rect 1267 505 1476 545
rect 1227 496 1267 505
rect 1476 496 1516 505
rect 2380 545 2420 554
rect 3629 545 3669 554
rect 2420 505 3629 545
rect 2380 496 2420 505
rect 3629 496 3669 505
rect 2572 445 2612 454
rect 2764 445 2804 454
rect 2612 405 2764 445
rect 2572 396 2612 405
rect 2764 396 2804 405
rect 1227 345 1267 354
rect 1476 345 1516 354
rect 1267 305 1476 345
rect 1227 296 1267 305
rect 1476 296 1516 305
rect 3380 345 3420 354
rect 3629 345 3669 354
rect 3420 305 3629 345
rect 3380 296 3420 305
rect 3629 296 3669 305
rect 646 245 686 254
rect 4210 245 4250 254
rect 686 205 4210 245
rect 646 196 686 205
rect 4210 196 4250 205
rect 978 145 1018 154
rect 2476 145 2516 154
rect 1018 105 2476 145
rect 978 96 1018 105
rect 2476 96 2516 105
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
rlabel metal2 2380 696 2420 854 0 Y
port 6 nsew signal output
rlabel metal2 2476 696 2516 854 0 Y_N
port 7 nsew signal output
rlabel metal2 2188 696 2228 854 0 A
port 1 nsew signal input
rlabel metal2 2284 696 2324 854 0 A_N
port 2 nsew signal input
rlabel metal2 2572 696 2612 854 0 B
port 3 nsew signal input
rlabel metal2 2668 696 2708 854 0 B_N
port 4 nsew signal input
rlabel metal2 2764 696 2804 854 0 CLK
port 5 nsew signal input
rlabel metal2 1704 725 1704 725 0 SEN
rlabel metal2 3193 725 3193 725 0 SEN_N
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
