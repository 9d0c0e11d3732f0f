magic
tech sky130A
magscale 1 2
timestamp 1797997695
<< checkpaint >>
rect -1760 -2399 1760 1481
<< nwell >>
rect -500 -1139 500 221
<< pmoslvt >>
rect -400 -140 400 67
<< pdiff >>
rect -458 55 -400 67
rect -458 -127 -446 55
rect -412 -127 -400 55
rect -458 -140 -400 -127
rect 400 55 458 67
rect 400 -127 412 55
rect 446 -127 458 55
rect 400 -140 458 -127
<< pdiffc >>
rect -446 -127 -412 55
rect 412 -127 446 55
<< poly >>
rect -400 148 400 164
rect -400 114 -384 148
rect 384 114 400 148
rect -400 67 400 114
rect -400 -166 400 -140
<< polycont >>
rect -384 114 384 148
<< locali >>
rect -400 114 -384 148
rect 384 114 400 148
rect -446 55 -412 71
rect -446 -143 -412 -127
rect 412 55 446 71
rect 412 -143 446 -127
<< viali >>
rect -384 114 384 148
rect -446 -127 -412 55
rect 412 -127 446 55
<< metal1 >>
rect -396 148 396 154
rect -396 114 -384 148
rect 384 114 396 148
rect -396 108 396 114
rect -452 55 -406 67
rect -452 -127 -446 55
rect -412 -127 -406 55
rect -452 -1053 -406 -127
rect -30 -1053 30 108
rect 406 55 452 67
rect 406 -127 412 55
rect 446 -127 452 55
rect 406 -1053 452 -127
<< labels >>
rlabel metal1 -452 -1053 -406 67 0 S
rlabel metal1 406 -1053 452 67 0 D
rlabel metal1 -30 -1053 30 154 0 G
<< properties >>
string FIXED_BBOX -500 -1139 500 221
<< end >>
