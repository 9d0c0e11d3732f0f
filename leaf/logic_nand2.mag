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
rect 520 485 590 974
rect 520 451 538 485
rect 572 451 590 485
rect 520 340 590 451
rect 150 114 220 140
rect 520 114 590 140
<< polycont >>
rect 168 383 202 417
rect 538 451 572 485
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
rect 470 451 493 485
rect 527 451 538 485
rect 572 451 595 485
rect 65 383 88 417
rect 122 383 168 417
rect 202 383 225 417
rect 386 383 398 417
rect 432 383 602 417
rect 636 383 710 417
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
rect 493 451 527 485
rect 88 383 122 417
rect 398 383 432 417
rect 602 383 636 417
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
rect 661 1288 707 1358
rect 661 1012 667 1288
rect 701 1012 707 1288
rect 661 1000 707 1012
rect 73 426 137 432
rect 73 374 79 426
rect 131 374 137 426
rect 73 368 137 374
rect 392 417 438 1000
rect 478 494 542 500
rect 478 442 484 494
rect 536 442 542 494
rect 478 436 542 442
rect 638 429 702 432
rect 392 383 398 417
rect 432 383 438 417
rect 392 371 438 383
rect 596 426 702 429
rect 596 417 644 426
rect 596 383 602 417
rect 636 383 644 417
rect 596 374 644 383
rect 696 374 702 426
rect 596 368 702 374
rect 98 328 144 340
rect 98 152 104 328
rect 138 152 144 328
rect 98 82 144 152
rect 226 328 514 340
rect 226 152 232 328
rect 266 152 474 328
rect 508 152 514 328
rect 226 140 514 152
rect 596 328 642 368
rect 596 152 602 328
rect 636 152 642 328
rect 596 140 642 152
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
rect 484 485 536 494
rect 484 451 493 485
rect 493 451 527 485
rect 527 451 536 485
rect 484 442 536 451
rect 644 374 696 426
<< metal2 >>
rect 65 426 145 1440
rect 65 374 79 426
rect 131 374 145 426
rect 65 0 145 374
rect 470 494 550 1440
rect 470 442 484 494
rect 536 442 550 494
rect 470 0 550 442
rect 630 426 710 1440
rect 630 374 644 426
rect 696 374 710 426
rect 630 0 710 374
<< labels >>
rlabel metal2 65 0 145 1440 0 B
rlabel metal2 470 0 550 1440 0 A
rlabel metal2 630 0 710 1440 0 Y
rlabel metal1 0 0 740 82 0 AVSS
rlabel metal1 0 1358 740 1440 0 AVDD
<< properties >>
string FIXED_BBOX 0 0 740 1440
<< end >>
