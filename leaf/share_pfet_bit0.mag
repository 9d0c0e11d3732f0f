magic
tech sky130A
magscale 1 2
timestamp 1797997695
<< checkpaint >>
rect -1760 -2455 1760 1425
<< nwell >>
rect -500 -1195 500 165
<< pmoslvt >>
rect -400 -83 400 11
<< pdiff >>
rect -458 -1 -400 11
rect -458 -71 -446 -1
rect -412 -71 -400 -1
rect -458 -83 -400 -71
rect 400 -1 458 11
rect 400 -71 412 -1
rect 446 -71 458 -1
rect 400 -83 458 -71
<< pdiffc >>
rect -446 -71 -412 -1
rect 412 -71 446 -1
<< poly >>
rect -400 92 400 108
rect -400 58 -384 92
rect 384 58 400 92
rect -400 11 400 58
rect -400 -109 400 -83
<< polycont >>
rect -384 58 384 92
<< locali >>
rect -400 58 -384 92
rect 384 58 400 92
rect -446 -1 -412 15
rect -446 -87 -412 -71
rect 412 -1 446 15
rect 412 -87 446 -71
<< viali >>
rect -384 58 384 92
rect -446 -71 -412 -1
rect 412 -71 446 -1
<< metal1 >>
rect -396 92 396 98
rect -396 58 -384 92
rect 384 58 396 92
rect -396 52 396 58
rect -452 -1 -406 11
rect -452 -71 -446 -1
rect -412 -71 -406 -1
rect -452 -1109 -406 -71
rect -30 -1109 30 52
rect 406 -1 452 11
rect 406 -71 412 -1
rect 446 -71 452 -1
rect 406 -1109 452 -71
<< labels >>
rlabel metal1 -452 -1109 -406 11 0 S
rlabel metal1 406 -1109 452 11 0 D
rlabel metal1 -30 -1109 30 98 0 G
<< properties >>
string FIXED_BBOX -500 -1195 500 165
<< end >>
