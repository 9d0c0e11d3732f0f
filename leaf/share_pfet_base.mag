magic
tech sky130A
magscale 1 2
timestamp 1797997695
<< checkpaint >>
rect -1760 -1945 1760 1965
<< nwell >>
rect -500 -655 500 705
rect -494 -685 494 -655
<< pmoslvt >>
rect -400 -623 400 551
<< pdiff >>
rect -458 539 -400 551
rect -458 -611 -446 539
rect -412 -611 -400 539
rect -458 -623 -400 -611
rect 400 539 458 551
rect 400 -611 412 539
rect 446 -611 458 539
rect 400 -623 458 -611
<< pdiffc >>
rect -446 -611 -412 539
rect 412 -611 446 539
<< poly >>
rect -400 632 400 648
rect -400 598 -384 632
rect 384 598 400 632
rect -400 551 400 598
rect -400 -649 400 -623
<< polycont >>
rect -384 598 384 632
<< locali >>
rect -400 598 -384 632
rect 384 598 400 632
rect -446 539 -412 555
rect -446 -627 -412 -611
rect 412 539 446 555
rect 412 -627 446 -611
<< viali >>
rect -384 598 384 632
rect -446 -611 -412 539
rect 412 -611 446 539
<< metal1 >>
rect -396 632 396 638
rect -396 598 -384 632
rect 384 598 396 632
rect -396 592 396 598
rect -452 539 -406 551
rect -452 -611 -446 539
rect -412 -611 -406 539
rect -30 -569 30 592
rect 406 539 452 551
rect -452 -623 -406 -611
rect 406 -611 412 539
rect 446 -611 452 539
rect 406 -623 452 -611
<< labels >>
rlabel metal1 -452 -569 -406 551 0 S
rlabel metal1 406 -569 452 551 0 D
rlabel metal1 -30 -569 30 638 0 G
<< properties >>
string FIXED_BBOX -500 -655 500 705
<< end >>
