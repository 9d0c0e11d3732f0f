magic
tech sky130A
magscale 1 2
timestamp 1798044112
<< checkpaint >>
rect -1760 -2102 1760 1778
<< nwell >>
rect -500 -842 500 518
<< pmoslvt >>
rect -400 -436 400 364
<< pdiff >>
rect -458 352 -400 364
rect -458 -424 -446 352
rect -412 -424 -400 352
rect -458 -436 -400 -424
rect 400 352 458 364
rect 400 -424 412 352
rect 446 -424 458 352
rect 400 -436 458 -424
<< pdiffc >>
rect -446 -424 -412 352
rect 412 -424 446 352
<< poly >>
rect -400 445 400 461
rect -400 411 -384 445
rect 384 411 400 445
rect -400 364 400 411
rect -400 -462 400 -436
<< polycont >>
rect -384 411 384 445
<< locali >>
rect -400 411 -384 445
rect 384 411 400 445
rect -446 352 -412 368
rect -446 -440 -412 -424
rect 412 352 446 368
rect 412 -440 446 -424
<< viali >>
rect -384 411 384 445
rect -446 -424 -412 352
rect 412 -424 446 352
<< metal1 >>
rect -396 445 396 451
rect -396 411 -384 445
rect 384 411 396 445
rect -396 405 396 411
rect -452 352 -406 364
rect -452 -424 -446 352
rect -412 -424 -406 352
rect -452 -756 -406 -424
rect -30 -756 30 405
rect 406 352 452 364
rect 406 -424 412 352
rect 446 -424 452 352
rect 406 -756 452 -424
<< labels >>
rlabel metal1 -452 -756 -406 364 0 S
rlabel metal1 406 -756 452 364 0 D
rlabel metal1 -30 -756 30 451 0 G
<< properties >>
string FIXED_BBOX -500 -842 500 518
<< end >>
