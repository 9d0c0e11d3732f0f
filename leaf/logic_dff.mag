magic
tech sky130A
magscale 1 2
timestamp 1798023969
<< checkpaint >>
rect -1296 -740 9066 2736
rect -1296 -1260 9030 -740
<< nwell >>
rect -36 520 7806 1476
<< pmoslvt >>
rect 85 1000 285 1300
rect 455 1000 655 1300
rect 825 1000 1025 1300
rect 1195 1000 1395 1300
rect 1565 1000 1765 1300
rect 1935 1000 2135 1300
rect 2305 1100 2505 1300
rect 2675 1100 2875 1300
rect 3045 1100 3245 1300
rect 3415 1000 3615 1300
rect 3785 1000 3985 1300
rect 4155 1000 4355 1300
rect 4525 1000 4725 1300
rect 4895 1000 5095 1300
rect 5265 1100 5465 1300
rect 5635 1100 5835 1300
rect 6005 1100 6205 1300
rect 6375 1100 6575 1300
rect 6745 1000 6945 1300
rect 7115 1000 7315 1300
rect 7485 1100 7685 1300
<< nmoslvt >>
rect 150 140 220 340
rect 520 140 590 340
rect 890 140 960 340
rect 2310 140 2380 340
rect 2740 140 2810 340
rect 3110 140 3180 340
rect 3480 140 3550 340
rect 4220 140 4290 340
rect 4590 140 4660 340
rect 5270 140 5340 340
rect 5640 140 5710 340
rect 6070 140 6140 340
rect 6440 140 6510 340
rect 6810 140 6880 340
rect 7180 140 7250 340
rect 7610 140 7680 340
<< ndiff >>
rect 92 328 150 340
rect 92 152 104 328
rect 138 152 150 328
rect 92 140 150 152
rect 220 328 278 340
rect 220 152 232 328
rect 266 152 278 328
rect 220 140 278 152
rect 462 328 520 340
rect 462 152 474 328
rect 508 152 520 328
rect 462 140 520 152
rect 590 328 648 340
rect 590 152 602 328
rect 636 152 648 328
rect 590 140 648 152
rect 832 328 890 340
rect 832 152 844 328
rect 878 152 890 328
rect 832 140 890 152
rect 960 328 1018 340
rect 960 152 972 328
rect 1006 152 1018 328
rect 960 140 1018 152
rect 2252 328 2310 340
rect 2252 152 2264 328
rect 2298 152 2310 328
rect 2252 140 2310 152
rect 2380 328 2438 340
rect 2380 152 2392 328
rect 2426 152 2438 328
rect 2380 140 2438 152
rect 2682 328 2740 340
rect 2682 152 2694 328
rect 2728 152 2740 328
rect 2682 140 2740 152
rect 2810 328 2868 340
rect 2810 152 2822 328
rect 2856 152 2868 328
rect 2810 140 2868 152
rect 3052 328 3110 340
rect 3052 152 3064 328
rect 3098 152 3110 328
rect 3052 140 3110 152
rect 3180 328 3238 340
rect 3180 152 3192 328
rect 3226 152 3238 328
rect 3180 140 3238 152
rect 3422 328 3480 340
rect 3422 152 3434 328
rect 3468 152 3480 328
rect 3422 140 3480 152
rect 3550 328 3608 340
rect 3550 152 3562 328
rect 3596 152 3608 328
rect 3550 140 3608 152
rect 4162 328 4220 340
rect 4162 152 4174 328
rect 4208 152 4220 328
rect 4162 140 4220 152
rect 4290 328 4348 340
rect 4290 152 4302 328
rect 4336 152 4348 328
rect 4290 140 4348 152
rect 4532 328 4590 340
rect 4532 152 4544 328
rect 4578 152 4590 328
rect 4532 140 4590 152
rect 4660 328 4718 340
rect 4660 152 4672 328
rect 4706 152 4718 328
rect 4660 140 4718 152
rect 5212 328 5270 340
rect 5212 152 5224 328
rect 5258 152 5270 328
rect 5212 140 5270 152
rect 5340 328 5398 340
rect 5340 152 5352 328
rect 5386 152 5398 328
rect 5340 140 5398 152
rect 5582 328 5640 340
rect 5582 152 5594 328
rect 5628 152 5640 328
rect 5582 140 5640 152
rect 5710 328 5768 340
rect 5710 152 5722 328
rect 5756 152 5768 328
rect 5710 140 5768 152
rect 6012 328 6070 340
rect 6012 152 6024 328
rect 6058 152 6070 328
rect 6012 140 6070 152
rect 6140 328 6198 340
rect 6140 152 6152 328
rect 6186 152 6198 328
rect 6140 140 6198 152
rect 6382 328 6440 340
rect 6382 152 6394 328
rect 6428 152 6440 328
rect 6382 140 6440 152
rect 6510 328 6568 340
rect 6510 152 6522 328
rect 6556 152 6568 328
rect 6510 140 6568 152
rect 6752 328 6810 340
rect 6752 152 6764 328
rect 6798 152 6810 328
rect 6752 140 6810 152
rect 6880 328 6938 340
rect 6880 152 6892 328
rect 6926 152 6938 328
rect 6880 140 6938 152
rect 7122 328 7180 340
rect 7122 152 7134 328
rect 7168 152 7180 328
rect 7122 140 7180 152
rect 7250 328 7308 340
rect 7250 152 7262 328
rect 7296 152 7308 328
rect 7250 140 7308 152
rect 7552 328 7610 340
rect 7552 152 7564 328
rect 7598 152 7610 328
rect 7552 140 7610 152
rect 7680 328 7738 340
rect 7680 152 7692 328
rect 7726 152 7738 328
rect 7680 140 7738 152
<< pdiff >>
rect 27 1288 85 1300
rect 27 1012 39 1288
rect 73 1012 85 1288
rect 27 1000 85 1012
rect 285 1288 343 1300
rect 285 1012 297 1288
rect 331 1012 343 1288
rect 285 1000 343 1012
rect 397 1288 455 1300
rect 397 1012 409 1288
rect 443 1012 455 1288
rect 397 1000 455 1012
rect 655 1288 713 1300
rect 655 1012 667 1288
rect 701 1012 713 1288
rect 655 1000 713 1012
rect 767 1288 825 1300
rect 767 1012 779 1288
rect 813 1012 825 1288
rect 767 1000 825 1012
rect 1025 1288 1083 1300
rect 1025 1012 1037 1288
rect 1071 1012 1083 1288
rect 1025 1000 1083 1012
rect 1137 1288 1195 1300
rect 1137 1012 1149 1288
rect 1183 1012 1195 1288
rect 1137 1000 1195 1012
rect 1395 1288 1453 1300
rect 1395 1012 1407 1288
rect 1441 1012 1453 1288
rect 1395 1000 1453 1012
rect 1507 1288 1565 1300
rect 1507 1012 1519 1288
rect 1553 1012 1565 1288
rect 1507 1000 1565 1012
rect 1765 1288 1823 1300
rect 1765 1012 1777 1288
rect 1811 1012 1823 1288
rect 1765 1000 1823 1012
rect 1877 1288 1935 1300
rect 1877 1012 1889 1288
rect 1923 1012 1935 1288
rect 1877 1000 1935 1012
rect 2135 1288 2193 1300
rect 2135 1012 2147 1288
rect 2181 1012 2193 1288
rect 2247 1288 2305 1300
rect 2247 1112 2259 1288
rect 2293 1112 2305 1288
rect 2247 1100 2305 1112
rect 2505 1288 2563 1300
rect 2505 1112 2517 1288
rect 2551 1112 2563 1288
rect 2505 1100 2563 1112
rect 2617 1288 2675 1300
rect 2617 1112 2629 1288
rect 2663 1112 2675 1288
rect 2617 1100 2675 1112
rect 2875 1288 2933 1300
rect 2875 1112 2887 1288
rect 2921 1112 2933 1288
rect 2875 1100 2933 1112
rect 2987 1288 3045 1300
rect 2987 1112 2999 1288
rect 3033 1112 3045 1288
rect 2987 1100 3045 1112
rect 3245 1288 3303 1300
rect 3245 1112 3257 1288
rect 3291 1112 3303 1288
rect 3245 1100 3303 1112
rect 3357 1288 3415 1300
rect 2135 1000 2193 1012
rect 3357 1012 3369 1288
rect 3403 1012 3415 1288
rect 3357 1000 3415 1012
rect 3615 1288 3673 1300
rect 3615 1012 3627 1288
rect 3661 1012 3673 1288
rect 3615 1000 3673 1012
rect 3727 1288 3785 1300
rect 3727 1012 3739 1288
rect 3773 1012 3785 1288
rect 3727 1000 3785 1012
rect 3985 1288 4043 1300
rect 3985 1012 3997 1288
rect 4031 1012 4043 1288
rect 3985 1000 4043 1012
rect 4097 1288 4155 1300
rect 4097 1012 4109 1288
rect 4143 1012 4155 1288
rect 4097 1000 4155 1012
rect 4355 1288 4413 1300
rect 4355 1012 4367 1288
rect 4401 1012 4413 1288
rect 4355 1000 4413 1012
rect 4467 1288 4525 1300
rect 4467 1012 4479 1288
rect 4513 1012 4525 1288
rect 4467 1000 4525 1012
rect 4725 1288 4783 1300
rect 4725 1012 4737 1288
rect 4771 1012 4783 1288
rect 4725 1000 4783 1012
rect 4837 1288 4895 1300
rect 4837 1012 4849 1288
rect 4883 1012 4895 1288
rect 4837 1000 4895 1012
rect 5095 1288 5153 1300
rect 5095 1012 5107 1288
rect 5141 1012 5153 1288
rect 5207 1288 5265 1300
rect 5207 1112 5219 1288
rect 5253 1112 5265 1288
rect 5207 1100 5265 1112
rect 5465 1288 5523 1300
rect 5465 1112 5477 1288
rect 5511 1112 5523 1288
rect 5465 1100 5523 1112
rect 5577 1288 5635 1300
rect 5577 1112 5589 1288
rect 5623 1112 5635 1288
rect 5577 1100 5635 1112
rect 5835 1288 5893 1300
rect 5835 1112 5847 1288
rect 5881 1112 5893 1288
rect 5835 1100 5893 1112
rect 5947 1288 6005 1300
rect 5947 1112 5959 1288
rect 5993 1112 6005 1288
rect 5947 1100 6005 1112
rect 6205 1288 6263 1300
rect 6205 1112 6217 1288
rect 6251 1112 6263 1288
rect 6205 1100 6263 1112
rect 6317 1288 6375 1300
rect 6317 1112 6329 1288
rect 6363 1112 6375 1288
rect 6317 1100 6375 1112
rect 6575 1288 6633 1300
rect 6575 1112 6587 1288
rect 6621 1112 6633 1288
rect 6575 1100 6633 1112
rect 6687 1288 6745 1300
rect 5095 1000 5153 1012
rect 6687 1012 6699 1288
rect 6733 1012 6745 1288
rect 6687 1000 6745 1012
rect 6945 1288 7003 1300
rect 6945 1012 6957 1288
rect 6991 1012 7003 1288
rect 6945 1000 7003 1012
rect 7057 1288 7115 1300
rect 7057 1012 7069 1288
rect 7103 1012 7115 1288
rect 7057 1000 7115 1012
rect 7315 1288 7373 1300
rect 7315 1012 7327 1288
rect 7361 1012 7373 1288
rect 7427 1288 7485 1300
rect 7427 1112 7439 1288
rect 7473 1112 7485 1288
rect 7427 1100 7485 1112
rect 7685 1288 7743 1300
rect 7685 1112 7697 1288
rect 7731 1112 7743 1288
rect 7685 1100 7743 1112
rect 7315 1000 7373 1012
<< ndiffc >>
rect 104 152 138 328
rect 232 152 266 328
rect 474 152 508 328
rect 602 152 636 328
rect 844 152 878 328
rect 972 152 1006 328
rect 2264 152 2298 328
rect 2392 152 2426 328
rect 2694 152 2728 328
rect 2822 152 2856 328
rect 3064 152 3098 328
rect 3192 152 3226 328
rect 3434 152 3468 328
rect 3562 152 3596 328
rect 4174 152 4208 328
rect 4302 152 4336 328
rect 4544 152 4578 328
rect 4672 152 4706 328
rect 5224 152 5258 328
rect 5352 152 5386 328
rect 5594 152 5628 328
rect 5722 152 5756 328
rect 6024 152 6058 328
rect 6152 152 6186 328
rect 6394 152 6428 328
rect 6522 152 6556 328
rect 6764 152 6798 328
rect 6892 152 6926 328
rect 7134 152 7168 328
rect 7262 152 7296 328
rect 7564 152 7598 328
rect 7692 152 7726 328
<< pdiffc >>
rect 39 1012 73 1288
rect 297 1012 331 1288
rect 409 1012 443 1288
rect 667 1012 701 1288
rect 779 1012 813 1288
rect 1037 1012 1071 1288
rect 1149 1012 1183 1288
rect 1407 1012 1441 1288
rect 1519 1012 1553 1288
rect 1777 1012 1811 1288
rect 1889 1012 1923 1288
rect 2147 1012 2181 1288
rect 2259 1112 2293 1288
rect 2517 1112 2551 1288
rect 2629 1112 2663 1288
rect 2887 1112 2921 1288
rect 2999 1112 3033 1288
rect 3257 1112 3291 1288
rect 3369 1012 3403 1288
rect 3627 1012 3661 1288
rect 3739 1012 3773 1288
rect 3997 1012 4031 1288
rect 4109 1012 4143 1288
rect 4367 1012 4401 1288
rect 4479 1012 4513 1288
rect 4737 1012 4771 1288
rect 4849 1012 4883 1288
rect 5107 1012 5141 1288
rect 5219 1112 5253 1288
rect 5477 1112 5511 1288
rect 5589 1112 5623 1288
rect 5847 1112 5881 1288
rect 5959 1112 5993 1288
rect 6217 1112 6251 1288
rect 6329 1112 6363 1288
rect 6587 1112 6621 1288
rect 6699 1012 6733 1288
rect 6957 1012 6991 1288
rect 7069 1012 7103 1288
rect 7327 1012 7361 1288
rect 7439 1112 7473 1288
rect 7697 1112 7731 1288
<< psubdiff >>
rect 0 58 7770 82
rect 0 24 24 58
rect 7746 24 7770 58
rect 0 0 7770 24
<< nsubdiff >>
rect 0 1416 7770 1440
rect 0 1382 24 1416
rect 7746 1382 7770 1416
rect 0 1358 7770 1382
<< psubdiffcont >>
rect 24 24 7746 58
<< nsubdiffcont >>
rect 24 1382 7746 1416
<< poly >>
rect 85 1300 285 1326
rect 455 1300 655 1326
rect 825 1300 1025 1326
rect 1195 1300 1395 1326
rect 1565 1300 1765 1326
rect 1935 1300 2135 1326
rect 2305 1300 2505 1326
rect 2675 1300 2875 1326
rect 3045 1300 3245 1326
rect 3415 1300 3615 1326
rect 3785 1300 3985 1326
rect 4155 1300 4355 1326
rect 4525 1300 4725 1326
rect 4895 1300 5095 1326
rect 5265 1300 5465 1326
rect 5635 1300 5835 1326
rect 6005 1300 6205 1326
rect 6375 1300 6575 1326
rect 6745 1300 6945 1326
rect 7115 1300 7315 1326
rect 7485 1300 7685 1326
rect 2305 1074 2505 1100
rect 2675 1074 2875 1100
rect 3045 1074 3245 1100
rect 85 974 285 1000
rect 455 974 655 1000
rect 825 974 1025 1000
rect 1195 974 1395 1000
rect 1565 974 1765 1000
rect 1935 974 2135 1000
rect 150 417 220 974
rect 150 383 168 417
rect 202 383 220 417
rect 150 340 220 383
rect 520 417 590 974
rect 520 383 538 417
rect 572 383 590 417
rect 520 340 590 383
rect 890 485 960 974
rect 890 451 908 485
rect 942 451 960 485
rect 890 340 960 451
rect 1260 485 1330 974
rect 1260 451 1278 485
rect 1312 451 1330 485
rect 1260 435 1330 451
rect 1630 485 1700 974
rect 1630 451 1648 485
rect 1682 451 1700 485
rect 1630 435 1700 451
rect 2000 485 2070 974
rect 2000 451 2018 485
rect 2052 451 2070 485
rect 2000 435 2070 451
rect 2310 485 2380 501
rect 2310 451 2328 485
rect 2362 451 2380 485
rect 2310 340 2380 451
rect 2422 417 2505 1074
rect 2422 383 2447 417
rect 2481 383 2505 417
rect 2422 367 2505 383
rect 2740 689 2810 1074
rect 2740 655 2758 689
rect 2792 655 2810 689
rect 2740 340 2810 655
rect 3110 757 3180 1074
rect 5265 1074 5465 1100
rect 5635 1074 5835 1100
rect 6005 1074 6205 1100
rect 6375 1074 6575 1100
rect 3415 974 3615 1000
rect 3785 974 3985 1000
rect 4155 974 4355 1000
rect 4525 974 4725 1000
rect 4895 974 5095 1000
rect 3110 723 3128 757
rect 3162 723 3180 757
rect 3110 340 3180 723
rect 3480 757 3550 974
rect 3480 723 3498 757
rect 3532 723 3550 757
rect 3480 340 3550 723
rect 3850 621 3920 974
rect 3850 587 3868 621
rect 3902 587 3920 621
rect 3850 571 3920 587
rect 4220 621 4290 974
rect 4220 587 4238 621
rect 4272 587 4290 621
rect 4220 340 4290 587
rect 4590 553 4660 974
rect 4590 519 4608 553
rect 4642 519 4660 553
rect 4590 340 4660 519
rect 4960 553 5030 974
rect 4960 519 4978 553
rect 5012 519 5030 553
rect 4960 503 5030 519
rect 5382 485 5465 1074
rect 5382 451 5407 485
rect 5441 451 5465 485
rect 5382 435 5465 451
rect 5752 485 5835 1074
rect 5752 451 5777 485
rect 5811 451 5835 485
rect 5752 435 5835 451
rect 6070 621 6140 1074
rect 6070 587 6088 621
rect 6122 587 6140 621
rect 5270 417 5340 433
rect 5270 383 5288 417
rect 5322 383 5340 417
rect 5270 340 5340 383
rect 5640 417 5710 433
rect 5640 383 5658 417
rect 5692 383 5710 417
rect 5640 340 5710 383
rect 6070 340 6140 587
rect 6440 553 6510 1074
rect 7485 1074 7685 1100
rect 6745 974 6945 1000
rect 7115 974 7315 1000
rect 6440 519 6458 553
rect 6492 519 6510 553
rect 6440 340 6510 519
rect 6810 689 6880 974
rect 6810 655 6828 689
rect 6862 655 6880 689
rect 6810 340 6880 655
rect 7180 757 7250 974
rect 7180 723 7198 757
rect 7232 723 7250 757
rect 7180 340 7250 723
rect 7485 417 7568 1074
rect 7485 383 7510 417
rect 7544 383 7568 417
rect 7485 367 7568 383
rect 7610 485 7680 501
rect 7610 451 7628 485
rect 7662 451 7680 485
rect 7610 340 7680 451
rect 150 114 220 140
rect 520 114 590 140
rect 890 114 960 140
rect 2310 114 2380 140
rect 2740 114 2810 140
rect 3110 114 3180 140
rect 3480 114 3550 140
rect 4220 114 4290 140
rect 4590 114 4660 140
rect 5270 114 5340 140
rect 5640 114 5710 140
rect 6070 114 6140 140
rect 6440 114 6510 140
rect 6810 114 6880 140
rect 7180 114 7250 140
rect 7610 114 7680 140
<< polycont >>
rect 168 383 202 417
rect 538 383 572 417
rect 908 451 942 485
rect 1278 451 1312 485
rect 1648 451 1682 485
rect 2018 451 2052 485
rect 2328 451 2362 485
rect 2447 383 2481 417
rect 2758 655 2792 689
rect 3128 723 3162 757
rect 3498 723 3532 757
rect 3868 587 3902 621
rect 4238 587 4272 621
rect 4608 519 4642 553
rect 4978 519 5012 553
rect 5407 451 5441 485
rect 5777 451 5811 485
rect 6088 587 6122 621
rect 5288 383 5322 417
rect 5658 383 5692 417
rect 6458 519 6492 553
rect 6828 655 6862 689
rect 7198 723 7232 757
rect 7510 383 7544 417
rect 7628 451 7662 485
<< locali >>
rect 0 1416 7770 1440
rect 0 1382 24 1416
rect 7746 1382 7770 1416
rect 0 1358 7770 1382
rect 39 1288 73 1304
rect 39 996 73 1012
rect 297 1288 331 1304
rect 297 996 331 1012
rect 409 1288 443 1304
rect 409 996 443 1012
rect 667 1288 701 1304
rect 667 996 701 1012
rect 779 1288 813 1304
rect 779 996 813 1012
rect 1037 1288 1071 1304
rect 1037 996 1071 1012
rect 1149 1288 1183 1304
rect 1149 996 1183 1012
rect 1407 1288 1441 1304
rect 1407 996 1441 1012
rect 1519 1288 1553 1304
rect 1519 996 1553 1012
rect 1777 1288 1811 1304
rect 1777 996 1811 1012
rect 1889 1288 1923 1304
rect 1889 996 1923 1012
rect 2147 1288 2181 1304
rect 2259 1288 2293 1304
rect 2259 1096 2293 1112
rect 2517 1288 2551 1304
rect 2517 1096 2551 1112
rect 2629 1288 2663 1304
rect 2629 1096 2663 1112
rect 2887 1288 2921 1304
rect 2887 1096 2921 1112
rect 2999 1288 3033 1304
rect 2999 1096 3033 1112
rect 3257 1288 3291 1304
rect 3257 1096 3291 1112
rect 3369 1288 3403 1304
rect 2147 996 2181 1012
rect 3369 996 3403 1012
rect 3627 1288 3661 1304
rect 3627 996 3661 1012
rect 3739 1288 3773 1304
rect 3739 996 3773 1012
rect 3997 1288 4031 1304
rect 3997 996 4031 1012
rect 4109 1288 4143 1304
rect 4109 996 4143 1012
rect 4367 1288 4401 1304
rect 4367 996 4401 1012
rect 4479 1288 4513 1304
rect 4479 996 4513 1012
rect 4737 1288 4771 1304
rect 4737 996 4771 1012
rect 4849 1288 4883 1304
rect 4849 996 4883 1012
rect 5107 1288 5141 1304
rect 5219 1288 5253 1304
rect 5219 1096 5253 1112
rect 5477 1288 5511 1304
rect 5477 1096 5511 1112
rect 5589 1288 5623 1304
rect 5589 1096 5623 1112
rect 5847 1288 5881 1304
rect 5847 1096 5881 1112
rect 5959 1288 5993 1304
rect 5959 1096 5993 1112
rect 6217 1288 6251 1304
rect 6217 1096 6251 1112
rect 6329 1288 6363 1304
rect 6329 1096 6363 1112
rect 6587 1288 6621 1304
rect 6587 1096 6621 1112
rect 6699 1288 6733 1304
rect 5107 996 5141 1012
rect 6699 996 6733 1012
rect 6957 1288 6991 1304
rect 6957 996 6991 1012
rect 7069 1288 7103 1304
rect 7069 996 7103 1012
rect 7327 1288 7361 1304
rect 7439 1288 7473 1304
rect 7439 1096 7473 1112
rect 7697 1288 7731 1304
rect 7697 1096 7731 1112
rect 7327 996 7361 1012
rect 5699 791 5722 825
rect 5756 791 5858 825
rect 5892 791 6318 825
rect 6352 791 6522 825
rect 6556 791 6579 825
rect 3105 723 3128 757
rect 3162 723 3498 757
rect 3532 723 3788 757
rect 3822 723 4098 757
rect 4132 723 4672 757
rect 4706 723 4838 757
rect 4872 723 4906 757
rect 5566 723 5594 757
rect 5628 723 7198 757
rect 7232 723 7428 757
rect 7462 723 7564 757
rect 7598 723 7621 757
rect 2735 655 2758 689
rect 2792 655 6828 689
rect 6862 655 6885 689
rect 2369 587 2392 621
rect 2426 587 2528 621
rect 2562 587 2988 621
rect 3022 587 3192 621
rect 3226 587 3249 621
rect 3539 587 3562 621
rect 3596 587 3638 621
rect 3672 587 3684 621
rect 3845 587 3868 621
rect 3902 587 3948 621
rect 3982 587 4238 621
rect 4272 587 6088 621
rect 6122 587 6145 621
rect 2236 519 2264 553
rect 2298 519 4608 553
rect 4642 519 4978 553
rect 5012 519 5224 553
rect 5258 519 5281 553
rect 5329 519 5352 553
rect 5386 519 5488 553
rect 5522 519 6458 553
rect 6492 519 7058 553
rect 7092 519 7262 553
rect 7296 519 7319 553
rect 386 451 398 485
rect 432 451 474 485
rect 508 451 908 485
rect 942 451 1278 485
rect 1312 451 1648 485
rect 1682 451 2018 485
rect 2052 451 2328 485
rect 2362 451 5407 485
rect 5441 451 5777 485
rect 5811 451 7628 485
rect 7662 451 7685 485
rect 65 383 88 417
rect 122 383 168 417
rect 202 383 538 417
rect 572 383 595 417
rect 949 383 972 417
rect 1006 383 1138 417
rect 1172 383 1878 417
rect 1912 383 2447 417
rect 2481 383 5288 417
rect 5322 383 5658 417
rect 5692 383 7510 417
rect 7544 383 7567 417
rect 7640 383 7692 417
rect 7726 383 7754 417
rect 104 328 138 344
rect 104 136 138 152
rect 232 328 266 344
rect 232 136 266 152
rect 474 328 508 344
rect 474 136 508 152
rect 602 328 636 344
rect 602 136 636 152
rect 844 328 878 344
rect 844 136 878 152
rect 972 328 1006 344
rect 972 136 1006 152
rect 2264 328 2298 344
rect 2264 136 2298 152
rect 2392 328 2426 344
rect 2392 136 2426 152
rect 2694 328 2728 344
rect 2694 136 2728 152
rect 2822 328 2856 344
rect 2822 136 2856 152
rect 3064 328 3098 344
rect 3064 136 3098 152
rect 3192 328 3226 344
rect 3192 136 3226 152
rect 3434 328 3468 344
rect 3434 136 3468 152
rect 3562 328 3596 344
rect 3562 136 3596 152
rect 4174 328 4208 344
rect 4174 136 4208 152
rect 4302 328 4336 344
rect 4302 136 4336 152
rect 4544 328 4578 344
rect 4544 136 4578 152
rect 4672 328 4706 344
rect 4672 136 4706 152
rect 5224 328 5258 344
rect 5224 136 5258 152
rect 5352 328 5386 344
rect 5352 136 5386 152
rect 5594 328 5628 344
rect 5594 136 5628 152
rect 5722 328 5756 344
rect 5722 136 5756 152
rect 6024 328 6058 344
rect 6024 136 6058 152
rect 6152 328 6186 344
rect 6152 136 6186 152
rect 6394 328 6428 344
rect 6394 136 6428 152
rect 6522 328 6556 344
rect 6522 136 6556 152
rect 6764 328 6798 344
rect 6764 136 6798 152
rect 6892 328 6926 344
rect 6892 136 6926 152
rect 7134 328 7168 344
rect 7134 136 7168 152
rect 7262 328 7296 344
rect 7262 136 7296 152
rect 7564 328 7598 344
rect 7564 136 7598 152
rect 7692 328 7726 344
rect 7692 136 7726 152
rect 0 58 7770 82
rect 0 24 24 58
rect 7746 24 7770 58
rect 0 0 7770 24
<< viali >>
rect 24 1382 7746 1416
rect 39 1012 73 1288
rect 297 1012 331 1288
rect 409 1012 443 1288
rect 667 1012 701 1288
rect 779 1012 813 1288
rect 1037 1012 1071 1288
rect 1149 1012 1183 1288
rect 1407 1012 1441 1288
rect 1519 1012 1553 1288
rect 1777 1012 1811 1288
rect 1889 1012 1923 1288
rect 2147 1012 2181 1288
rect 2259 1112 2293 1288
rect 2517 1112 2551 1288
rect 2629 1112 2663 1288
rect 2887 1112 2921 1288
rect 2999 1112 3033 1288
rect 3257 1112 3291 1288
rect 3369 1012 3403 1288
rect 3627 1012 3661 1288
rect 3739 1012 3773 1288
rect 3997 1012 4031 1288
rect 4109 1012 4143 1288
rect 4367 1012 4401 1288
rect 4479 1012 4513 1288
rect 4737 1012 4771 1288
rect 4849 1012 4883 1288
rect 5107 1012 5141 1288
rect 5219 1112 5253 1288
rect 5477 1112 5511 1288
rect 5589 1112 5623 1288
rect 5847 1112 5881 1288
rect 5959 1112 5993 1288
rect 6217 1112 6251 1288
rect 6329 1112 6363 1288
rect 6587 1112 6621 1288
rect 6699 1012 6733 1288
rect 6957 1012 6991 1288
rect 7069 1012 7103 1288
rect 7327 1012 7361 1288
rect 7439 1112 7473 1288
rect 7697 1112 7731 1288
rect 5722 791 5756 825
rect 5858 791 5892 825
rect 6318 791 6352 825
rect 6522 791 6556 825
rect 3788 723 3822 757
rect 4098 723 4132 757
rect 4672 723 4706 757
rect 4838 723 4872 757
rect 5594 723 5628 757
rect 7428 723 7462 757
rect 7564 723 7598 757
rect 2758 655 2792 689
rect 2392 587 2426 621
rect 2528 587 2562 621
rect 2988 587 3022 621
rect 3192 587 3226 621
rect 3562 587 3596 621
rect 3638 587 3672 621
rect 3948 587 3982 621
rect 2264 519 2298 553
rect 5224 519 5258 553
rect 5352 519 5386 553
rect 5488 519 5522 553
rect 7058 519 7092 553
rect 7262 519 7296 553
rect 398 451 432 485
rect 474 451 508 485
rect 88 383 122 417
rect 972 383 1006 417
rect 1138 383 1172 417
rect 1878 383 1912 417
rect 7692 383 7726 417
rect 104 152 138 328
rect 232 152 266 328
rect 474 152 508 328
rect 602 152 636 328
rect 844 152 878 328
rect 972 152 1006 328
rect 2264 152 2298 328
rect 2392 152 2426 328
rect 2694 152 2728 328
rect 2822 152 2856 328
rect 3064 152 3098 328
rect 3192 152 3226 328
rect 3434 152 3468 328
rect 3562 152 3596 328
rect 4174 152 4208 328
rect 4302 152 4336 328
rect 4544 152 4578 328
rect 4672 152 4706 328
rect 5224 152 5258 328
rect 5352 152 5386 328
rect 5594 152 5628 328
rect 5722 152 5756 328
rect 6024 152 6058 328
rect 6152 152 6186 328
rect 6394 152 6428 328
rect 6522 152 6556 328
rect 6764 152 6798 328
rect 6892 152 6926 328
rect 7134 152 7168 328
rect 7262 152 7296 328
rect 7564 152 7598 328
rect 7692 152 7726 328
rect 24 24 7746 58
<< metal1 >>
rect 0 1416 7770 1440
rect 0 1382 24 1416
rect 7746 1382 7770 1416
rect 0 1358 7770 1382
rect 33 1288 79 1358
rect 33 1012 39 1288
rect 73 1012 79 1288
rect 33 1000 79 1012
rect 291 1288 449 1300
rect 291 1012 297 1288
rect 331 1012 409 1288
rect 443 1012 449 1288
rect 291 1000 449 1012
rect 661 1288 707 1358
rect 661 1012 667 1288
rect 701 1012 707 1288
rect 661 1000 707 1012
rect 773 1288 819 1358
rect 773 1012 779 1288
rect 813 1012 819 1288
rect 773 1000 819 1012
rect 1031 1288 1189 1300
rect 1031 1012 1037 1288
rect 1071 1012 1149 1288
rect 1183 1012 1189 1288
rect 1031 1000 1189 1012
rect 1401 1288 1447 1358
rect 1401 1012 1407 1288
rect 1441 1012 1447 1288
rect 1401 1000 1447 1012
rect 1513 1288 1559 1358
rect 1513 1012 1519 1288
rect 1553 1012 1559 1288
rect 1513 1000 1559 1012
rect 1771 1288 1929 1300
rect 1771 1012 1777 1288
rect 1811 1012 1889 1288
rect 1923 1012 1929 1288
rect 1771 1000 1929 1012
rect 2141 1288 2187 1358
rect 2141 1012 2147 1288
rect 2181 1012 2187 1288
rect 2253 1288 2299 1300
rect 2253 1112 2259 1288
rect 2293 1112 2299 1288
rect 2253 1110 2299 1112
rect 2141 1000 2187 1012
rect 2242 1100 2299 1110
rect 2511 1288 2557 1300
rect 2511 1112 2517 1288
rect 2551 1112 2557 1288
rect 2511 1110 2557 1112
rect 2623 1288 2669 1358
rect 2623 1112 2629 1288
rect 2663 1112 2669 1288
rect 2511 1100 2568 1110
rect 2623 1100 2669 1112
rect 2881 1288 3039 1300
rect 2881 1112 2887 1288
rect 2921 1112 2999 1288
rect 3033 1112 3039 1288
rect 2881 1100 3039 1112
rect 3251 1288 3297 1358
rect 3251 1112 3257 1288
rect 3291 1112 3297 1288
rect 3251 1100 3297 1112
rect 3363 1288 3409 1358
rect 392 485 438 1000
rect 392 451 398 485
rect 432 451 438 485
rect 392 439 438 451
rect 468 485 514 497
rect 468 451 474 485
rect 508 451 514 485
rect 73 426 137 432
rect 73 374 79 426
rect 131 374 137 426
rect 73 368 137 374
rect 468 340 514 451
rect 966 417 1012 429
rect 966 383 972 417
rect 1006 383 1012 417
rect 98 328 144 340
rect 98 152 104 328
rect 138 152 144 328
rect 98 82 144 152
rect 226 328 514 340
rect 226 152 232 328
rect 266 152 474 328
rect 508 152 514 328
rect 226 140 514 152
rect 596 328 642 340
rect 596 152 602 328
rect 636 152 642 328
rect 596 82 642 152
rect 838 328 884 340
rect 838 152 844 328
rect 878 152 884 328
rect 838 82 884 152
rect 966 328 1012 383
rect 1132 417 1178 1000
rect 1132 383 1138 417
rect 1172 383 1178 417
rect 1132 371 1178 383
rect 1872 417 1918 1000
rect 2242 565 2288 1100
rect 2386 621 2432 633
rect 2386 587 2392 621
rect 2426 587 2432 621
rect 2242 553 2304 565
rect 2242 519 2264 553
rect 2298 519 2304 553
rect 2242 507 2304 519
rect 1872 383 1878 417
rect 1912 383 1918 417
rect 1872 371 1918 383
rect 966 152 972 328
rect 1006 152 1012 328
rect 966 140 1012 152
rect 2258 328 2304 507
rect 2258 152 2264 328
rect 2298 152 2304 328
rect 2258 140 2304 152
rect 2386 328 2432 587
rect 2522 621 2568 1100
rect 2743 698 2807 704
rect 2743 646 2749 698
rect 2801 646 2807 698
rect 2743 640 2807 646
rect 2522 587 2528 621
rect 2562 587 2568 621
rect 2522 575 2568 587
rect 2982 621 3028 1100
rect 3363 1012 3369 1288
rect 3403 1012 3409 1288
rect 3363 1000 3409 1012
rect 3621 1288 3667 1300
rect 3621 1012 3627 1288
rect 3661 1012 3667 1288
rect 3621 1010 3667 1012
rect 3733 1288 3779 1358
rect 3733 1012 3739 1288
rect 3773 1012 3779 1288
rect 3621 1000 3678 1010
rect 3733 1000 3779 1012
rect 3991 1288 4149 1300
rect 3991 1012 3997 1288
rect 4031 1012 4109 1288
rect 4143 1012 4149 1288
rect 3991 1000 4149 1012
rect 4361 1288 4407 1358
rect 4361 1012 4367 1288
rect 4401 1012 4407 1288
rect 4361 1000 4407 1012
rect 4473 1288 4519 1358
rect 4473 1012 4479 1288
rect 4513 1012 4519 1288
rect 4473 1000 4519 1012
rect 4731 1288 4889 1300
rect 4731 1012 4737 1288
rect 4771 1012 4849 1288
rect 4883 1012 4889 1288
rect 4731 1000 4889 1012
rect 5101 1288 5147 1358
rect 5101 1012 5107 1288
rect 5141 1012 5147 1288
rect 5213 1288 5259 1300
rect 5213 1112 5219 1288
rect 5253 1112 5259 1288
rect 5213 1110 5259 1112
rect 5101 1000 5147 1012
rect 5202 1100 5259 1110
rect 5471 1288 5517 1300
rect 5471 1112 5477 1288
rect 5511 1112 5517 1288
rect 5471 1110 5517 1112
rect 5583 1288 5629 1300
rect 5583 1112 5589 1288
rect 5623 1112 5629 1288
rect 5583 1110 5629 1112
rect 5471 1100 5528 1110
rect 3632 636 3678 1000
rect 3773 766 3837 772
rect 3773 714 3779 766
rect 3831 714 3837 766
rect 3773 708 3837 714
rect 4092 757 4138 1000
rect 4092 723 4098 757
rect 4132 723 4138 757
rect 4092 711 4138 723
rect 4666 757 4712 769
rect 4666 723 4672 757
rect 4706 723 4712 757
rect 3585 633 3678 636
rect 2982 587 2988 621
rect 3022 587 3028 621
rect 2982 575 3028 587
rect 3186 621 3232 633
rect 3186 587 3192 621
rect 3226 587 3232 621
rect 2386 152 2392 328
rect 2426 152 2432 328
rect 2386 140 2432 152
rect 2688 328 2734 340
rect 2688 152 2694 328
rect 2728 152 2734 328
rect 2688 82 2734 152
rect 2816 328 3104 340
rect 2816 152 2822 328
rect 2856 152 3064 328
rect 3098 152 3104 328
rect 2816 140 3104 152
rect 3186 328 3232 587
rect 3556 630 3678 633
rect 3556 621 3591 630
rect 3643 621 3678 630
rect 3556 587 3562 621
rect 3672 587 3678 621
rect 3556 578 3591 587
rect 3643 578 3678 587
rect 3556 575 3678 578
rect 3933 630 3997 636
rect 3933 578 3939 630
rect 3991 578 3997 630
rect 3556 572 3649 575
rect 3933 572 3997 578
rect 3186 152 3192 328
rect 3226 152 3232 328
rect 3186 140 3232 152
rect 3428 328 3474 340
rect 3428 152 3434 328
rect 3468 152 3474 328
rect 3428 82 3474 152
rect 3556 328 3602 572
rect 3556 152 3562 328
rect 3596 152 3602 328
rect 3556 140 3602 152
rect 4168 328 4214 340
rect 4168 152 4174 328
rect 4208 152 4214 328
rect 4168 82 4214 152
rect 4296 328 4584 340
rect 4296 152 4302 328
rect 4336 152 4544 328
rect 4578 152 4584 328
rect 4296 140 4584 152
rect 4666 328 4712 723
rect 4832 757 4878 1000
rect 4832 723 4838 757
rect 4872 723 4878 757
rect 4832 711 4878 723
rect 5202 565 5248 1100
rect 5202 553 5264 565
rect 5202 519 5224 553
rect 5258 519 5264 553
rect 5202 507 5264 519
rect 4666 152 4672 328
rect 4706 152 4712 328
rect 4666 140 4712 152
rect 5218 328 5264 507
rect 5218 152 5224 328
rect 5258 152 5264 328
rect 5218 140 5264 152
rect 5346 553 5392 565
rect 5346 519 5352 553
rect 5386 519 5392 553
rect 5346 328 5392 519
rect 5482 553 5528 1100
rect 5572 1100 5629 1110
rect 5841 1288 5887 1300
rect 5841 1112 5847 1288
rect 5881 1112 5887 1288
rect 5841 1110 5887 1112
rect 5953 1288 5999 1358
rect 5953 1112 5959 1288
rect 5993 1112 5999 1288
rect 5841 1100 5898 1110
rect 5953 1100 5999 1112
rect 6211 1288 6369 1300
rect 6211 1112 6217 1288
rect 6251 1112 6329 1288
rect 6363 1112 6369 1288
rect 6211 1100 6369 1112
rect 6581 1288 6627 1358
rect 6581 1112 6587 1288
rect 6621 1112 6627 1288
rect 6581 1100 6627 1112
rect 6693 1288 6739 1358
rect 5572 769 5618 1100
rect 5716 825 5762 837
rect 5716 791 5722 825
rect 5756 791 5762 825
rect 5572 757 5634 769
rect 5572 723 5594 757
rect 5628 723 5634 757
rect 5572 711 5634 723
rect 5482 519 5488 553
rect 5522 519 5528 553
rect 5482 507 5528 519
rect 5346 152 5352 328
rect 5386 152 5392 328
rect 5346 140 5392 152
rect 5588 328 5634 711
rect 5588 152 5594 328
rect 5628 152 5634 328
rect 5588 140 5634 152
rect 5716 328 5762 791
rect 5852 825 5898 1100
rect 5852 791 5858 825
rect 5892 791 5898 825
rect 5852 779 5898 791
rect 6312 825 6358 1100
rect 6693 1012 6699 1288
rect 6733 1012 6739 1288
rect 6693 1000 6739 1012
rect 6951 1288 7109 1300
rect 6951 1012 6957 1288
rect 6991 1012 7069 1288
rect 7103 1012 7109 1288
rect 6951 1000 7109 1012
rect 7321 1288 7367 1358
rect 7321 1012 7327 1288
rect 7361 1012 7367 1288
rect 7433 1288 7479 1300
rect 7433 1112 7439 1288
rect 7473 1112 7479 1288
rect 7433 1110 7479 1112
rect 7321 1000 7367 1012
rect 7422 1100 7479 1110
rect 7691 1288 7737 1300
rect 7691 1112 7697 1288
rect 7731 1112 7737 1288
rect 7691 1110 7737 1112
rect 7691 1100 7748 1110
rect 6312 791 6318 825
rect 6352 791 6358 825
rect 6312 779 6358 791
rect 6516 825 6562 837
rect 6516 791 6522 825
rect 6556 791 6562 825
rect 5716 152 5722 328
rect 5756 152 5762 328
rect 5716 140 5762 152
rect 6018 328 6064 340
rect 6018 152 6024 328
rect 6058 152 6064 328
rect 6018 82 6064 152
rect 6146 328 6434 340
rect 6146 152 6152 328
rect 6186 152 6394 328
rect 6428 152 6434 328
rect 6146 140 6434 152
rect 6516 328 6562 791
rect 7052 553 7098 1000
rect 7422 757 7468 1100
rect 7422 723 7428 757
rect 7462 723 7468 757
rect 7422 711 7468 723
rect 7558 757 7604 769
rect 7558 723 7564 757
rect 7598 723 7604 757
rect 7052 519 7058 553
rect 7092 519 7098 553
rect 7052 507 7098 519
rect 7256 553 7302 565
rect 7256 519 7262 553
rect 7296 519 7302 553
rect 6516 152 6522 328
rect 6556 152 6562 328
rect 6516 140 6562 152
rect 6758 328 6804 340
rect 6758 152 6764 328
rect 6798 152 6804 328
rect 6758 82 6804 152
rect 6886 328 7174 340
rect 6886 152 6892 328
rect 6926 152 7134 328
rect 7168 152 7174 328
rect 6886 140 7174 152
rect 7256 328 7302 519
rect 7256 152 7262 328
rect 7296 152 7302 328
rect 7256 140 7302 152
rect 7558 328 7604 723
rect 7702 432 7748 1100
rect 7648 426 7748 432
rect 7648 374 7654 426
rect 7706 417 7748 426
rect 7726 383 7748 417
rect 7706 374 7748 383
rect 7648 371 7748 374
rect 7648 368 7732 371
rect 7558 152 7564 328
rect 7598 152 7604 328
rect 7558 140 7604 152
rect 7686 328 7732 368
rect 7686 152 7692 328
rect 7726 152 7732 328
rect 7686 140 7732 152
rect 0 58 7770 82
rect 0 24 24 58
rect 7746 24 7770 58
rect 0 0 7770 24
<< via1 >>
rect 79 417 131 426
rect 79 383 88 417
rect 88 383 122 417
rect 122 383 131 417
rect 79 374 131 383
rect 2749 689 2801 698
rect 2749 655 2758 689
rect 2758 655 2792 689
rect 2792 655 2801 689
rect 2749 646 2801 655
rect 3779 757 3831 766
rect 3779 723 3788 757
rect 3788 723 3822 757
rect 3822 723 3831 757
rect 3779 714 3831 723
rect 3591 621 3643 630
rect 3591 587 3596 621
rect 3596 587 3638 621
rect 3638 587 3643 621
rect 3591 578 3643 587
rect 3939 621 3991 630
rect 3939 587 3948 621
rect 3948 587 3982 621
rect 3982 587 3991 621
rect 3939 578 3991 587
rect 7654 417 7706 426
rect 7654 383 7692 417
rect 7692 383 7706 417
rect 7654 374 7706 383
<< metal2 >>
rect 65 426 145 1440
rect 65 374 79 426
rect 131 374 145 426
rect 65 0 145 374
rect 2735 698 2815 1440
rect 2735 646 2749 698
rect 2801 646 2815 698
rect 2735 0 2815 646
rect 3577 630 3657 1440
rect 3577 578 3591 630
rect 3643 578 3657 630
rect 3577 0 3657 578
rect 3765 766 3845 1440
rect 3765 714 3779 766
rect 3831 714 3845 766
rect 3765 0 3845 714
rect 3925 630 4005 1440
rect 3925 578 3939 630
rect 3991 578 4005 630
rect 3925 0 4005 578
rect 7640 426 7720 1440
rect 7640 374 7654 426
rect 7706 374 7720 426
rect 7640 0 7720 374
<< labels >>
rlabel metal2 65 0 145 1440 0 CLK
rlabel metal2 2735 0 2815 1440 0 RN
rlabel metal2 3577 0 3657 1440 0 QB
rlabel metal2 3765 0 3845 1440 0 Q
rlabel metal2 3925 0 4005 1440 0 SN
rlabel metal2 7640 0 7720 1440 0 D
rlabel metal1 0 0 7770 82 0 AVSS
rlabel metal1 0 1358 7770 1440 0 AVDD
<< properties >>
string FIXED_BBOX 0 0 7770 1440
<< end >>
