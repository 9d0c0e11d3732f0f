magic
tech sky130A
magscale 1 2
timestamp 1798018550
<< checkpaint >>
rect -1296 -1260 8326 2736
<< nwell >>
rect -36 520 7066 1476
<< pmoslvt >>
rect 85 1000 285 1300
rect 455 1000 655 1300
rect 825 1000 1025 1300
rect 1195 1000 1395 1300
rect 1565 1100 1765 1300
rect 1935 1100 2135 1300
rect 2305 1100 2505 1300
rect 2675 1000 2875 1300
rect 3045 1000 3245 1300
rect 3415 1000 3615 1300
rect 3785 1000 3985 1300
rect 4155 1000 4355 1300
rect 4525 1100 4725 1300
rect 4895 1100 5095 1300
rect 5265 1100 5465 1300
rect 5635 1100 5835 1300
rect 6005 1000 6205 1300
rect 6375 1000 6575 1300
rect 6745 1100 6945 1300
<< nmoslvt >>
rect 150 140 220 340
rect 890 140 960 340
rect 1570 140 1640 340
rect 2000 140 2070 340
rect 2370 140 2440 340
rect 2740 140 2810 340
rect 3480 140 3550 340
rect 3850 140 3920 340
rect 4530 140 4600 340
rect 4900 140 4970 340
rect 5330 140 5400 340
rect 5700 140 5770 340
rect 6070 140 6140 340
rect 6440 140 6510 340
rect 6870 140 6940 340
<< ndiff >>
rect 92 328 150 340
rect 92 152 104 328
rect 138 152 150 328
rect 92 140 150 152
rect 220 328 278 340
rect 220 152 232 328
rect 266 152 278 328
rect 220 140 278 152
rect 832 328 890 340
rect 832 152 844 328
rect 878 152 890 328
rect 832 140 890 152
rect 960 328 1018 340
rect 960 152 972 328
rect 1006 152 1018 328
rect 960 140 1018 152
rect 1512 328 1570 340
rect 1512 152 1524 328
rect 1558 152 1570 328
rect 1512 140 1570 152
rect 1640 328 1698 340
rect 1640 152 1652 328
rect 1686 152 1698 328
rect 1640 140 1698 152
rect 1942 328 2000 340
rect 1942 152 1954 328
rect 1988 152 2000 328
rect 1942 140 2000 152
rect 2070 328 2128 340
rect 2070 152 2082 328
rect 2116 152 2128 328
rect 2070 140 2128 152
rect 2312 328 2370 340
rect 2312 152 2324 328
rect 2358 152 2370 328
rect 2312 140 2370 152
rect 2440 328 2498 340
rect 2440 152 2452 328
rect 2486 152 2498 328
rect 2440 140 2498 152
rect 2682 328 2740 340
rect 2682 152 2694 328
rect 2728 152 2740 328
rect 2682 140 2740 152
rect 2810 328 2868 340
rect 2810 152 2822 328
rect 2856 152 2868 328
rect 2810 140 2868 152
rect 3422 328 3480 340
rect 3422 152 3434 328
rect 3468 152 3480 328
rect 3422 140 3480 152
rect 3550 328 3608 340
rect 3550 152 3562 328
rect 3596 152 3608 328
rect 3550 140 3608 152
rect 3792 328 3850 340
rect 3792 152 3804 328
rect 3838 152 3850 328
rect 3792 140 3850 152
rect 3920 328 3978 340
rect 3920 152 3932 328
rect 3966 152 3978 328
rect 3920 140 3978 152
rect 4472 328 4530 340
rect 4472 152 4484 328
rect 4518 152 4530 328
rect 4472 140 4530 152
rect 4600 328 4658 340
rect 4600 152 4612 328
rect 4646 152 4658 328
rect 4600 140 4658 152
rect 4842 328 4900 340
rect 4842 152 4854 328
rect 4888 152 4900 328
rect 4842 140 4900 152
rect 4970 328 5028 340
rect 4970 152 4982 328
rect 5016 152 5028 328
rect 4970 140 5028 152
rect 5272 328 5330 340
rect 5272 152 5284 328
rect 5318 152 5330 328
rect 5272 140 5330 152
rect 5400 328 5458 340
rect 5400 152 5412 328
rect 5446 152 5458 328
rect 5400 140 5458 152
rect 5642 328 5700 340
rect 5642 152 5654 328
rect 5688 152 5700 328
rect 5642 140 5700 152
rect 5770 328 5828 340
rect 5770 152 5782 328
rect 5816 152 5828 328
rect 5770 140 5828 152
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
rect 6812 328 6870 340
rect 6812 152 6824 328
rect 6858 152 6870 328
rect 6812 140 6870 152
rect 6940 328 6998 340
rect 6940 152 6952 328
rect 6986 152 6998 328
rect 6940 140 6998 152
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
rect 1507 1288 1565 1300
rect 1507 1112 1519 1288
rect 1553 1112 1565 1288
rect 1507 1100 1565 1112
rect 1765 1288 1823 1300
rect 1765 1112 1777 1288
rect 1811 1112 1823 1288
rect 1765 1100 1823 1112
rect 1877 1288 1935 1300
rect 1877 1112 1889 1288
rect 1923 1112 1935 1288
rect 1877 1100 1935 1112
rect 2135 1288 2193 1300
rect 2135 1112 2147 1288
rect 2181 1112 2193 1288
rect 2135 1100 2193 1112
rect 2247 1288 2305 1300
rect 2247 1112 2259 1288
rect 2293 1112 2305 1288
rect 2247 1100 2305 1112
rect 2505 1288 2563 1300
rect 2505 1112 2517 1288
rect 2551 1112 2563 1288
rect 2505 1100 2563 1112
rect 2617 1288 2675 1300
rect 1395 1000 1453 1012
rect 2617 1012 2629 1288
rect 2663 1012 2675 1288
rect 2617 1000 2675 1012
rect 2875 1288 2933 1300
rect 2875 1012 2887 1288
rect 2921 1012 2933 1288
rect 2875 1000 2933 1012
rect 2987 1288 3045 1300
rect 2987 1012 2999 1288
rect 3033 1012 3045 1288
rect 2987 1000 3045 1012
rect 3245 1288 3303 1300
rect 3245 1012 3257 1288
rect 3291 1012 3303 1288
rect 3245 1000 3303 1012
rect 3357 1288 3415 1300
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
rect 4467 1288 4525 1300
rect 4467 1112 4479 1288
rect 4513 1112 4525 1288
rect 4467 1100 4525 1112
rect 4725 1288 4783 1300
rect 4725 1112 4737 1288
rect 4771 1112 4783 1288
rect 4725 1100 4783 1112
rect 4837 1288 4895 1300
rect 4837 1112 4849 1288
rect 4883 1112 4895 1288
rect 4837 1100 4895 1112
rect 5095 1288 5153 1300
rect 5095 1112 5107 1288
rect 5141 1112 5153 1288
rect 5095 1100 5153 1112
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
rect 4355 1000 4413 1012
rect 5947 1012 5959 1288
rect 5993 1012 6005 1288
rect 5947 1000 6005 1012
rect 6205 1288 6263 1300
rect 6205 1012 6217 1288
rect 6251 1012 6263 1288
rect 6205 1000 6263 1012
rect 6317 1288 6375 1300
rect 6317 1012 6329 1288
rect 6363 1012 6375 1288
rect 6317 1000 6375 1012
rect 6575 1288 6633 1300
rect 6575 1012 6587 1288
rect 6621 1012 6633 1288
rect 6687 1288 6745 1300
rect 6687 1112 6699 1288
rect 6733 1112 6745 1288
rect 6687 1100 6745 1112
rect 6945 1288 7003 1300
rect 6945 1112 6957 1288
rect 6991 1112 7003 1288
rect 6945 1100 7003 1112
rect 6575 1000 6633 1012
<< ndiffc >>
rect 104 152 138 328
rect 232 152 266 328
rect 844 152 878 328
rect 972 152 1006 328
rect 1524 152 1558 328
rect 1652 152 1686 328
rect 1954 152 1988 328
rect 2082 152 2116 328
rect 2324 152 2358 328
rect 2452 152 2486 328
rect 2694 152 2728 328
rect 2822 152 2856 328
rect 3434 152 3468 328
rect 3562 152 3596 328
rect 3804 152 3838 328
rect 3932 152 3966 328
rect 4484 152 4518 328
rect 4612 152 4646 328
rect 4854 152 4888 328
rect 4982 152 5016 328
rect 5284 152 5318 328
rect 5412 152 5446 328
rect 5654 152 5688 328
rect 5782 152 5816 328
rect 6024 152 6058 328
rect 6152 152 6186 328
rect 6394 152 6428 328
rect 6522 152 6556 328
rect 6824 152 6858 328
rect 6952 152 6986 328
<< pdiffc >>
rect 39 1012 73 1288
rect 297 1012 331 1288
rect 409 1012 443 1288
rect 667 1012 701 1288
rect 779 1012 813 1288
rect 1037 1012 1071 1288
rect 1149 1012 1183 1288
rect 1407 1012 1441 1288
rect 1519 1112 1553 1288
rect 1777 1112 1811 1288
rect 1889 1112 1923 1288
rect 2147 1112 2181 1288
rect 2259 1112 2293 1288
rect 2517 1112 2551 1288
rect 2629 1012 2663 1288
rect 2887 1012 2921 1288
rect 2999 1012 3033 1288
rect 3257 1012 3291 1288
rect 3369 1012 3403 1288
rect 3627 1012 3661 1288
rect 3739 1012 3773 1288
rect 3997 1012 4031 1288
rect 4109 1012 4143 1288
rect 4367 1012 4401 1288
rect 4479 1112 4513 1288
rect 4737 1112 4771 1288
rect 4849 1112 4883 1288
rect 5107 1112 5141 1288
rect 5219 1112 5253 1288
rect 5477 1112 5511 1288
rect 5589 1112 5623 1288
rect 5847 1112 5881 1288
rect 5959 1012 5993 1288
rect 6217 1012 6251 1288
rect 6329 1012 6363 1288
rect 6587 1012 6621 1288
rect 6699 1112 6733 1288
rect 6957 1112 6991 1288
<< psubdiff >>
rect 0 58 7030 82
rect 0 24 24 58
rect 7006 24 7030 58
rect 0 0 7030 24
<< nsubdiff >>
rect 0 1416 7030 1440
rect 0 1382 24 1416
rect 7006 1382 7030 1416
rect 0 1358 7030 1382
<< psubdiffcont >>
rect 24 24 7006 58
<< nsubdiffcont >>
rect 24 1382 7006 1416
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
rect 1565 1074 1765 1100
rect 1935 1074 2135 1100
rect 2305 1074 2505 1100
rect 85 974 285 1000
rect 455 974 655 1000
rect 825 974 1025 1000
rect 1195 974 1395 1000
rect 150 417 220 974
rect 150 383 168 417
rect 202 383 220 417
rect 150 340 220 383
rect 520 417 590 974
rect 520 383 538 417
rect 572 383 590 417
rect 520 367 590 383
rect 890 485 960 974
rect 890 451 908 485
rect 942 451 960 485
rect 890 340 960 451
rect 1260 485 1330 974
rect 1260 451 1278 485
rect 1312 451 1330 485
rect 1260 435 1330 451
rect 1570 485 1640 501
rect 1570 451 1588 485
rect 1622 451 1640 485
rect 1570 340 1640 451
rect 1682 417 1765 1074
rect 1682 383 1707 417
rect 1741 383 1765 417
rect 1682 367 1765 383
rect 2000 689 2070 1074
rect 2000 655 2018 689
rect 2052 655 2070 689
rect 2000 340 2070 655
rect 2370 757 2440 1074
rect 4525 1074 4725 1100
rect 4895 1074 5095 1100
rect 5265 1074 5465 1100
rect 5635 1074 5835 1100
rect 2675 974 2875 1000
rect 3045 974 3245 1000
rect 3415 974 3615 1000
rect 3785 974 3985 1000
rect 4155 974 4355 1000
rect 2370 723 2388 757
rect 2422 723 2440 757
rect 2370 340 2440 723
rect 2740 757 2810 974
rect 2740 723 2758 757
rect 2792 723 2810 757
rect 2740 340 2810 723
rect 3110 621 3180 974
rect 3110 587 3128 621
rect 3162 587 3180 621
rect 3110 571 3180 587
rect 3480 621 3550 974
rect 3480 587 3498 621
rect 3532 587 3550 621
rect 3480 340 3550 587
rect 3850 553 3920 974
rect 3850 519 3868 553
rect 3902 519 3920 553
rect 3850 340 3920 519
rect 4220 553 4290 974
rect 4220 519 4238 553
rect 4272 519 4290 553
rect 4220 503 4290 519
rect 4642 485 4725 1074
rect 4642 451 4667 485
rect 4701 451 4725 485
rect 4642 435 4725 451
rect 5012 485 5095 1074
rect 5012 451 5037 485
rect 5071 451 5095 485
rect 5012 435 5095 451
rect 5330 621 5400 1074
rect 5330 587 5348 621
rect 5382 587 5400 621
rect 4530 417 4600 433
rect 4530 383 4548 417
rect 4582 383 4600 417
rect 4530 340 4600 383
rect 4900 417 4970 433
rect 4900 383 4918 417
rect 4952 383 4970 417
rect 4900 340 4970 383
rect 5330 340 5400 587
rect 5700 553 5770 1074
rect 6745 1074 6945 1100
rect 6005 974 6205 1000
rect 6375 974 6575 1000
rect 5700 519 5718 553
rect 5752 519 5770 553
rect 5700 340 5770 519
rect 6070 689 6140 974
rect 6070 655 6088 689
rect 6122 655 6140 689
rect 6070 340 6140 655
rect 6440 757 6510 974
rect 6440 723 6458 757
rect 6492 723 6510 757
rect 6440 340 6510 723
rect 6745 417 6828 1074
rect 6745 383 6770 417
rect 6804 383 6828 417
rect 6745 367 6828 383
rect 6870 485 6940 501
rect 6870 451 6888 485
rect 6922 451 6940 485
rect 6870 340 6940 451
rect 150 114 220 140
rect 890 114 960 140
rect 1570 114 1640 140
rect 2000 114 2070 140
rect 2370 114 2440 140
rect 2740 114 2810 140
rect 3480 114 3550 140
rect 3850 114 3920 140
rect 4530 114 4600 140
rect 4900 114 4970 140
rect 5330 114 5400 140
rect 5700 114 5770 140
rect 6070 114 6140 140
rect 6440 114 6510 140
rect 6870 114 6940 140
<< polycont >>
rect 168 383 202 417
rect 538 383 572 417
rect 908 451 942 485
rect 1278 451 1312 485
rect 1588 451 1622 485
rect 1707 383 1741 417
rect 2018 655 2052 689
rect 2388 723 2422 757
rect 2758 723 2792 757
rect 3128 587 3162 621
rect 3498 587 3532 621
rect 3868 519 3902 553
rect 4238 519 4272 553
rect 4667 451 4701 485
rect 5037 451 5071 485
rect 5348 587 5382 621
rect 4548 383 4582 417
rect 4918 383 4952 417
rect 5718 519 5752 553
rect 6088 655 6122 689
rect 6458 723 6492 757
rect 6770 383 6804 417
rect 6888 451 6922 485
<< locali >>
rect 0 1416 7030 1440
rect 0 1382 24 1416
rect 7006 1382 7030 1416
rect 0 1358 7030 1382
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
rect 1519 1288 1553 1304
rect 1519 1096 1553 1112
rect 1777 1288 1811 1304
rect 1777 1096 1811 1112
rect 1889 1288 1923 1304
rect 1889 1096 1923 1112
rect 2147 1288 2181 1304
rect 2147 1096 2181 1112
rect 2259 1288 2293 1304
rect 2259 1096 2293 1112
rect 2517 1288 2551 1304
rect 2517 1096 2551 1112
rect 2629 1288 2663 1304
rect 1407 996 1441 1012
rect 2629 996 2663 1012
rect 2887 1288 2921 1304
rect 2887 996 2921 1012
rect 2999 1288 3033 1304
rect 2999 996 3033 1012
rect 3257 1288 3291 1304
rect 3257 996 3291 1012
rect 3369 1288 3403 1304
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
rect 4479 1288 4513 1304
rect 4479 1096 4513 1112
rect 4737 1288 4771 1304
rect 4737 1096 4771 1112
rect 4849 1288 4883 1304
rect 4849 1096 4883 1112
rect 5107 1288 5141 1304
rect 5107 1096 5141 1112
rect 5219 1288 5253 1304
rect 5219 1096 5253 1112
rect 5477 1288 5511 1304
rect 5477 1096 5511 1112
rect 5589 1288 5623 1304
rect 5589 1096 5623 1112
rect 5847 1288 5881 1304
rect 5847 1096 5881 1112
rect 5959 1288 5993 1304
rect 4367 996 4401 1012
rect 5959 996 5993 1012
rect 6217 1288 6251 1304
rect 6217 996 6251 1012
rect 6329 1288 6363 1304
rect 6329 996 6363 1012
rect 6587 1288 6621 1304
rect 6699 1288 6733 1304
rect 6699 1096 6733 1112
rect 6957 1288 6991 1304
rect 6957 1096 6991 1112
rect 6587 996 6621 1012
rect 4959 791 4982 825
rect 5016 791 5118 825
rect 5152 791 5578 825
rect 5612 791 5782 825
rect 5816 791 5839 825
rect 2365 723 2388 757
rect 2422 723 2758 757
rect 2792 723 3048 757
rect 3082 723 3358 757
rect 3392 723 3932 757
rect 3966 723 4098 757
rect 4132 723 4166 757
rect 4826 723 4854 757
rect 4888 723 6458 757
rect 6492 723 6688 757
rect 6722 723 6824 757
rect 6858 723 6881 757
rect 1995 655 2018 689
rect 2052 655 6088 689
rect 6122 655 6145 689
rect 1629 587 1652 621
rect 1686 587 1788 621
rect 1822 587 2248 621
rect 2282 587 2452 621
rect 2486 587 2509 621
rect 2799 587 2822 621
rect 2856 587 2898 621
rect 2932 587 2944 621
rect 3105 587 3128 621
rect 3162 587 3208 621
rect 3242 587 3498 621
rect 3532 587 5348 621
rect 5382 587 5405 621
rect 1496 519 1524 553
rect 1558 519 3868 553
rect 3902 519 4238 553
rect 4272 519 4484 553
rect 4518 519 4541 553
rect 4589 519 4612 553
rect 4646 519 4748 553
rect 4782 519 5718 553
rect 5752 519 6318 553
rect 6352 519 6522 553
rect 6556 519 6579 553
rect 209 451 232 485
rect 266 451 398 485
rect 432 451 908 485
rect 942 451 1278 485
rect 1312 451 1588 485
rect 1622 451 4667 485
rect 4701 451 5037 485
rect 5071 451 6888 485
rect 6922 451 6945 485
rect 65 383 88 417
rect 122 383 168 417
rect 202 383 538 417
rect 572 383 595 417
rect 949 383 972 417
rect 1006 383 1138 417
rect 1172 383 1707 417
rect 1741 383 4548 417
rect 4582 383 4918 417
rect 4952 383 6770 417
rect 6804 383 6827 417
rect 6900 383 6952 417
rect 6986 383 7014 417
rect 104 328 138 344
rect 104 136 138 152
rect 232 328 266 344
rect 232 136 266 152
rect 844 328 878 344
rect 844 136 878 152
rect 972 328 1006 344
rect 972 136 1006 152
rect 1524 328 1558 344
rect 1524 136 1558 152
rect 1652 328 1686 344
rect 1652 136 1686 152
rect 1954 328 1988 344
rect 1954 136 1988 152
rect 2082 328 2116 344
rect 2082 136 2116 152
rect 2324 328 2358 344
rect 2324 136 2358 152
rect 2452 328 2486 344
rect 2452 136 2486 152
rect 2694 328 2728 344
rect 2694 136 2728 152
rect 2822 328 2856 344
rect 2822 136 2856 152
rect 3434 328 3468 344
rect 3434 136 3468 152
rect 3562 328 3596 344
rect 3562 136 3596 152
rect 3804 328 3838 344
rect 3804 136 3838 152
rect 3932 328 3966 344
rect 3932 136 3966 152
rect 4484 328 4518 344
rect 4484 136 4518 152
rect 4612 328 4646 344
rect 4612 136 4646 152
rect 4854 328 4888 344
rect 4854 136 4888 152
rect 4982 328 5016 344
rect 4982 136 5016 152
rect 5284 328 5318 344
rect 5284 136 5318 152
rect 5412 328 5446 344
rect 5412 136 5446 152
rect 5654 328 5688 344
rect 5654 136 5688 152
rect 5782 328 5816 344
rect 5782 136 5816 152
rect 6024 328 6058 344
rect 6024 136 6058 152
rect 6152 328 6186 344
rect 6152 136 6186 152
rect 6394 328 6428 344
rect 6394 136 6428 152
rect 6522 328 6556 344
rect 6522 136 6556 152
rect 6824 328 6858 344
rect 6824 136 6858 152
rect 6952 328 6986 344
rect 6952 136 6986 152
rect 0 58 7030 82
rect 0 24 24 58
rect 7006 24 7030 58
rect 0 0 7030 24
<< viali >>
rect 24 1382 7006 1416
rect 39 1012 73 1288
rect 297 1012 331 1288
rect 409 1012 443 1288
rect 667 1012 701 1288
rect 779 1012 813 1288
rect 1037 1012 1071 1288
rect 1149 1012 1183 1288
rect 1407 1012 1441 1288
rect 1519 1112 1553 1288
rect 1777 1112 1811 1288
rect 1889 1112 1923 1288
rect 2147 1112 2181 1288
rect 2259 1112 2293 1288
rect 2517 1112 2551 1288
rect 2629 1012 2663 1288
rect 2887 1012 2921 1288
rect 2999 1012 3033 1288
rect 3257 1012 3291 1288
rect 3369 1012 3403 1288
rect 3627 1012 3661 1288
rect 3739 1012 3773 1288
rect 3997 1012 4031 1288
rect 4109 1012 4143 1288
rect 4367 1012 4401 1288
rect 4479 1112 4513 1288
rect 4737 1112 4771 1288
rect 4849 1112 4883 1288
rect 5107 1112 5141 1288
rect 5219 1112 5253 1288
rect 5477 1112 5511 1288
rect 5589 1112 5623 1288
rect 5847 1112 5881 1288
rect 5959 1012 5993 1288
rect 6217 1012 6251 1288
rect 6329 1012 6363 1288
rect 6587 1012 6621 1288
rect 6699 1112 6733 1288
rect 6957 1112 6991 1288
rect 4982 791 5016 825
rect 5118 791 5152 825
rect 5578 791 5612 825
rect 5782 791 5816 825
rect 3048 723 3082 757
rect 3358 723 3392 757
rect 3932 723 3966 757
rect 4098 723 4132 757
rect 4854 723 4888 757
rect 6688 723 6722 757
rect 6824 723 6858 757
rect 2018 655 2052 689
rect 1652 587 1686 621
rect 1788 587 1822 621
rect 2248 587 2282 621
rect 2452 587 2486 621
rect 2822 587 2856 621
rect 2898 587 2932 621
rect 3208 587 3242 621
rect 1524 519 1558 553
rect 4484 519 4518 553
rect 4612 519 4646 553
rect 4748 519 4782 553
rect 6318 519 6352 553
rect 6522 519 6556 553
rect 232 451 266 485
rect 398 451 432 485
rect 88 383 122 417
rect 972 383 1006 417
rect 1138 383 1172 417
rect 6952 383 6986 417
rect 104 152 138 328
rect 232 152 266 328
rect 844 152 878 328
rect 972 152 1006 328
rect 1524 152 1558 328
rect 1652 152 1686 328
rect 1954 152 1988 328
rect 2082 152 2116 328
rect 2324 152 2358 328
rect 2452 152 2486 328
rect 2694 152 2728 328
rect 2822 152 2856 328
rect 3434 152 3468 328
rect 3562 152 3596 328
rect 3804 152 3838 328
rect 3932 152 3966 328
rect 4484 152 4518 328
rect 4612 152 4646 328
rect 4854 152 4888 328
rect 4982 152 5016 328
rect 5284 152 5318 328
rect 5412 152 5446 328
rect 5654 152 5688 328
rect 5782 152 5816 328
rect 6024 152 6058 328
rect 6152 152 6186 328
rect 6394 152 6428 328
rect 6522 152 6556 328
rect 6824 152 6858 328
rect 6952 152 6986 328
rect 24 24 7006 58
<< metal1 >>
rect 0 1416 7030 1440
rect 0 1382 24 1416
rect 7006 1382 7030 1416
rect 0 1358 7030 1382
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
rect 1513 1288 1559 1300
rect 1513 1112 1519 1288
rect 1553 1112 1559 1288
rect 1513 1110 1559 1112
rect 1401 1000 1447 1012
rect 1502 1100 1559 1110
rect 1771 1288 1817 1300
rect 1771 1112 1777 1288
rect 1811 1112 1817 1288
rect 1771 1110 1817 1112
rect 1883 1288 1929 1358
rect 1883 1112 1889 1288
rect 1923 1112 1929 1288
rect 1771 1100 1828 1110
rect 1883 1100 1929 1112
rect 2141 1288 2299 1300
rect 2141 1112 2147 1288
rect 2181 1112 2259 1288
rect 2293 1112 2299 1288
rect 2141 1100 2299 1112
rect 2511 1288 2557 1358
rect 2511 1112 2517 1288
rect 2551 1112 2557 1288
rect 2511 1100 2557 1112
rect 2623 1288 2669 1358
rect 226 485 272 497
rect 226 451 232 485
rect 266 451 272 485
rect 73 426 137 432
rect 73 374 79 426
rect 131 374 137 426
rect 73 368 137 374
rect 98 328 144 340
rect 98 152 104 328
rect 138 152 144 328
rect 98 82 144 152
rect 226 328 272 451
rect 392 485 438 1000
rect 392 451 398 485
rect 432 451 438 485
rect 392 439 438 451
rect 966 417 1012 429
rect 966 383 972 417
rect 1006 383 1012 417
rect 226 152 232 328
rect 266 152 272 328
rect 226 140 272 152
rect 838 328 884 340
rect 838 152 844 328
rect 878 152 884 328
rect 838 82 884 152
rect 966 328 1012 383
rect 1132 417 1178 1000
rect 1502 565 1548 1100
rect 1646 621 1692 633
rect 1646 587 1652 621
rect 1686 587 1692 621
rect 1502 553 1564 565
rect 1502 519 1524 553
rect 1558 519 1564 553
rect 1502 507 1564 519
rect 1132 383 1138 417
rect 1172 383 1178 417
rect 1132 371 1178 383
rect 966 152 972 328
rect 1006 152 1012 328
rect 966 140 1012 152
rect 1518 328 1564 507
rect 1518 152 1524 328
rect 1558 152 1564 328
rect 1518 140 1564 152
rect 1646 328 1692 587
rect 1782 621 1828 1100
rect 2003 698 2067 704
rect 2003 646 2009 698
rect 2061 646 2067 698
rect 2003 640 2067 646
rect 1782 587 1788 621
rect 1822 587 1828 621
rect 1782 575 1828 587
rect 2242 621 2288 1100
rect 2623 1012 2629 1288
rect 2663 1012 2669 1288
rect 2623 1000 2669 1012
rect 2881 1288 2927 1300
rect 2881 1012 2887 1288
rect 2921 1012 2927 1288
rect 2881 1010 2927 1012
rect 2993 1288 3039 1358
rect 2993 1012 2999 1288
rect 3033 1012 3039 1288
rect 2881 1000 2938 1010
rect 2993 1000 3039 1012
rect 3251 1288 3409 1300
rect 3251 1012 3257 1288
rect 3291 1012 3369 1288
rect 3403 1012 3409 1288
rect 3251 1000 3409 1012
rect 3621 1288 3667 1358
rect 3621 1012 3627 1288
rect 3661 1012 3667 1288
rect 3621 1000 3667 1012
rect 3733 1288 3779 1358
rect 3733 1012 3739 1288
rect 3773 1012 3779 1288
rect 3733 1000 3779 1012
rect 3991 1288 4149 1300
rect 3991 1012 3997 1288
rect 4031 1012 4109 1288
rect 4143 1012 4149 1288
rect 3991 1000 4149 1012
rect 4361 1288 4407 1358
rect 4361 1012 4367 1288
rect 4401 1012 4407 1288
rect 4473 1288 4519 1300
rect 4473 1112 4479 1288
rect 4513 1112 4519 1288
rect 4473 1110 4519 1112
rect 4361 1000 4407 1012
rect 4462 1100 4519 1110
rect 4731 1288 4777 1300
rect 4731 1112 4737 1288
rect 4771 1112 4777 1288
rect 4731 1110 4777 1112
rect 4843 1288 4889 1300
rect 4843 1112 4849 1288
rect 4883 1112 4889 1288
rect 4843 1110 4889 1112
rect 4731 1100 4788 1110
rect 2892 636 2938 1000
rect 3033 766 3097 772
rect 3033 714 3039 766
rect 3091 714 3097 766
rect 3033 708 3097 714
rect 3352 757 3398 1000
rect 3352 723 3358 757
rect 3392 723 3398 757
rect 3352 711 3398 723
rect 3926 757 3972 769
rect 3926 723 3932 757
rect 3966 723 3972 757
rect 2845 633 2938 636
rect 2242 587 2248 621
rect 2282 587 2288 621
rect 2242 575 2288 587
rect 2446 621 2492 633
rect 2446 587 2452 621
rect 2486 587 2492 621
rect 1646 152 1652 328
rect 1686 152 1692 328
rect 1646 140 1692 152
rect 1948 328 1994 340
rect 1948 152 1954 328
rect 1988 152 1994 328
rect 1948 82 1994 152
rect 2076 328 2364 340
rect 2076 152 2082 328
rect 2116 152 2324 328
rect 2358 152 2364 328
rect 2076 140 2364 152
rect 2446 328 2492 587
rect 2816 630 2938 633
rect 2816 621 2851 630
rect 2903 621 2938 630
rect 2816 587 2822 621
rect 2932 587 2938 621
rect 2816 578 2851 587
rect 2903 578 2938 587
rect 2816 575 2938 578
rect 3193 630 3257 636
rect 3193 578 3199 630
rect 3251 578 3257 630
rect 2816 572 2909 575
rect 3193 572 3257 578
rect 2446 152 2452 328
rect 2486 152 2492 328
rect 2446 140 2492 152
rect 2688 328 2734 340
rect 2688 152 2694 328
rect 2728 152 2734 328
rect 2688 82 2734 152
rect 2816 328 2862 572
rect 2816 152 2822 328
rect 2856 152 2862 328
rect 2816 140 2862 152
rect 3428 328 3474 340
rect 3428 152 3434 328
rect 3468 152 3474 328
rect 3428 82 3474 152
rect 3556 328 3844 340
rect 3556 152 3562 328
rect 3596 152 3804 328
rect 3838 152 3844 328
rect 3556 140 3844 152
rect 3926 328 3972 723
rect 4092 757 4138 1000
rect 4092 723 4098 757
rect 4132 723 4138 757
rect 4092 711 4138 723
rect 4462 565 4508 1100
rect 4462 553 4524 565
rect 4462 519 4484 553
rect 4518 519 4524 553
rect 4462 507 4524 519
rect 3926 152 3932 328
rect 3966 152 3972 328
rect 3926 140 3972 152
rect 4478 328 4524 507
rect 4478 152 4484 328
rect 4518 152 4524 328
rect 4478 140 4524 152
rect 4606 553 4652 565
rect 4606 519 4612 553
rect 4646 519 4652 553
rect 4606 328 4652 519
rect 4742 553 4788 1100
rect 4832 1100 4889 1110
rect 5101 1288 5147 1300
rect 5101 1112 5107 1288
rect 5141 1112 5147 1288
rect 5101 1110 5147 1112
rect 5213 1288 5259 1358
rect 5213 1112 5219 1288
rect 5253 1112 5259 1288
rect 5101 1100 5158 1110
rect 5213 1100 5259 1112
rect 5471 1288 5629 1300
rect 5471 1112 5477 1288
rect 5511 1112 5589 1288
rect 5623 1112 5629 1288
rect 5471 1100 5629 1112
rect 5841 1288 5887 1358
rect 5841 1112 5847 1288
rect 5881 1112 5887 1288
rect 5841 1100 5887 1112
rect 5953 1288 5999 1358
rect 4832 769 4878 1100
rect 4976 825 5022 837
rect 4976 791 4982 825
rect 5016 791 5022 825
rect 4832 757 4894 769
rect 4832 723 4854 757
rect 4888 723 4894 757
rect 4832 711 4894 723
rect 4742 519 4748 553
rect 4782 519 4788 553
rect 4742 507 4788 519
rect 4606 152 4612 328
rect 4646 152 4652 328
rect 4606 140 4652 152
rect 4848 328 4894 711
rect 4848 152 4854 328
rect 4888 152 4894 328
rect 4848 140 4894 152
rect 4976 328 5022 791
rect 5112 825 5158 1100
rect 5112 791 5118 825
rect 5152 791 5158 825
rect 5112 779 5158 791
rect 5572 825 5618 1100
rect 5953 1012 5959 1288
rect 5993 1012 5999 1288
rect 5953 1000 5999 1012
rect 6211 1288 6369 1300
rect 6211 1012 6217 1288
rect 6251 1012 6329 1288
rect 6363 1012 6369 1288
rect 6211 1000 6369 1012
rect 6581 1288 6627 1358
rect 6581 1012 6587 1288
rect 6621 1012 6627 1288
rect 6693 1288 6739 1300
rect 6693 1112 6699 1288
rect 6733 1112 6739 1288
rect 6693 1110 6739 1112
rect 6581 1000 6627 1012
rect 6682 1100 6739 1110
rect 6951 1288 6997 1300
rect 6951 1112 6957 1288
rect 6991 1112 6997 1288
rect 6951 1110 6997 1112
rect 6951 1100 7008 1110
rect 5572 791 5578 825
rect 5612 791 5618 825
rect 5572 779 5618 791
rect 5776 825 5822 837
rect 5776 791 5782 825
rect 5816 791 5822 825
rect 4976 152 4982 328
rect 5016 152 5022 328
rect 4976 140 5022 152
rect 5278 328 5324 340
rect 5278 152 5284 328
rect 5318 152 5324 328
rect 5278 82 5324 152
rect 5406 328 5694 340
rect 5406 152 5412 328
rect 5446 152 5654 328
rect 5688 152 5694 328
rect 5406 140 5694 152
rect 5776 328 5822 791
rect 6312 553 6358 1000
rect 6682 757 6728 1100
rect 6682 723 6688 757
rect 6722 723 6728 757
rect 6682 711 6728 723
rect 6818 757 6864 769
rect 6818 723 6824 757
rect 6858 723 6864 757
rect 6312 519 6318 553
rect 6352 519 6358 553
rect 6312 507 6358 519
rect 6516 553 6562 565
rect 6516 519 6522 553
rect 6556 519 6562 553
rect 5776 152 5782 328
rect 5816 152 5822 328
rect 5776 140 5822 152
rect 6018 328 6064 340
rect 6018 152 6024 328
rect 6058 152 6064 328
rect 6018 82 6064 152
rect 6146 328 6434 340
rect 6146 152 6152 328
rect 6186 152 6394 328
rect 6428 152 6434 328
rect 6146 140 6434 152
rect 6516 328 6562 519
rect 6516 152 6522 328
rect 6556 152 6562 328
rect 6516 140 6562 152
rect 6818 328 6864 723
rect 6962 432 7008 1100
rect 6908 426 7008 432
rect 6908 374 6914 426
rect 6966 417 7008 426
rect 6986 383 7008 417
rect 6966 374 7008 383
rect 6908 371 7008 374
rect 6908 368 6992 371
rect 6818 152 6824 328
rect 6858 152 6864 328
rect 6818 140 6864 152
rect 6946 328 6992 368
rect 6946 152 6952 328
rect 6986 152 6992 328
rect 6946 140 6992 152
rect 0 58 7030 82
rect 0 24 24 58
rect 7006 24 7030 58
rect 0 0 7030 24
<< via1 >>
rect 79 417 131 426
rect 79 383 88 417
rect 88 383 122 417
rect 122 383 131 417
rect 79 374 131 383
rect 2009 689 2061 698
rect 2009 655 2018 689
rect 2018 655 2052 689
rect 2052 655 2061 689
rect 2009 646 2061 655
rect 3039 757 3091 766
rect 3039 723 3048 757
rect 3048 723 3082 757
rect 3082 723 3091 757
rect 3039 714 3091 723
rect 2851 621 2903 630
rect 2851 587 2856 621
rect 2856 587 2898 621
rect 2898 587 2903 621
rect 2851 578 2903 587
rect 3199 621 3251 630
rect 3199 587 3208 621
rect 3208 587 3242 621
rect 3242 587 3251 621
rect 3199 578 3251 587
rect 6914 417 6966 426
rect 6914 383 6952 417
rect 6952 383 6966 417
rect 6914 374 6966 383
<< metal2 >>
rect 65 426 145 1440
rect 65 374 79 426
rect 131 374 145 426
rect 65 0 145 374
rect 1995 698 2075 1440
rect 1995 646 2009 698
rect 2061 646 2075 698
rect 1995 0 2075 646
rect 2837 630 2917 1440
rect 2837 578 2851 630
rect 2903 578 2917 630
rect 2837 0 2917 578
rect 3025 766 3105 1440
rect 3025 714 3039 766
rect 3091 714 3105 766
rect 3025 0 3105 714
rect 3185 630 3265 1440
rect 3185 578 3199 630
rect 3251 578 3265 630
rect 3185 0 3265 578
rect 6900 426 6980 1440
rect 6900 374 6914 426
rect 6966 374 6980 426
rect 6900 0 6980 374
<< labels >>
rlabel metal2 65 0 145 1440 0 CLK
rlabel metal2 1995 0 2075 1440 0 RN
rlabel metal2 2837 0 2917 1440 0 QB
rlabel metal2 3025 0 3105 1440 0 Q
rlabel metal2 3185 0 3265 1440 0 SN
rlabel metal2 6900 0 6980 1440 0 D
rlabel metal1 0 0 7030 82 0 AVSS
rlabel metal1 0 1358 7030 1440 0 AVDD
<< properties >>
string FIXED_BBOX 0 0 7030 1440
<< end >>
