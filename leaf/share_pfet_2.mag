magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1760 -2032 1760 1848
<< nwell >>
rect -500 -772 500 588
<< pmoslvt >>
rect -400 -506 400 434
<< pdiff >>
rect -458 422 -400 434
rect -458 -494 -446 422
rect -412 -494 -400 422
rect -458 -506 -400 -494
rect 400 422 458 434
rect 400 -494 412 422
rect 446 -494 458 422
rect 400 -506 458 -494
<< pdiffc >>
rect -446 -494 -412 422
rect 412 -494 446 422
<< poly >>
rect -400 515 400 531
rect -400 481 -384 515
rect 384 481 400 515
rect -400 434 400 481
rect -400 -532 400 -506
<< polycont >>
rect -384 481 384 515
<< locali >>
rect -400 481 -384 515
rect 384 481 400 515
rect -446 422 -412 438
rect -446 -510 -412 -494
rect 412 422 446 438
rect 412 -510 446 -494
<< viali >>
rect -384 481 384 515
rect -446 -494 -412 422
rect 412 -494 446 422
<< metal1 >>
rect -396 515 396 521
rect -396 481 -384 515
rect 384 481 396 515
rect -396 475 396 481
rect -452 422 -406 434
rect -452 -494 -446 422
rect -412 -494 -406 422
rect -452 -686 -406 -494
rect -30 -686 30 475
rect 406 422 452 434
rect 406 -494 412 422
rect 446 -494 452 422
rect 406 -686 452 -494
<< labels >>
rlabel metal1 -452 -686 -406 434 0 S
rlabel metal1 406 -686 452 434 0 D
rlabel metal1 -30 -686 30 521 0 G
<< properties >>
string FIXED_BBOX -500 -772 500 588
<< end >>
