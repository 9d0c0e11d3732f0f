magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1760 -2302 1760 1578
<< nwell >>
rect -500 -1042 500 318
<< pmoslvt >>
rect -400 -236 400 164
<< pdiff >>
rect -458 152 -400 164
rect -458 -224 -446 152
rect -412 -224 -400 152
rect -458 -236 -400 -224
rect 400 152 458 164
rect 400 -224 412 152
rect 446 -224 458 152
rect 400 -236 458 -224
<< pdiffc >>
rect -446 -224 -412 152
rect 412 -224 446 152
<< poly >>
rect -400 245 400 261
rect -400 211 -384 245
rect 384 211 400 245
rect -400 164 400 211
rect -400 -262 400 -236
<< polycont >>
rect -384 211 384 245
<< locali >>
rect -400 211 -384 245
rect 384 211 400 245
rect -446 152 -412 168
rect -446 -240 -412 -224
rect 412 152 446 168
rect 412 -240 446 -224
<< viali >>
rect -384 211 384 245
rect -446 -224 -412 152
rect 412 -224 446 152
<< metal1 >>
rect -452 245 452 251
rect -452 211 -384 245
rect 384 211 452 245
rect -452 152 452 211
rect -452 -224 -446 152
rect -412 100 412 152
rect -412 -224 -406 100
rect -452 -956 -406 -224
rect -30 -956 30 100
rect 406 -224 412 100
rect 446 -224 452 152
rect 406 -956 452 -224
<< labels >>
rlabel metal1 -452 -956 -406 164 0 TIE
<< properties >>
string FIXED_BBOX -500 -1042 500 318
<< end >>
