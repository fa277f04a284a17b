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
rect 470 741 530 755
rect 470 739 484 741
rect 460 709 484 739
rect 516 739 530 741
rect 802 741 862 755
rect 802 739 816 741
rect 516 709 540 739
rect 460 695 540 709
rect 792 709 816 739
rect 848 739 862 741
rect 848 709 872 739
rect 792 695 872 709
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
rect 4034 741 4094 755
rect 4034 739 4048 741
rect 4024 709 4048 739
rect 4080 739 4094 741
rect 4366 741 4426 755
rect 4366 739 4380 741
rect 4080 709 4104 739
rect 4024 695 4104 709
rect 4356 709 4380 739
rect 4412 739 4426 741
rect 4412 709 4436 739
rect 4356 695 4436 709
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
rect 484 709 516 741
rect 816 709 848 741
rect 1148 609 1180 641
rect 152 309 184 341
rect 484 309 516 341
rect 816 309 848 341
rect 1148 309 1180 341
rect 1480 309 1512 341
rect 1812 309 1844 341
rect 4048 709 4080 741
rect 4380 709 4412 741
rect 3716 609 3748 641
rect 3052 309 3084 341
rect 3384 309 3416 341
rect 3716 309 3748 341
rect 4048 309 4080 341
rect 4380 309 4412 341
rect 4712 309 4744 341
<< metal1 >>
rect 0 976 4896 1040
rect 396 845 438 854
rect 396 805 397 845
rect 437 805 438 845
rect 396 796 438 805
rect 552 789 604 976
rect 728 845 770 854
rect 728 805 729 845
rect 769 805 770 845
rect 728 796 770 805
rect 884 789 936 976
rect 465 746 535 751
rect 797 746 867 751
rect 977 746 1019 754
rect 465 745 1019 746
rect 465 741 978 745
rect 465 709 484 741
rect 516 709 816 741
rect 848 709 978 741
rect 465 705 978 709
rect 1018 705 1019 745
rect 465 704 1019 705
rect 465 699 535 704
rect 797 699 867 704
rect 479 446 521 699
rect 977 646 1019 704
rect 1060 745 1102 754
rect 1060 705 1061 745
rect 1101 705 1102 745
rect 1060 696 1102 705
rect 1216 689 1268 976
rect 1129 646 1199 651
rect 977 641 1199 646
rect 977 609 1148 641
rect 1180 609 1199 641
rect 977 604 1199 609
rect 1129 599 1199 604
rect 1392 645 1434 654
rect 1392 605 1393 645
rect 1433 605 1434 645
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
rect 1973 845 2015 854
rect 2283 846 2325 854
rect 1973 805 1974 845
rect 2014 805 2015 845
rect 1060 504 1351 546
rect 1060 446 1102 504
rect 313 404 521 446
rect 894 404 1102 446
rect 1143 445 1185 454
rect 1143 405 1144 445
rect 1184 405 1185 445
rect 133 346 203 351
rect 313 346 355 404
rect 133 341 355 346
rect 133 309 152 341
rect 184 309 355 341
rect 133 304 355 309
rect 465 346 535 351
rect 645 346 687 354
rect 894 351 936 404
rect 465 345 687 346
rect 465 341 646 345
rect 465 309 484 341
rect 516 309 646 341
rect 465 305 646 309
rect 686 305 687 345
rect 465 304 687 305
rect 133 299 203 304
rect 465 299 535 304
rect 645 296 687 304
rect 797 341 936 351
rect 797 309 816 341
rect 848 309 936 341
rect 797 304 936 309
rect 977 345 1019 354
rect 1143 351 1185 405
rect 1309 446 1351 504
rect 1890 545 1932 554
rect 1890 505 1891 545
rect 1931 505 1932 545
rect 1475 446 1517 454
rect 1309 445 1517 446
rect 1309 405 1476 445
rect 1516 405 1517 445
rect 1309 404 1517 405
rect 1890 446 1932 505
rect 1973 546 2015 805
rect 2091 845 2325 846
rect 2091 805 2284 845
rect 2324 805 2325 845
rect 2091 804 2325 805
rect 2091 646 2133 804
rect 2283 796 2325 804
rect 2667 846 2709 854
rect 2881 846 2923 854
rect 2667 845 2923 846
rect 2667 805 2668 845
rect 2708 805 2882 845
rect 2922 805 2923 845
rect 2667 804 2923 805
rect 2667 796 2709 804
rect 2881 796 2923 804
rect 2187 746 2229 754
rect 2187 745 2517 746
rect 2187 705 2188 745
rect 2228 705 2517 745
rect 2187 704 2517 705
rect 2187 696 2229 704
rect 2475 646 2517 704
rect 2964 689 3016 976
rect 3213 845 3255 854
rect 3213 805 3214 845
rect 3254 805 3255 845
rect 3130 745 3172 754
rect 3130 705 3131 745
rect 3171 705 3172 745
rect 3130 696 3172 705
rect 2091 604 2325 646
rect 2475 604 3089 646
rect 2283 546 2325 604
rect 2964 546 3006 554
rect 1973 504 2229 546
rect 2283 545 3006 546
rect 2283 505 2965 545
rect 3005 505 3006 545
rect 2283 504 3006 505
rect 1890 404 2015 446
rect 1475 396 1517 404
rect 977 305 978 345
rect 1018 305 1019 345
rect 797 299 867 304
rect 59 32 111 261
rect 396 245 438 254
rect 396 205 397 245
rect 437 205 438 245
rect 396 196 438 205
rect 728 245 770 254
rect 728 205 729 245
rect 769 205 770 245
rect 728 196 770 205
rect 977 246 1019 305
rect 1129 341 1199 351
rect 1129 309 1148 341
rect 1180 309 1199 341
rect 1129 299 1199 309
rect 1309 346 1351 354
rect 1461 346 1531 351
rect 1309 345 1683 346
rect 1309 305 1310 345
rect 1350 341 1683 345
rect 1350 309 1480 341
rect 1512 309 1683 341
rect 1350 305 1683 309
rect 1309 304 1683 305
rect 1309 296 1351 304
rect 1461 299 1531 304
rect 977 204 1102 246
rect 1226 245 1268 254
rect 1226 205 1227 245
rect 1267 205 1268 245
rect 1226 196 1268 205
rect 1392 245 1434 254
rect 1392 205 1393 245
rect 1433 205 1434 245
rect 1392 196 1434 205
rect 230 104 438 146
rect 562 104 770 146
rect 894 145 936 154
rect 894 105 895 145
rect 935 105 936 145
rect 894 96 936 105
rect 1553 32 1605 261
rect 1641 246 1683 304
rect 1793 341 1863 351
rect 1793 309 1812 341
rect 1844 309 1863 341
rect 1793 299 1863 309
rect 1641 204 1766 246
rect 1807 245 1849 299
rect 1807 205 1808 245
rect 1848 205 1849 245
rect 1807 196 1849 205
rect 1973 246 2015 404
rect 2091 445 2133 454
rect 2091 405 2092 445
rect 2132 405 2133 445
rect 2091 346 2133 405
rect 2187 446 2229 504
rect 2964 496 3006 504
rect 2964 446 3006 454
rect 2187 445 3006 446
rect 2187 405 2965 445
rect 3005 405 3006 445
rect 2187 404 3006 405
rect 2964 396 3006 404
rect 2881 346 2923 354
rect 3047 351 3089 604
rect 3213 545 3255 805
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
rect 3960 789 4012 976
rect 4126 845 4168 854
rect 4126 805 4127 845
rect 4167 805 4168 845
rect 4126 796 4168 805
rect 4292 789 4344 976
rect 4458 845 4500 854
rect 4458 805 4459 845
rect 4499 805 4500 845
rect 4458 796 4500 805
rect 3794 745 3836 754
rect 3794 705 3795 745
rect 3835 705 3836 745
rect 3794 696 3836 705
rect 4029 746 4099 751
rect 4361 746 4431 751
rect 4029 741 4749 746
rect 4029 709 4048 741
rect 4080 709 4380 741
rect 4412 709 4749 741
rect 4029 704 4749 709
rect 4029 699 4099 704
rect 4361 699 4431 704
rect 3697 646 3767 651
rect 4043 646 4085 699
rect 4292 646 4334 654
rect 3545 641 4085 646
rect 3545 609 3716 641
rect 3748 609 4085 641
rect 3545 604 4085 609
rect 4126 645 4334 646
rect 4126 605 4293 645
rect 4333 605 4334 645
rect 4126 604 4334 605
rect 3697 599 3767 604
rect 3711 546 3753 599
rect 4126 546 4168 604
rect 4292 596 4334 604
rect 3213 505 3214 545
rect 3254 505 3255 545
rect 3213 496 3255 505
rect 3628 504 3753 546
rect 3794 504 4168 546
rect 3379 446 3421 454
rect 3628 446 3670 504
rect 3794 446 3836 504
rect 3379 445 3670 446
rect 3379 405 3380 445
rect 3420 405 3670 445
rect 3379 404 3670 405
rect 3711 404 3836 446
rect 3877 445 3919 454
rect 3877 405 3878 445
rect 3918 405 3919 445
rect 3379 396 3421 404
rect 2091 345 2923 346
rect 2091 305 2882 345
rect 2922 305 2923 345
rect 2091 304 2923 305
rect 2881 296 2923 304
rect 3033 341 3103 351
rect 3365 346 3435 351
rect 3545 346 3587 354
rect 3711 351 3753 404
rect 3033 309 3052 341
rect 3084 309 3103 341
rect 3033 299 3103 309
rect 3213 345 3587 346
rect 3213 341 3546 345
rect 3213 309 3384 341
rect 3416 309 3546 341
rect 3213 305 3546 309
rect 3586 305 3587 345
rect 3213 304 3587 305
rect 3130 246 3172 254
rect 3213 246 3255 304
rect 3365 299 3435 304
rect 3545 296 3587 304
rect 3697 341 3767 351
rect 3697 309 3716 341
rect 3748 309 3767 341
rect 3697 299 3767 309
rect 1973 204 2552 246
rect 1807 146 1849 154
rect 2379 146 2421 154
rect 1807 145 2421 146
rect 1807 105 1808 145
rect 1848 105 2380 145
rect 2420 105 2421 145
rect 1807 104 2421 105
rect 2510 146 2552 204
rect 3130 245 3255 246
rect 3130 205 3131 245
rect 3171 205 3255 245
rect 3130 204 3255 205
rect 3130 196 3172 204
rect 3047 146 3089 154
rect 2510 145 3089 146
rect 2510 105 3048 145
rect 3088 105 3089 145
rect 2510 104 3089 105
rect 1807 96 1849 104
rect 2379 96 2421 104
rect 3047 96 3089 104
rect 3291 32 3343 261
rect 3462 245 3504 254
rect 3462 205 3463 245
rect 3503 205 3504 245
rect 3462 196 3504 205
rect 3628 245 3670 254
rect 3877 246 3919 405
rect 4043 445 4085 454
rect 4043 405 4044 445
rect 4084 405 4085 445
rect 4043 351 4085 405
rect 4375 445 4417 454
rect 4375 405 4376 445
rect 4416 405 4417 445
rect 4375 351 4417 405
rect 4707 351 4749 704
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
rect 3628 205 3629 245
rect 3669 205 3670 245
rect 3628 196 3670 205
rect 3794 204 3919 246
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
rect 3960 145 4002 154
rect 3960 105 3961 145
rect 4001 105 4002 145
rect 3960 96 4002 105
rect 4126 104 4334 146
rect 4785 32 4837 261
rect 0 -32 4896 32
<< via1 >>
rect 397 805 437 845
rect 729 805 769 845
rect 978 705 1018 745
rect 1061 705 1101 745
rect 1393 605 1433 645
rect 1725 705 1765 745
rect 1974 805 2014 845
rect 1144 405 1184 445
rect 646 305 686 345
rect 1891 505 1931 545
rect 1476 405 1516 445
rect 2284 805 2324 845
rect 2668 805 2708 845
rect 2882 805 2922 845
rect 2188 705 2228 745
rect 3214 805 3254 845
rect 3131 705 3171 745
rect 2965 505 3005 545
rect 978 305 1018 345
rect 397 205 437 245
rect 729 205 769 245
rect 1310 305 1350 345
rect 1227 205 1267 245
rect 1393 205 1433 245
rect 895 105 935 145
rect 1808 205 1848 245
rect 2092 405 2132 445
rect 2965 405 3005 445
rect 3546 805 3586 845
rect 3463 605 3503 645
rect 4127 805 4167 845
rect 4459 805 4499 845
rect 3795 705 3835 745
rect 4293 605 4333 645
rect 3214 505 3254 545
rect 3380 405 3420 445
rect 3878 405 3918 445
rect 2882 305 2922 345
rect 3546 305 3586 345
rect 1808 105 1848 145
rect 2380 105 2420 145
rect 3131 205 3171 245
rect 3048 105 3088 145
rect 3463 205 3503 245
rect 4044 405 4084 445
rect 4376 405 4416 445
rect 3629 205 3669 245
rect 4127 205 4167 245
rect 4459 205 4499 245
rect 3961 105 4001 145
<< metal2 >>
rect 2188 945 2228 954
rect 646 905 2228 945
rect 397 845 437 854
rect 397 345 437 805
rect 563 345 603 354
rect 397 305 563 345
rect 397 245 437 305
rect 563 296 603 305
rect 646 345 686 905
rect 646 296 686 305
rect 729 845 769 854
rect 1974 845 2014 854
rect 397 196 437 205
rect 729 245 769 805
rect 978 805 1974 845
rect 978 745 1018 805
rect 1974 796 2014 805
rect 2188 796 2228 905
rect 2284 845 2324 954
rect 2284 796 2324 805
rect 978 696 1018 705
rect 1061 745 1101 754
rect 1725 745 1765 754
rect 2188 745 2228 754
rect 1101 705 1725 745
rect 1765 705 2188 745
rect 1061 696 1101 705
rect 1227 545 1267 554
rect 1061 505 1227 545
rect 978 345 1018 354
rect 1061 345 1101 505
rect 1227 496 1267 505
rect 1144 445 1184 454
rect 1227 445 1267 454
rect 1184 405 1227 445
rect 1144 396 1184 405
rect 1227 396 1267 405
rect 1018 305 1101 345
rect 1310 345 1350 705
rect 1725 696 1765 705
rect 2188 696 2228 705
rect 978 296 1018 305
rect 1310 296 1350 305
rect 1393 645 1433 654
rect 2380 645 2420 954
rect 1433 605 2420 645
rect 2476 645 2516 954
rect 2572 745 2612 954
rect 2668 845 2708 954
rect 2668 796 2708 805
rect 2764 945 2804 954
rect 2764 905 3337 945
rect 2764 796 2804 905
rect 2882 845 2922 854
rect 3214 845 3254 854
rect 2922 805 3214 845
rect 3297 845 3337 905
rect 4044 905 4499 945
rect 3546 845 3586 854
rect 4044 845 4084 905
rect 3297 805 3546 845
rect 2882 796 2922 805
rect 3214 796 3254 805
rect 3546 796 3586 805
rect 3878 805 4084 845
rect 4127 845 4167 854
rect 2882 745 2922 754
rect 3131 745 3171 754
rect 3795 745 3835 754
rect 2572 705 2882 745
rect 2882 696 2922 705
rect 2965 645 3005 745
rect 3171 705 3795 745
rect 3131 696 3171 705
rect 3463 645 3503 654
rect 2476 605 3463 645
rect 1227 245 1267 254
rect 1393 245 1433 605
rect 1476 545 1516 554
rect 1891 545 1931 554
rect 1516 505 1891 545
rect 1476 496 1516 505
rect 1891 496 1931 505
rect 1974 545 2014 554
rect 2882 545 2922 554
rect 2014 505 2882 545
rect 1974 496 2014 505
rect 2882 496 2922 505
rect 2965 545 3005 554
rect 3131 545 3171 554
rect 3005 505 3131 545
rect 2965 496 3005 505
rect 3131 496 3171 505
rect 3214 545 3254 554
rect 3380 545 3420 554
rect 3254 505 3380 545
rect 3214 496 3254 505
rect 3380 496 3420 505
rect 1476 445 1516 454
rect 2092 445 2132 454
rect 2882 445 2922 454
rect 1516 405 2092 445
rect 1476 396 1516 405
rect 2092 396 2132 405
rect 2764 405 2882 445
rect 1476 345 1516 354
rect 2764 345 2804 405
rect 2882 396 2922 405
rect 2965 445 3005 454
rect 3380 445 3420 454
rect 3005 405 3380 445
rect 2965 396 3005 405
rect 3380 396 3420 405
rect 1516 305 2804 345
rect 2882 345 2922 354
rect 2922 305 3420 345
rect 1476 296 1516 305
rect 2882 296 2922 305
rect 1808 245 1848 254
rect 3131 245 3171 254
rect 769 205 1227 245
rect 1310 205 1393 245
rect 1433 205 1599 245
rect 1848 205 3131 245
rect 729 196 769 205
rect 1227 196 1267 205
rect 1393 196 1433 205
rect 1808 196 1848 205
rect 3131 196 3171 205
rect 3380 245 3420 305
rect 3380 196 3420 205
rect 3463 245 3503 605
rect 3546 345 3586 705
rect 3795 696 3835 705
rect 3878 545 3918 805
rect 3795 505 3918 545
rect 3546 296 3586 305
rect 3629 345 3669 354
rect 3795 345 3835 505
rect 3878 445 3918 454
rect 4044 445 4084 454
rect 3918 405 4001 445
rect 3878 396 3918 405
rect 3669 305 3835 345
rect 3961 345 4001 405
rect 4044 310 4084 405
rect 3629 296 3669 305
rect 3961 296 4001 305
rect 3463 196 3503 205
rect 3629 245 3669 254
rect 4127 245 4167 805
rect 4459 845 4499 905
rect 4210 745 4250 754
rect 4250 705 4333 745
rect 4210 696 4250 705
rect 4210 645 4250 654
rect 4210 445 4250 605
rect 4293 645 4333 705
rect 4293 596 4333 605
rect 4376 445 4416 454
rect 4210 405 4376 445
rect 4376 396 4416 405
rect 3669 205 4127 245
rect 3629 196 3669 205
rect 4127 196 4167 205
rect 4459 245 4499 805
rect 4459 196 4499 205
rect 895 145 935 154
rect 1808 145 1848 154
rect 935 105 1808 145
rect 895 96 935 105
rect 1808 96 1848 105
rect 2380 145 2420 154
rect 2882 145 2922 154
rect 2420 105 2882 145
rect 2380 96 2420 105
rect 2882 96 2922 105
rect 3048 145 3088 154
rect 3961 145 4001 154
rect 3088 105 3961 145
rect 3048 96 3088 105
rect 3961 96 4001 105
<< via2 >>
rect 563 305 603 345
rect 1227 505 1267 545
rect 1227 405 1267 445
rect 2882 705 2922 745
rect 1476 505 1516 545
rect 1974 505 2014 545
rect 2882 505 2922 545
rect 3131 505 3171 545
rect 3380 505 3420 545
rect 2882 405 2922 445
rect 1476 305 1516 345
rect 3380 205 3420 245
rect 3629 305 3669 345
rect 3961 305 4001 345
rect 4044 405 4084 445
rect 4210 705 4250 745
rect 4210 605 4250 645
rect 2882 105 2922 145
<< metal3 >>
rect 2882 745 2922 754
rect 4210 745 4250 754
rect 2922 705 4210 745
rect 1227 545 1267 554
rect 1476 545 1516 554
rect 1267 505 1476 545
rect 1227 496 1267 505
rect 1476 496 1516 505
rect 1974 545 2014 554
rect 1227 445 1267 454
rect 1974 445 2014 505
rect 2882 545 2922 705
rect 4210 696 4250 705
rect 4210 645 4250 654
rect 2882 496 2922 505
rect 3131 605 4210 645
rect 3131 545 3171 605
rect 4210 596 4250 605
rect 3131 496 3171 505
rect 3380 545 3420 554
rect 1267 405 2014 445
rect 2882 445 2922 454
rect 3380 445 3420 505
rect 4044 445 4084 454
rect 2922 405 3337 445
rect 3380 405 4044 445
rect 1227 396 1267 405
rect 2882 396 2922 405
rect 563 345 603 354
rect 1476 345 1516 354
rect 603 305 1476 345
rect 3297 345 3337 405
rect 3629 345 3669 354
rect 3297 305 3629 345
rect 563 296 603 305
rect 1476 296 1516 305
rect 3629 296 3669 305
rect 3380 245 3420 254
rect 3878 245 3918 405
rect 4044 396 4084 405
rect 3420 205 3918 245
rect 3961 345 4001 354
rect 3380 196 3420 205
rect 2882 145 2922 154
rect 3961 145 4001 305
rect 2922 105 4001 145
rect 2882 96 2922 105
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
use sg13_hv_pmos_FH8X3Y  MP_D0_0_F
timestamp 0
transform -1 0 4396 0 1 825
box -232 -174 232 174
use sg13_hv_pmos_FH8X3Y  MP_D0_0_T
timestamp 0
transform 1 0 500 0 1 825
box -232 -174 232 174
use sg13_hv_pmos_FH8X3Y  MP_D1_0
timestamp 0
transform 1 0 832 0 1 825
box -232 -174 232 174
use sg13_hv_pmos_FH8X3Y  MP_D1_1
timestamp 0
transform -1 0 4064 0 1 825
box -232 -174 232 174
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
rlabel metal2 1704 725 1704 725 0 SEN
rlabel metal2 3193 725 3193 725 0 SEN_N
<< properties >>
string FIXED_BBOX 0 0 4896 1008
string LEFclass CORE
string LEFsite oddrail_hv
string LEFsymmetry X Y
string od_generator od::views from cells/sabl_xor2_x1.tcl
string od_psd_cuts none
string od_template hv12
string od_width 24.48
<< end >>
