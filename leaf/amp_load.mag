magic
tech sky130A
magscale 1 2
timestamp 1798044112
<< checkpaint >>
rect -1760 -2402 1760 1478
<< nwell >>
rect -500 -1142 500 218
<< pmoslvt >>
rect -400 -136 400 64
<< pdiff >>
rect -458 52 -400 64
rect -458 -124 -446 52
rect -412 -124 -400 52
rect -458 -136 -400 -124
rect 400 52 458 64
rect 400 -124 412 52
rect 446 -124 458 52
rect 400 -136 458 -124
<< pdiffc >>
rect -446 -124 -412 52
rect 412 -124 446 52
<< poly >>
rect -400 145 400 161
rect -400 111 -384 145
rect 384 111 400 145
rect -400 64 400 111
rect -400 -162 400 -136
<< polycont >>
rect -384 111 384 145
<< locali >>
rect -400 111 -384 145
rect 384 111 400 145
rect -446 52 -412 68
rect -446 -140 -412 -124
rect 412 52 446 68
rect 412 -140 446 -124
<< viali >>
rect -384 111 384 145
rect -446 -124 -412 52
rect 412 -124 446 52
<< metal1 >>
rect -396 145 396 151
rect -396 111 -384 145
rect 384 111 396 145
rect -396 105 396 111
rect -452 52 -406 64
rect -452 -124 -446 52
rect -412 -124 -406 52
rect -452 -1056 -406 -124
rect -30 -1056 30 105
rect 406 52 452 64
rect 406 -124 412 52
rect 446 -124 452 52
rect 406 -1056 452 -124
<< labels >>
rlabel metal1 -452 -1056 -406 64 0 S
rlabel metal1 406 -1056 452 64 0 D
rlabel metal1 -30 -1056 30 151 0 G
<< properties >>
string FIXED_BBOX -500 -1142 500 218
<< end >>
