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
rect 1060 845 1102 854
rect 1060 805 1061 845
rect 1101 805 1102 845
rect 1060 796 1102 805
rect 465 746 535 751
rect 797 746 867 751
rect 465 741 1019 746
rect 465 709 484 741
rect 516 709 816 741
rect 848 709 1019 741
rect 465 704 1019 709
rect 465 699 535 704
rect 797 699 867 704
rect 479 446 521 699
rect 977 646 1019 704
rect 1216 689 1268 976
rect 1129 646 1199 651
rect 1309 646 1351 654
rect 977 645 1351 646
rect 977 641 1310 645
rect 977 609 1148 641
rect 1180 609 1310 641
rect 977 605 1310 609
rect 1350 605 1351 645
rect 977 604 1351 605
rect 1129 599 1199 604
rect 1309 596 1351 604
rect 562 546 604 554
rect 1392 546 1434 646
rect 1548 568 1600 976
rect 1724 845 1766 854
rect 1724 805 1725 845
rect 1765 805 1766 845
rect 1724 796 1766 805
rect 562 545 1434 546
rect 562 505 563 545
rect 603 505 1434 545
rect 562 504 1434 505
rect 562 496 604 504
rect 313 404 521 446
rect 562 445 604 454
rect 562 405 563 445
rect 603 405 604 445
rect 133 346 203 351
rect 313 346 355 404
rect 562 351 604 405
rect 811 445 853 454
rect 811 405 812 445
rect 852 405 853 445
rect 811 351 853 405
rect 1143 445 1185 454
rect 1392 446 1434 504
rect 1724 446 1766 746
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
rect 2763 746 2805 754
rect 2187 745 2805 746
rect 2187 705 2188 745
rect 2228 705 2764 745
rect 2804 705 2805 745
rect 2187 704 2805 705
rect 2187 696 2229 704
rect 2763 696 2805 704
rect 2964 689 3016 976
rect 3130 845 3172 854
rect 3130 805 3131 845
rect 3171 805 3172 845
rect 3130 796 3172 805
rect 2187 646 2229 654
rect 2510 646 2552 654
rect 3047 646 3089 654
rect 2187 645 2552 646
rect 2187 605 2188 645
rect 2228 605 2511 645
rect 2551 605 2552 645
rect 2187 604 2552 605
rect 2187 596 2229 604
rect 2510 596 2552 604
rect 2763 645 3089 646
rect 2763 605 3048 645
rect 3088 605 3089 645
rect 2763 604 3089 605
rect 2344 546 2386 554
rect 2763 546 2805 604
rect 3047 596 3089 604
rect 2344 545 2805 546
rect 2344 505 2345 545
rect 2385 505 2805 545
rect 2344 504 2805 505
rect 2344 496 2386 504
rect 3130 446 3172 746
rect 3296 568 3348 976
rect 3628 689 3680 976
rect 3794 845 3836 854
rect 3794 805 3795 845
rect 3835 805 3836 845
rect 3794 796 3836 805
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
rect 4029 746 4099 751
rect 4361 746 4431 751
rect 4029 741 4749 746
rect 4029 709 4048 741
rect 4080 709 4380 741
rect 4412 709 4749 741
rect 4029 704 4749 709
rect 4029 699 4099 704
rect 4361 699 4431 704
rect 3545 646 3587 654
rect 3697 646 3767 651
rect 4043 646 4085 699
rect 3462 546 3504 646
rect 3545 645 4085 646
rect 3545 605 3546 645
rect 3586 641 4085 645
rect 3586 609 3716 641
rect 3748 609 4085 641
rect 3586 605 4085 609
rect 3545 604 4085 605
rect 3545 596 3587 604
rect 3697 599 3767 604
rect 4292 546 4334 554
rect 3462 545 4334 546
rect 3462 505 4293 545
rect 4333 505 4334 545
rect 3462 504 4334 505
rect 3462 446 3504 504
rect 4292 496 4334 504
rect 1143 405 1144 445
rect 1184 405 1185 445
rect 1143 351 1185 405
rect 1309 404 1434 446
rect 1475 404 3006 446
rect 3130 404 3338 446
rect 3462 404 3587 446
rect 133 341 355 346
rect 133 309 152 341
rect 184 309 355 341
rect 133 304 355 309
rect 465 341 604 351
rect 465 309 484 341
rect 516 309 604 341
rect 465 304 604 309
rect 797 341 867 351
rect 797 309 816 341
rect 848 309 867 341
rect 133 299 203 304
rect 465 299 535 304
rect 797 299 867 309
rect 1129 341 1199 351
rect 1129 309 1148 341
rect 1180 309 1199 341
rect 1129 299 1199 309
rect 59 32 111 261
rect 396 245 438 254
rect 396 205 397 245
rect 437 205 438 245
rect 396 196 438 205
rect 728 245 770 254
rect 1143 246 1185 254
rect 728 205 729 245
rect 769 205 770 245
rect 728 196 770 205
rect 1060 245 1185 246
rect 1060 205 1144 245
rect 1184 205 1185 245
rect 1060 204 1185 205
rect 1309 246 1351 404
rect 1475 351 1517 404
rect 1461 341 1531 351
rect 1461 309 1480 341
rect 1512 309 1531 341
rect 1461 299 1531 309
rect 1309 204 1434 246
rect 1143 196 1185 204
rect 230 104 438 146
rect 562 104 770 146
rect 894 145 936 154
rect 894 105 895 145
rect 935 105 936 145
rect 894 96 936 105
rect 1143 146 1185 154
rect 1143 145 1268 146
rect 1143 105 1144 145
rect 1184 105 1268 145
rect 1143 104 1268 105
rect 1143 96 1185 104
rect 1553 32 1605 261
rect 1641 246 1683 404
rect 1793 346 1863 351
rect 2667 346 2709 354
rect 1793 345 2709 346
rect 1793 341 2668 345
rect 1793 309 1812 341
rect 1844 309 2668 341
rect 1793 305 2668 309
rect 2708 305 2709 345
rect 1793 304 2709 305
rect 2964 351 3006 404
rect 2964 341 3103 351
rect 2964 309 3052 341
rect 3084 309 3103 341
rect 2964 304 3103 309
rect 1793 299 1863 304
rect 2667 296 2709 304
rect 3033 299 3103 304
rect 3213 346 3255 354
rect 3296 351 3338 404
rect 3296 346 3435 351
rect 3213 345 3435 346
rect 3213 305 3214 345
rect 3254 341 3435 345
rect 3254 309 3384 341
rect 3416 309 3435 341
rect 3254 305 3435 309
rect 3213 304 3435 305
rect 2283 246 2325 254
rect 3213 246 3255 304
rect 3365 299 3435 304
rect 1641 204 1766 246
rect 2283 245 2552 246
rect 2283 205 2284 245
rect 2324 205 2552 245
rect 2283 204 2552 205
rect 3130 204 3255 246
rect 2283 196 2325 204
rect 1890 145 1932 154
rect 1890 105 1891 145
rect 1931 105 1932 145
rect 1890 96 1932 105
rect 2344 145 2386 154
rect 2344 105 2345 145
rect 2385 105 2386 145
rect 2344 96 2386 105
rect 2510 146 2552 204
rect 3047 146 3089 154
rect 2510 145 3089 146
rect 2510 105 3048 145
rect 3088 105 3089 145
rect 2510 104 3089 105
rect 3047 96 3089 104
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
rect 3697 341 3767 351
rect 3697 309 3716 341
rect 3748 309 3767 341
rect 3697 299 3767 309
rect 4029 341 4099 351
rect 4029 309 4048 341
rect 4080 309 4099 341
rect 4029 299 4099 309
rect 4209 346 4251 354
rect 4707 351 4749 704
rect 4361 346 4431 351
rect 4209 345 4431 346
rect 4209 305 4210 345
rect 4250 341 4431 345
rect 4250 309 4380 341
rect 4412 309 4431 341
rect 4250 305 4431 309
rect 4209 304 4431 305
rect 4209 296 4251 304
rect 4361 299 4431 304
rect 4693 341 4763 351
rect 4693 309 4712 341
rect 4744 309 4763 341
rect 4693 299 4763 309
rect 3462 204 3587 246
rect 3711 246 3753 254
rect 3711 245 3836 246
rect 3711 205 3712 245
rect 3752 205 3836 245
rect 3711 204 3836 205
rect 4126 245 4168 254
rect 4126 205 4127 245
rect 4167 205 4168 245
rect 3711 196 3753 204
rect 4126 196 4168 205
rect 4458 246 4500 254
rect 4458 245 4666 246
rect 4458 205 4459 245
rect 4499 205 4666 245
rect 4458 204 4666 205
rect 4458 196 4500 204
rect 3711 146 3753 154
rect 3628 145 3753 146
rect 3628 105 3712 145
rect 3752 105 3753 145
rect 3628 104 3753 105
rect 3711 96 3753 104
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
rect 1061 805 1101 845
rect 1310 605 1350 645
rect 1725 805 1765 845
rect 563 505 603 545
rect 563 405 603 445
rect 812 405 852 445
rect 1974 805 2014 845
rect 2380 805 2420 845
rect 2476 805 2516 845
rect 2882 805 2922 845
rect 2188 705 2228 745
rect 2764 705 2804 745
rect 3131 805 3171 845
rect 2188 605 2228 645
rect 2511 605 2551 645
rect 3048 605 3088 645
rect 2345 505 2385 545
rect 3795 805 3835 845
rect 4127 805 4167 845
rect 4459 805 4499 845
rect 3546 605 3586 645
rect 4293 505 4333 545
rect 1144 405 1184 445
rect 397 205 437 245
rect 729 205 769 245
rect 1144 205 1184 245
rect 895 105 935 145
rect 1144 105 1184 145
rect 2668 305 2708 345
rect 3214 305 3254 345
rect 2284 205 2324 245
rect 1891 105 1931 145
rect 2345 105 2385 145
rect 3048 105 3088 145
rect 3712 405 3752 445
rect 4044 405 4084 445
rect 4210 305 4250 345
rect 3712 205 3752 245
rect 4127 205 4167 245
rect 4459 205 4499 245
rect 3712 105 3752 145
rect 3961 105 4001 145
<< metal2 >>
rect 2188 945 2228 954
rect 646 905 2228 945
rect 397 845 437 854
rect 397 345 437 805
rect 563 845 603 854
rect 563 545 603 805
rect 563 496 603 505
rect 563 445 603 454
rect 646 445 686 905
rect 603 405 686 445
rect 729 845 769 854
rect 563 396 603 405
rect 646 345 686 354
rect 397 305 646 345
rect 397 245 437 305
rect 646 296 686 305
rect 397 196 437 205
rect 729 245 769 805
rect 1061 845 1101 854
rect 1725 845 1765 854
rect 1101 805 1725 845
rect 1061 796 1101 805
rect 1725 796 1765 805
rect 1808 845 1848 854
rect 1974 845 2014 854
rect 1848 805 1974 845
rect 1808 796 1848 805
rect 1974 796 2014 805
rect 2188 796 2228 905
rect 2188 745 2228 754
rect 1393 705 2188 745
rect 2284 745 2324 954
rect 2380 845 2420 954
rect 2380 796 2420 805
rect 2476 845 2516 954
rect 2476 796 2516 805
rect 2572 745 2612 954
rect 2284 705 2385 745
rect 1310 645 1350 654
rect 1393 645 1433 705
rect 2188 696 2228 705
rect 2188 645 2228 654
rect 1350 605 1433 645
rect 1891 605 2188 645
rect 1310 596 1350 605
rect 1891 545 1931 605
rect 2188 596 2228 605
rect 895 505 1931 545
rect 2345 545 2385 705
rect 812 445 852 454
rect 895 445 935 505
rect 2345 496 2385 505
rect 2428 705 2612 745
rect 2428 545 2468 705
rect 2511 645 2551 654
rect 2668 645 2708 954
rect 2764 745 2804 954
rect 2882 845 2922 854
rect 3048 845 3088 854
rect 2922 805 3048 845
rect 2882 796 2922 805
rect 3048 796 3088 805
rect 3131 845 3171 854
rect 3795 845 3835 854
rect 3171 805 3795 845
rect 3131 796 3171 805
rect 3795 796 3835 805
rect 4127 845 4167 854
rect 2804 705 3586 745
rect 2764 696 2804 705
rect 2882 645 2922 654
rect 2551 605 2882 645
rect 2511 596 2551 605
rect 2882 596 2922 605
rect 3048 645 3088 654
rect 3546 645 3586 705
rect 3088 605 3420 645
rect 3048 596 3088 605
rect 3380 545 3420 605
rect 3546 596 3586 605
rect 3629 645 3669 654
rect 3669 605 4084 645
rect 3629 596 3669 605
rect 2428 505 3337 545
rect 3380 505 3835 545
rect 852 405 935 445
rect 1144 445 1184 454
rect 2428 445 2468 505
rect 3214 445 3254 454
rect 1184 405 2468 445
rect 2511 405 3214 445
rect 3297 445 3337 505
rect 3712 445 3752 454
rect 3297 405 3712 445
rect 812 396 852 405
rect 1144 396 1184 405
rect 1476 345 1516 354
rect 2511 345 2551 405
rect 3214 396 3254 405
rect 3712 396 3752 405
rect 1516 305 2551 345
rect 2668 345 2708 354
rect 3214 345 3254 354
rect 2708 305 3214 345
rect 3795 345 3835 505
rect 4044 445 4084 605
rect 4044 396 4084 405
rect 4044 345 4084 354
rect 3795 305 4044 345
rect 1476 296 1516 305
rect 2668 296 2708 305
rect 3214 296 3254 305
rect 4044 296 4084 305
rect 1144 245 1184 254
rect 2284 245 2324 254
rect 3712 245 3752 254
rect 4127 245 4167 805
rect 4293 845 4333 854
rect 4293 545 4333 805
rect 4293 496 4333 505
rect 4459 845 4499 854
rect 4210 445 4250 454
rect 4459 445 4499 805
rect 4250 405 4499 445
rect 4210 396 4250 405
rect 769 205 1101 245
rect 729 196 769 205
rect 895 145 935 154
rect 978 145 1018 154
rect 935 105 978 145
rect 1061 145 1101 205
rect 1184 205 2284 245
rect 1144 196 1184 205
rect 2284 196 2324 205
rect 2882 205 3712 245
rect 1144 145 1184 154
rect 1061 105 1144 145
rect 895 96 935 105
rect 978 96 1018 105
rect 1144 96 1184 105
rect 1227 145 1267 154
rect 1891 145 1931 154
rect 2345 145 2385 154
rect 2882 145 2922 205
rect 3712 196 3752 205
rect 3795 205 4127 245
rect 4210 345 4250 354
rect 4210 210 4250 305
rect 4459 245 4499 405
rect 1267 105 1891 145
rect 1931 105 2345 145
rect 2385 105 2922 145
rect 3048 145 3088 154
rect 3629 145 3669 154
rect 3088 105 3629 145
rect 1227 96 1267 105
rect 1891 96 1931 105
rect 2345 96 2385 105
rect 3048 96 3088 105
rect 3629 96 3669 105
rect 3712 145 3752 154
rect 3795 145 3835 205
rect 4127 196 4167 205
rect 4459 196 4499 205
rect 3752 105 3835 145
rect 3878 145 3918 154
rect 3961 145 4001 154
rect 3918 105 3961 145
rect 3712 96 3752 105
rect 3878 96 3918 105
rect 3961 96 4001 105
<< via2 >>
rect 563 805 603 845
rect 646 305 686 345
rect 1808 805 1848 845
rect 3048 805 3088 845
rect 2882 605 2922 645
rect 3629 605 3669 645
rect 3214 405 3254 445
rect 1476 305 1516 345
rect 4044 305 4084 345
rect 4293 805 4333 845
rect 4210 405 4250 445
rect 978 105 1018 145
rect 4210 305 4250 345
rect 1227 105 1267 145
rect 3629 105 3669 145
rect 3878 105 3918 145
<< metal3 >>
rect 563 845 603 854
rect 1808 845 1848 854
rect 603 805 1808 845
rect 563 796 603 805
rect 1808 796 1848 805
rect 3048 845 3088 854
rect 4293 845 4333 854
rect 3088 805 4293 845
rect 3048 796 3088 805
rect 4293 796 4333 805
rect 2882 645 2922 654
rect 3629 645 3669 654
rect 2922 605 3629 645
rect 2882 596 2922 605
rect 3629 596 3669 605
rect 3214 445 3254 454
rect 4210 445 4250 454
rect 3254 405 4210 445
rect 3214 396 3254 405
rect 4210 396 4250 405
rect 646 345 686 354
rect 1476 345 1516 354
rect 686 305 1476 345
rect 646 296 686 305
rect 1476 296 1516 305
rect 4044 345 4084 354
rect 4210 345 4250 354
rect 4084 305 4210 345
rect 4044 296 4084 305
rect 4210 296 4250 305
rect 978 145 1018 154
rect 1227 145 1267 154
rect 1018 105 1227 145
rect 978 96 1018 105
rect 1227 96 1267 105
rect 3629 145 3669 154
rect 3878 145 3918 154
rect 3669 105 3878 145
rect 3629 96 3669 105
rect 3878 96 3918 105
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
