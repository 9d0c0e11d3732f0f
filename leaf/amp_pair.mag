magic
tech sky130A
magscale 1 2
timestamp 1798044112
<< checkpaint >>
rect -1460 1464 1460 1548
rect -1506 1460 1506 1464
rect -1518 -1491 1518 1460
rect -1512 -1971 1512 -1491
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
rect -196 241 196 247
rect -196 207 -184 241
rect 184 207 196 241
rect -196 201 196 207
rect -252 157 -206 169
rect -252 -219 -246 157
rect -212 -219 -206 157
rect -252 -711 -206 -219
rect -30 -711 30 201
rect 206 157 252 169
rect 206 -219 212 157
rect 246 -219 252 157
rect 206 -711 252 -219
<< labels >>
rlabel metal1 -252 -711 -206 169 0 S
rlabel metal1 206 -711 252 169 0 D
rlabel metal1 -30 -711 30 247 0 G
<< properties >>
string FIXED_BBOX -300 -797 300 323
<< end >>
