magic
tech sky130A
magscale 1 2
timestamp 1798018549
<< checkpaint >>
rect -1296 -1260 2036 2736
<< nwell >>
rect -36 520 776 1476
<< pmoslvt >>
rect 85 1000 285 1300
rect 455 1000 655 1300
<< nmoslvt >>
rect 150 140 220 340
rect 520 140 590 340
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
<< ndiffc >>
rect 104 152 138 328
rect 232 152 266 328
rect 474 152 508 328
rect 602 152 636 328
<< pdiffc >>
rect 39 1012 73 1288
rect 297 1012 331 1288
rect 409 1012 443 1288
rect 667 1012 701 1288
<< psubdiff >>
rect 0 58 740 82
rect 0 24 24 58
rect 716 24 740 58
rect 0 0 740 24
<< nsubdiff >>
rect 0 1416 740 1440
rect 0 1382 24 1416
rect 716 1382 740 1416
rect 0 1358 740 1382
<< psubdiffcont >>
rect 24 24 716 58
<< nsubdiffcont >>
rect 24 1382 716 1416
<< poly >>
rect 85 1300 285 1326
rect 455 1300 655 1326
rect 85 974 285 1000
rect 455 974 655 1000
rect 150 417 220 974
rect 150 383 168 417
rect 202 383 220 417
rect 150 340 220 383
rect 520 417 590 974
rect 520 383 538 417
rect 572 383 590 417
rect 520 340 590 383
rect 150 114 220 140
rect 520 114 590 140
<< polycont >>
rect 168 383 202 417
rect 538 383 572 417
<< locali >>
rect 0 1416 740 1440
rect 0 1382 24 1416
rect 716 1382 740 1416
rect 0 1358 740 1382
rect 39 1288 73 1304
rect 39 996 73 1012
rect 297 1288 331 1304
rect 297 996 331 1012
rect 409 1288 443 1304
rect 409 996 443 1012
rect 667 1288 701 1304
rect 667 996 701 1012
rect 451 451 474 485
rect 508 451 678 485
rect 712 451 724 485
rect 65 383 88 417
rect 122 383 168 417
rect 202 383 225 417
rect 295 383 318 417
rect 352 383 538 417
rect 572 383 595 417
rect 104 328 138 344
rect 104 136 138 152
rect 232 328 266 344
rect 232 136 266 152
rect 474 328 508 344
rect 474 136 508 152
rect 602 328 636 344
rect 602 136 636 152
rect 0 58 740 82
rect 0 24 24 58
rect 716 24 740 58
rect 0 0 740 24
<< viali >>
rect 24 1382 716 1416
rect 39 1012 73 1288
rect 297 1012 331 1288
rect 409 1012 443 1288
rect 667 1012 701 1288
rect 474 451 508 485
rect 678 451 712 485
rect 88 383 122 417
rect 318 383 352 417
rect 104 152 138 328
rect 232 152 266 328
rect 474 152 508 328
rect 602 152 636 328
rect 24 24 716 58
<< metal1 >>
rect 0 1416 740 1440
rect 0 1382 24 1416
rect 716 1382 740 1416
rect 0 1358 740 1382
rect 33 1288 79 1358
rect 33 1012 39 1288
rect 73 1012 79 1288
rect 33 1000 79 1012
rect 291 1288 449 1300
rect 291 1012 297 1288
rect 331 1012 409 1288
rect 443 1012 449 1288
rect 291 1000 449 1012
rect 661 1288 707 1300
rect 661 1012 667 1288
rect 701 1012 707 1288
rect 661 1010 707 1012
rect 661 1000 718 1010
rect 672 500 718 1000
rect 468 485 514 497
rect 468 451 474 485
rect 508 451 514 485
rect 73 426 137 432
rect 73 374 79 426
rect 131 374 137 426
rect 73 368 137 374
rect 303 426 367 432
rect 303 374 309 426
rect 361 374 367 426
rect 303 368 367 374
rect 468 340 514 451
rect 618 494 718 500
rect 618 442 624 494
rect 676 485 718 494
rect 676 451 678 485
rect 712 451 718 485
rect 676 442 718 451
rect 618 439 718 442
rect 618 436 682 439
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
rect 0 58 740 82
rect 0 24 24 58
rect 716 24 740 58
rect 0 0 740 24
<< via1 >>
rect 79 417 131 426
rect 79 383 88 417
rect 88 383 122 417
rect 122 383 131 417
rect 79 374 131 383
rect 309 417 361 426
rect 309 383 318 417
rect 318 383 352 417
rect 352 383 361 417
rect 309 374 361 383
rect 624 442 676 494
<< metal2 >>
rect 65 426 145 1440
rect 65 374 79 426
rect 131 374 145 426
rect 65 0 145 374
rect 295 426 375 1440
rect 295 374 309 426
rect 361 374 375 426
rect 295 0 375 374
rect 610 494 690 1440
rect 610 442 624 494
rect 676 442 690 494
rect 610 0 690 442
<< labels >>
rlabel metal2 65 0 145 1440 0 A
rlabel metal2 295 0 375 1440 0 B
rlabel metal2 610 0 690 1440 0 Y
rlabel metal1 0 0 740 82 0 AVSS
rlabel metal1 0 1358 740 1440 0 AVDD
<< properties >>
string FIXED_BBOX 0 0 740 1440
<< end >>
