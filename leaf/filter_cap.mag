magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -2360 -2002 2360 1878
<< nwell >>
rect -1100 -742 1100 618
<< pmoslvt >>
rect -1000 -536 1000 464
<< pdiff >>
rect -1058 452 -1000 464
rect -1058 -524 -1046 452
rect -1012 -524 -1000 452
rect -1058 -536 -1000 -524
rect 1000 452 1058 464
rect 1000 -524 1012 452
rect 1046 -524 1058 452
rect 1000 -536 1058 -524
<< pdiffc >>
rect -1046 -524 -1012 452
rect 1012 -524 1046 452
<< poly >>
rect -1000 545 1000 561
rect -1000 511 -984 545
rect 984 511 1000 545
rect -1000 464 1000 511
rect -1000 -562 1000 -536
<< polycont >>
rect -984 511 984 545
<< locali >>
rect -1000 511 -984 545
rect 984 511 1000 545
rect -1046 452 -1012 468
rect -1046 -540 -1012 -524
rect 1012 452 1046 468
rect 1012 -540 1046 -524
<< viali >>
rect -984 511 984 545
rect -1046 -524 -1012 452
rect 1012 -524 1046 452
<< metal1 >>
rect -996 545 996 551
rect -996 511 -984 545
rect 984 511 996 545
rect -996 505 996 511
rect -1052 452 -1006 464
rect -1052 -524 -1046 452
rect -1012 -524 -1006 452
rect -1052 -656 -1006 -524
rect -30 -656 30 505
rect 1006 452 1052 464
rect 1006 -524 1012 452
rect 1046 -524 1052 452
rect 1006 -656 1052 -524
<< labels >>
rlabel metal1 -1052 -656 -1006 464 0 S
rlabel metal1 1006 -656 1052 464 0 D
rlabel metal1 -30 -656 30 551 0 G
<< properties >>
string FIXED_BBOX -1100 -742 1100 618
<< end >>
