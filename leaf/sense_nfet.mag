magic
tech sky130A
magscale 1 2
timestamp 1797997694
<< checkpaint >>
rect -1660 1517 1660 1548
rect -1718 -1971 1718 1517
<< nmoslvt >>
rect -400 -231 400 169
<< ndiff >>
rect -458 157 -400 169
rect -458 -219 -446 157
rect -412 -219 -400 157
rect -458 -231 -400 -219
rect 400 157 458 169
rect 400 -219 412 157
rect 446 -219 458 157
rect 400 -231 458 -219
<< ndiffc >>
rect -446 -219 -412 157
rect 412 -219 446 157
<< poly >>
rect -400 241 400 257
rect -400 207 -384 241
rect 384 207 400 241
rect -400 169 400 207
rect -400 -257 400 -231
<< polycont >>
rect -384 207 384 241
<< locali >>
rect -400 207 -384 241
rect 384 207 400 241
rect -446 157 -412 173
rect -446 -235 -412 -219
rect 412 157 446 173
rect 412 -235 446 -219
<< viali >>
rect -384 207 384 241
rect -446 -219 -412 157
rect 412 -219 446 157
<< metal1 >>
rect -396 241 396 247
rect -396 207 -384 241
rect 384 207 396 241
rect -396 201 396 207
rect -452 157 -406 169
rect -452 -219 -446 157
rect -412 -219 -406 157
rect -452 -711 -406 -219
rect -30 -711 30 201
rect 406 157 452 169
rect 406 -219 412 157
rect 446 -219 452 157
rect 406 -711 452 -219
<< labels >>
rlabel metal1 -452 -711 -406 169 0 S
rlabel metal1 406 -711 452 169 0 D
rlabel metal1 -30 -711 30 247 0 G
<< properties >>
string FIXED_BBOX -500 -797 500 323
<< end >>
