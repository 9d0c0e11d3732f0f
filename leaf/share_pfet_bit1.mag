magic
tech sky130A
magscale 1 2
timestamp 1797998748
<< checkpaint >>
rect -1760 -2399 1760 1492
<< nwell >>
rect -500 -1128 500 232
<< pmoslvt >>
rect -400 -150 400 78
<< pdiff >>
rect -458 66 -400 78
rect -458 -138 -446 66
rect -412 -138 -400 66
rect -458 -150 -400 -138
rect 400 66 458 78
rect 400 -138 412 66
rect 446 -138 458 66
rect 400 -150 458 -138
<< pdiffc >>
rect -446 -138 -412 66
rect 412 -138 446 66
<< poly >>
rect -400 159 400 175
rect -400 125 -384 159
rect 384 125 400 159
rect -400 78 400 125
rect -400 -176 400 -150
<< polycont >>
rect -384 125 384 159
<< locali >>
rect -400 125 -384 159
rect 384 125 400 159
rect -446 66 -412 82
rect -446 -154 -412 -138
rect 412 66 446 82
rect 412 -154 446 -138
<< viali >>
rect -384 125 384 159
rect -446 -138 -412 66
rect 412 -138 446 66
<< metal1 >>
rect -396 159 396 165
rect -396 125 -384 159
rect 384 125 396 159
rect -396 119 396 125
rect -452 66 -406 78
rect -452 -138 -446 66
rect -412 -138 -406 66
rect -452 -1042 -406 -138
rect -30 -1042 30 119
rect 406 66 452 78
rect 406 -138 412 66
rect 446 -138 452 66
rect 406 -1042 452 -138
<< labels >>
rlabel metal1 -452 -1042 -406 78 0 S
rlabel metal1 406 -1042 452 78 0 D
rlabel metal1 -30 -1042 30 165 0 G
<< properties >>
string FIXED_BBOX -500 -1128 500 232
<< end >>
