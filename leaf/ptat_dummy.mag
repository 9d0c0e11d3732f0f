magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1460 1517 1460 1548
rect -1518 -1971 1518 1517
<< nmoslvt >>
rect -200 -231 200 169
<< ndiff >>
rect -258 157 -200 169
rect -258 -219 -246 157
rect -212 -219 -200 157
rect -258 -231 -200 -219
rect 200 157 258 169
rect 200 -219 212 157
rect 246 -219 258 157
rect 200 -231 258 -219
<< ndiffc >>
rect -246 -219 -212 157
rect 212 -219 246 157
<< poly >>
rect -200 241 200 257
rect -200 207 -184 241
rect 184 207 200 241
rect -200 169 200 207
rect -200 -257 200 -231
<< polycont >>
rect -184 207 184 241
<< locali >>
rect -200 207 -184 241
rect 184 207 200 241
rect -246 157 -212 173
rect -246 -235 -212 -219
rect 212 157 246 173
rect 212 -235 246 -219
<< viali >>
rect -184 207 184 241
rect -246 -219 -212 157
rect 212 -219 246 157
<< metal1 >>
rect -252 241 252 247
rect -252 207 -184 241
rect 184 207 252 241
rect -252 157 252 207
rect -252 -219 -246 157
rect -212 105 212 157
rect -212 -219 -206 105
rect -252 -711 -206 -219
rect -30 -711 30 105
rect 206 -219 212 105
rect 246 -219 252 157
rect 206 -711 252 -219
<< labels >>
rlabel metal1 -252 -711 -206 169 0 TIE
<< properties >>
string FIXED_BBOX -300 -797 300 323
<< end >>
