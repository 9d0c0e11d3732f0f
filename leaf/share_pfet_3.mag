magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1760 -1972 1760 1908
<< nwell >>
rect -500 -712 500 648
<< pmoslvt >>
rect -400 -566 400 494
<< pdiff >>
rect -458 482 -400 494
rect -458 -554 -446 482
rect -412 -554 -400 482
rect -458 -566 -400 -554
rect 400 482 458 494
rect 400 -554 412 482
rect 446 -554 458 482
rect 400 -566 458 -554
<< pdiffc >>
rect -446 -554 -412 482
rect 412 -554 446 482
<< poly >>
rect -400 575 400 591
rect -400 541 -384 575
rect 384 541 400 575
rect -400 494 400 541
rect -400 -592 400 -566
<< polycont >>
rect -384 541 384 575
<< locali >>
rect -400 541 -384 575
rect 384 541 400 575
rect -446 482 -412 498
rect -446 -570 -412 -554
rect 412 482 446 498
rect 412 -570 446 -554
<< viali >>
rect -384 541 384 575
rect -446 -554 -412 482
rect 412 -554 446 482
<< metal1 >>
rect -396 575 396 581
rect -396 541 -384 575
rect 384 541 396 575
rect -396 535 396 541
rect -452 482 -406 494
rect -452 -554 -446 482
rect -412 -554 -406 482
rect -452 -626 -406 -554
rect -30 -626 30 535
rect 406 482 452 494
rect 406 -554 412 482
rect 446 -554 452 482
rect 406 -626 452 -554
<< labels >>
rlabel metal1 -452 -626 -406 494 0 S
rlabel metal1 406 -626 452 494 0 D
rlabel metal1 -30 -626 30 581 0 G
<< properties >>
string FIXED_BBOX -500 -712 500 648
<< end >>
