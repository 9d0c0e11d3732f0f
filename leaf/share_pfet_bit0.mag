magic
tech sky130A
magscale 1 2
timestamp 1797998748
<< checkpaint >>
rect -1760 -2455 1760 1429
<< nwell >>
rect -500 -1191 500 169
<< pmoslvt >>
rect -400 -87 400 15
<< pdiff >>
rect -458 3 -400 15
rect -458 -75 -446 3
rect -412 -75 -400 3
rect -458 -87 -400 -75
rect 400 3 458 15
rect 400 -75 412 3
rect 446 -75 458 3
rect 400 -87 458 -75
<< pdiffc >>
rect -446 -75 -412 3
rect 412 -75 446 3
<< poly >>
rect -400 96 400 112
rect -400 62 -384 96
rect 384 62 400 96
rect -400 15 400 62
rect -400 -113 400 -87
<< polycont >>
rect -384 62 384 96
<< locali >>
rect -400 62 -384 96
rect 384 62 400 96
rect -446 3 -412 19
rect -446 -91 -412 -75
rect 412 3 446 19
rect 412 -91 446 -75
<< viali >>
rect -384 62 384 96
rect -446 -75 -412 3
rect 412 -75 446 3
<< metal1 >>
rect -396 96 396 102
rect -396 62 -384 96
rect 384 62 396 96
rect -396 56 396 62
rect -452 3 -406 15
rect -452 -75 -446 3
rect -412 -75 -406 3
rect -452 -1105 -406 -75
rect -30 -1105 30 56
rect 406 3 452 15
rect 406 -75 412 3
rect 446 -75 452 3
rect 406 -1105 452 -75
<< labels >>
rlabel metal1 -452 -1105 -406 15 0 S
rlabel metal1 406 -1105 452 15 0 D
rlabel metal1 -30 -1105 30 102 0 G
<< properties >>
string FIXED_BBOX -500 -1191 500 169
<< end >>
