magic
tech sky130A
magscale 1 2
timestamp 1797975940
<< checkpaint >>
rect -1460 -2882 1460 1878
<< nwell >>
rect -200 -1622 200 618
<< pmoslvt >>
rect -99 -536 -29 464
rect 29 -536 99 464
<< pdiff >>
rect -157 452 -99 464
rect -157 -524 -145 452
rect -111 -524 -99 452
rect -157 -536 -99 -524
rect -29 452 29 464
rect -29 -524 -17 452
rect 17 -524 29 452
rect -29 -536 29 -524
rect 99 452 157 464
rect 99 -524 111 452
rect 145 -524 157 452
rect 99 -536 157 -524
<< pdiffc >>
rect -145 -524 -111 452
rect -17 -524 17 452
rect 111 -524 145 452
<< poly >>
rect -99 545 -29 561
rect -99 511 -83 545
rect -45 511 -29 545
rect -99 464 -29 511
rect 29 545 99 561
rect 29 511 45 545
rect 83 511 99 545
rect 29 464 99 511
rect -99 -562 -29 -536
rect 29 -562 99 -536
<< polycont >>
rect -83 511 -45 545
rect 45 511 83 545
<< locali >>
rect -99 511 -83 545
rect -45 511 -29 545
rect 29 511 45 545
rect 83 511 99 545
rect -145 452 -111 468
rect -145 -540 -111 -524
rect -17 452 17 468
rect -17 -540 17 -524
rect 111 452 145 468
rect 111 -540 145 -524
<< viali >>
rect -83 511 -45 545
rect 45 511 83 545
rect -145 -524 -111 452
rect -17 -524 17 452
rect 111 -524 145 452
<< metal1 >>
rect -95 545 95 551
rect -95 511 -83 545
rect -45 511 45 545
rect 83 511 95 545
rect -95 505 95 511
rect -151 452 -105 464
rect -151 -524 -145 452
rect -111 -524 -105 452
rect -151 -630 -105 -524
rect -23 452 23 464
rect -23 -524 -17 452
rect 17 -524 23 452
rect -23 -536 23 -524
rect 105 452 151 464
rect 105 -524 111 452
rect 145 -524 151 452
rect 105 -630 151 -524
rect -151 -680 151 -630
<< labels >>
rlabel metal1 -151 -680 151 -630 0 S
rlabel metal1 -23 -536 23 464 0 D
rlabel metal1 -95 505 95 551 0 G
<< properties >>
string FIXED_BBOX -200 -1622 200 618
<< end >>
