magic
tech sky130A
magscale 1 2
timestamp 1798044112
<< checkpaint >>
rect -1760 1378 1760 1778
rect -1760 -2102 1999 1378
rect -1487 -3382 1999 -2102
rect 98611 -2158 101999 1324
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
rect -452 445 452 451
rect -452 411 -384 445
rect 384 411 452 445
rect -452 352 452 411
rect -452 -424 -446 352
rect -412 300 412 352
rect -412 -424 -406 300
rect -452 -756 -406 -424
rect -30 -756 30 300
rect 406 -424 412 300
rect 446 -424 452 352
rect 406 -756 452 -424
<< labels >>
rlabel metal1 -452 -756 -406 364 0 TIE
<< properties >>
string FIXED_BBOX -500 -842 500 518
<< end >>
