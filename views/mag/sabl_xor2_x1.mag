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
rect 1392 645 1434 654
rect 1392 605 1393 645
rect 1433 605 1434 645
rect 1392 596 1434 605
rect 1548 568 1600 976
rect 1724 845 1766 854
rect 1724 805 1725 845
rect 1765 805 1766 845
rect 1724 796 1766 805
rect 977 545 1019 554
rect 977 505 978 545
rect 1018 505 1019 545
rect 313 404 521 446
rect 811 445 853 454
rect 811 405 812 445
rect 852 405 853 445
rect 133 346 203 351
rect 313 346 355 404
rect 133 341 355 346
rect 133 309 152 341
rect 184 309 355 341
rect 133 304 355 309
rect 465 346 535 351
rect 645 346 687 354
rect 811 351 853 405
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
rect 797 341 867 351
rect 797 309 816 341
rect 848 309 867 341
rect 797 299 867 309
rect 59 32 111 261
rect 396 245 438 254
rect 396 205 397 245
rect 437 205 438 245
rect 396 196 438 205
rect 728 245 770 254
rect 728 205 729 245
rect 769 205 770 245
rect 728 196 770 205
rect 977 246 1019 505
rect 1724 545 1766 746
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
rect 2091 746 2133 754
rect 2187 746 2229 804
rect 2763 796 2805 804
rect 2091 745 2229 746
rect 2091 705 2092 745
rect 2132 705 2229 745
rect 2091 704 2229 705
rect 2283 745 2325 754
rect 2571 746 2613 754
rect 2283 705 2284 745
rect 2324 705 2325 745
rect 2091 696 2133 704
rect 1724 505 1725 545
rect 1765 505 1766 545
rect 1724 496 1766 505
rect 2283 545 2325 705
rect 2283 505 2284 545
rect 2324 505 2325 545
rect 2283 496 2325 505
rect 2475 745 2613 746
rect 2475 705 2572 745
rect 2612 705 2613 745
rect 2475 704 2613 705
rect 2475 446 2517 704
rect 2571 696 2613 704
rect 2667 745 2709 754
rect 2667 705 2668 745
rect 2708 705 2709 745
rect 2667 545 2709 705
rect 2964 689 3016 976
rect 3130 845 3172 854
rect 3130 805 3131 845
rect 3171 805 3172 845
rect 3130 796 3172 805
rect 2667 505 2668 545
rect 2708 505 2709 545
rect 2667 496 2709 505
rect 3130 545 3172 746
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
rect 3462 645 3504 654
rect 3462 605 3463 645
rect 3503 605 3504 645
rect 3462 596 3504 605
rect 3545 646 3587 654
rect 3697 646 3767 651
rect 4043 646 4085 699
rect 3545 645 4085 646
rect 3545 605 3546 645
rect 3586 641 4085 645
rect 3586 609 3716 641
rect 3748 609 4085 641
rect 3586 605 4085 609
rect 3545 604 4085 605
rect 3545 596 3587 604
rect 3697 599 3767 604
rect 3130 505 3131 545
rect 3171 505 3172 545
rect 3130 496 3172 505
rect 1309 404 3753 446
rect 1129 346 1199 351
rect 1309 346 1351 404
rect 1129 341 1351 346
rect 1129 309 1148 341
rect 1180 309 1351 341
rect 1129 304 1351 309
rect 1461 346 1531 351
rect 1641 346 1683 354
rect 1461 345 1683 346
rect 1461 341 1642 345
rect 1461 309 1480 341
rect 1512 309 1642 341
rect 1461 305 1642 309
rect 1682 305 1683 345
rect 1461 304 1683 305
rect 1129 299 1199 304
rect 1461 299 1531 304
rect 1641 296 1683 304
rect 1793 346 1863 351
rect 1973 346 2015 354
rect 3033 346 3103 351
rect 1793 345 2015 346
rect 1793 341 1974 345
rect 1793 309 1812 341
rect 1844 309 1974 341
rect 1793 305 1974 309
rect 2014 305 2015 345
rect 1793 304 2015 305
rect 1793 299 1863 304
rect 1973 296 2015 304
rect 2283 341 3103 346
rect 2283 309 3052 341
rect 3084 309 3103 341
rect 2283 304 3103 309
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
rect 1724 245 1766 254
rect 1724 205 1725 245
rect 1765 205 1766 245
rect 1724 196 1766 205
rect 2283 245 2325 304
rect 3033 299 3103 304
rect 3213 346 3255 354
rect 3711 351 3753 404
rect 4043 445 4085 454
rect 4043 405 4044 445
rect 4084 405 4085 445
rect 4043 351 4085 405
rect 4375 445 4417 454
rect 4375 405 4376 445
rect 4416 405 4417 445
rect 4375 351 4417 405
rect 4707 351 4749 704
rect 3365 346 3435 351
rect 3213 345 3435 346
rect 3213 305 3214 345
rect 3254 341 3435 345
rect 3254 309 3384 341
rect 3416 309 3435 341
rect 3254 305 3435 309
rect 3213 304 3435 305
rect 3213 296 3255 304
rect 3365 299 3435 304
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
rect 2283 205 2284 245
rect 2324 205 2325 245
rect 2283 196 2325 205
rect 3130 245 3172 254
rect 3130 205 3131 245
rect 3171 205 3172 245
rect 3130 196 3172 205
rect 1890 145 1932 154
rect 1890 105 1891 145
rect 1931 105 1932 145
rect 1890 96 1932 105
rect 2344 145 2386 154
rect 2344 105 2345 145
rect 2385 105 2386 145
rect 2344 96 2386 105
rect 2510 145 2552 154
rect 2510 105 2511 145
rect 2551 105 2552 145
rect 2510 96 2552 105
rect 2964 145 3006 154
rect 2964 105 2965 145
rect 3005 105 3006 145
rect 2964 96 3006 105
rect 3291 32 3343 261
rect 3462 245 3504 254
rect 3462 205 3463 245
rect 3503 205 3504 245
rect 3462 196 3504 205
rect 3628 245 3670 254
rect 3628 205 3629 245
rect 3669 205 3670 245
rect 3628 196 3670 205
rect 3794 245 3836 254
rect 3794 205 3795 245
rect 3835 205 3836 245
rect 3794 196 3836 205
rect 4126 245 4168 254
rect 4126 205 4127 245
rect 4167 205 4168 245
rect 4126 196 4168 205
rect 3960 145 4002 154
rect 4458 146 4500 154
rect 3960 105 3961 145
rect 4001 105 4002 145
rect 3960 96 4002 105
rect 4126 104 4334 146
rect 4458 145 4666 146
rect 4458 105 4459 145
rect 4499 105 4666 145
rect 4458 104 4666 105
rect 4458 96 4500 104
rect 4785 32 4837 261
rect 0 -32 4896 32
<< via1 >>
rect 397 805 437 845
rect 729 805 769 845
rect 1061 805 1101 845
rect 1310 605 1350 645
rect 1393 605 1433 645
rect 1725 805 1765 845
rect 978 505 1018 545
rect 812 405 852 445
rect 646 305 686 345
rect 397 205 437 245
rect 729 205 769 245
rect 2764 805 2804 845
rect 2092 705 2132 745
rect 2284 705 2324 745
rect 1725 505 1765 545
rect 2284 505 2324 545
rect 2572 705 2612 745
rect 2668 705 2708 745
rect 3131 805 3171 845
rect 2668 505 2708 545
rect 3795 805 3835 845
rect 4127 805 4167 845
rect 4459 805 4499 845
rect 3463 605 3503 645
rect 3546 605 3586 645
rect 3131 505 3171 545
rect 1642 305 1682 345
rect 1974 305 2014 345
rect 1227 205 1267 245
rect 1393 205 1433 245
rect 895 105 935 145
rect 1725 205 1765 245
rect 4044 405 4084 445
rect 4376 405 4416 445
rect 3214 305 3254 345
rect 2284 205 2324 245
rect 3131 205 3171 245
rect 1891 105 1931 145
rect 2345 105 2385 145
rect 2511 105 2551 145
rect 2965 105 3005 145
rect 3463 205 3503 245
rect 3629 205 3669 245
rect 3795 205 3835 245
rect 4127 205 4167 245
rect 3961 105 4001 145
rect 4459 105 4499 145
<< metal2 >>
rect 397 845 437 854
rect 397 245 437 805
rect 646 845 686 854
rect 646 345 686 805
rect 646 296 686 305
rect 729 845 769 854
rect 729 345 769 805
rect 1061 845 1101 854
rect 1725 845 1765 854
rect 1101 805 1725 845
rect 1061 796 1101 805
rect 1725 796 1765 805
rect 1808 845 1848 854
rect 2188 845 2228 854
rect 1848 805 2228 845
rect 1808 796 1848 805
rect 2092 745 2132 754
rect 1310 705 2092 745
rect 1310 645 1350 705
rect 2092 696 2132 705
rect 2188 696 2228 805
rect 2284 745 2324 854
rect 2284 696 2324 705
rect 1310 596 1350 605
rect 1393 645 1433 654
rect 2380 645 2420 854
rect 1433 605 2420 645
rect 2476 645 2516 854
rect 2572 745 2612 854
rect 2572 696 2612 705
rect 2668 745 2708 854
rect 2668 696 2708 705
rect 2764 845 2804 854
rect 2764 745 2804 805
rect 3131 845 3171 854
rect 3795 845 3835 854
rect 3171 805 3795 845
rect 3131 796 3171 805
rect 3795 796 3835 805
rect 4127 845 4167 854
rect 2764 705 3586 745
rect 2764 696 2804 705
rect 3463 645 3503 654
rect 2476 605 3463 645
rect 978 545 1018 554
rect 1310 545 1350 554
rect 1018 505 1310 545
rect 978 496 1018 505
rect 1310 496 1350 505
rect 812 445 852 454
rect 1310 445 1350 454
rect 852 405 1310 445
rect 812 396 852 405
rect 1310 396 1350 405
rect 729 305 1267 345
rect 729 245 769 305
rect 437 205 686 245
rect 397 196 437 205
rect 646 145 686 205
rect 729 196 769 205
rect 1227 245 1267 305
rect 1227 196 1267 205
rect 1393 245 1433 605
rect 1725 545 1765 554
rect 1642 345 1682 354
rect 1725 345 1765 505
rect 2284 545 2324 554
rect 2572 545 2612 554
rect 2324 505 2572 545
rect 2284 496 2324 505
rect 2572 496 2612 505
rect 2668 545 2708 554
rect 2764 505 2804 605
rect 3131 545 3171 554
rect 1808 445 1848 454
rect 2668 445 2708 505
rect 3048 445 3088 454
rect 1848 405 3048 445
rect 1808 396 1848 405
rect 3048 396 3088 405
rect 1891 345 1931 354
rect 1682 305 1891 345
rect 1642 296 1682 305
rect 1725 245 1765 305
rect 1891 296 1931 305
rect 1974 345 2014 354
rect 3131 345 3171 505
rect 3214 345 3254 354
rect 2014 305 3214 345
rect 1974 296 2014 305
rect 1433 205 1516 245
rect 1393 196 1433 205
rect 1725 196 1765 205
rect 2244 245 2324 254
rect 3048 245 3088 254
rect 2244 205 2284 245
rect 2324 205 2385 245
rect 2428 205 3048 245
rect 2244 196 2324 205
rect 812 145 852 154
rect 646 105 812 145
rect 812 96 852 105
rect 895 145 935 154
rect 1891 145 1931 154
rect 2345 145 2385 154
rect 2428 145 2468 205
rect 3048 196 3088 205
rect 3131 245 3171 305
rect 3214 296 3254 305
rect 3297 345 3337 354
rect 3131 196 3171 205
rect 935 105 1891 145
rect 1931 105 2345 145
rect 2385 105 2468 145
rect 2511 145 2551 154
rect 2965 145 3005 154
rect 3297 145 3337 305
rect 3463 245 3503 605
rect 3546 645 3586 705
rect 3546 596 3586 605
rect 3629 445 3669 454
rect 4044 445 4084 454
rect 3669 405 4044 445
rect 3629 396 3669 405
rect 4044 396 4084 405
rect 4127 345 4167 805
rect 4459 845 4499 854
rect 4210 545 4250 554
rect 4210 445 4250 505
rect 4376 445 4416 454
rect 4210 405 4376 445
rect 4376 396 4416 405
rect 3463 196 3503 205
rect 3629 305 4167 345
rect 3629 245 3669 305
rect 3629 196 3669 205
rect 3712 245 3752 254
rect 3795 245 3835 254
rect 3752 205 3795 245
rect 3712 196 3752 205
rect 3795 196 3835 205
rect 4127 245 4167 305
rect 4127 196 4167 205
rect 3961 145 4001 154
rect 2551 105 2965 145
rect 3005 105 3961 145
rect 895 96 935 105
rect 1891 96 1931 105
rect 2345 96 2385 105
rect 2511 96 2551 105
rect 2965 96 3005 105
rect 3961 96 4001 105
rect 4044 145 4084 154
rect 4459 145 4499 805
rect 4084 105 4459 145
rect 4044 96 4084 105
rect 4459 96 4499 105
<< via2 >>
rect 646 805 686 845
rect 1808 805 1848 845
rect 1310 505 1350 545
rect 1310 405 1350 445
rect 2572 505 2612 545
rect 1808 405 1848 445
rect 3048 405 3088 445
rect 1891 305 1931 345
rect 2284 205 2324 245
rect 3048 205 3088 245
rect 812 105 852 145
rect 3297 305 3337 345
rect 3629 405 3669 445
rect 4210 505 4250 545
rect 3712 205 3752 245
rect 4044 105 4084 145
<< metal3 >>
rect 646 845 686 854
rect 1808 845 1848 854
rect 686 805 1808 845
rect 646 796 686 805
rect 1808 796 1848 805
rect 1310 545 1350 554
rect 2572 545 2612 554
rect 4210 545 4250 554
rect 1350 505 1931 545
rect 1310 496 1350 505
rect 1310 445 1350 454
rect 1808 445 1848 454
rect 1350 405 1808 445
rect 1891 445 1931 505
rect 2612 505 4210 545
rect 2572 496 2612 505
rect 4210 496 4250 505
rect 3048 445 3088 454
rect 3629 445 3669 454
rect 1891 405 2324 445
rect 1310 396 1350 405
rect 1808 396 1848 405
rect 1891 345 1931 354
rect 2284 345 2324 405
rect 3088 405 3629 445
rect 3048 396 3088 405
rect 3629 396 3669 405
rect 3297 345 3337 354
rect 1931 305 2228 345
rect 2284 305 3297 345
rect 1891 296 1931 305
rect 2188 245 2228 305
rect 3297 296 3337 305
rect 2284 245 2324 254
rect 2188 205 2284 245
rect 2284 196 2324 205
rect 3048 245 3088 254
rect 3712 245 3752 254
rect 3088 205 3712 245
rect 3048 196 3088 205
rect 3712 196 3752 205
rect 812 145 852 154
rect 4044 145 4084 154
rect 852 105 4044 145
rect 812 96 852 105
rect 4044 96 4084 105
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
rlabel metal2 1704 825 1704 825 0 SEN
rlabel metal2 3193 825 3193 825 0 SEN_N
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
