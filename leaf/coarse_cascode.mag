magic
tech sky130A
magscale 1 2
timestamp 1798044112
<< checkpaint >>
rect -1500 -2002 1500 1878
<< nwell >>
rect -240 -742 240 618
<< pmoslvt >>
rect -35 -536 35 464
<< pdiff >>
rect -93 452 -35 464
rect -93 -524 -81 452
rect -47 -524 -35 452
rect -93 -536 -35 -524
rect 35 452 93 464
rect 35 -524 47 452
rect 81 -524 93 452
rect 35 -536 93 -524
<< pdiffc >>
rect -81 -524 -47 452
rect 47 -524 81 452
<< poly >>
rect -35 545 35 561
rect -35 511 -19 545
rect 19 511 35 545
rect -35 464 35 511
rect -35 -562 35 -536
<< polycont >>
rect -19 511 19 545
<< locali >>
rect -35 511 -19 545
rect 19 511 35 545
rect -81 452 -47 468
rect -81 -540 -47 -524
rect 47 452 81 468
rect 47 -540 81 -524
<< viali >>
rect -19 511 19 545
rect -81 -524 -47 452
rect 47 -524 81 452
<< metal1 >>
rect -183 545 70 551
rect -183 511 -19 545
rect 19 511 70 545
rect -183 505 70 511
rect -183 -656 -137 505
rect -87 452 -41 464
rect -87 -524 -81 452
rect -47 -524 -41 452
rect -87 -656 -41 -524
rect 41 452 87 464
rect 41 -524 47 452
rect 81 -524 87 452
rect 41 -656 87 -524
<< labels >>
rlabel metal1 -87 -656 -41 464 0 S
rlabel metal1 41 -656 87 464 0 D
rlabel metal1 -183 -656 -137 551 0 G
<< properties >>
string FIXED_BBOX -240 -742 240 618
<< end >>
