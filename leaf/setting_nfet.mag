magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1295 1517 1295 1548
rect -1443 -1971 1353 1517
<< nmoslvt >>
rect -35 -231 35 169
<< ndiff >>
rect -93 157 -35 169
rect -93 -219 -81 157
rect -47 -219 -35 157
rect -93 -231 -35 -219
rect 35 157 93 169
rect 35 -219 47 157
rect 81 -219 93 157
rect 35 -231 93 -219
<< ndiffc >>
rect -81 -219 -47 157
rect 47 -219 81 157
<< poly >>
rect -35 241 35 257
rect -35 207 -19 241
rect 19 207 35 241
rect -35 169 35 207
rect -35 -257 35 -231
<< polycont >>
rect -19 207 19 241
<< locali >>
rect -35 207 -19 241
rect 19 207 35 241
rect -81 157 -47 173
rect -81 -235 -47 -219
rect 47 157 81 173
rect 47 -235 81 -219
<< viali >>
rect -19 207 19 241
rect -81 -219 -47 157
rect 47 -219 81 157
<< metal1 >>
rect -183 241 70 247
rect -183 207 -19 241
rect 19 207 70 241
rect -183 201 70 207
rect -183 -711 -137 201
rect -87 157 -41 169
rect -87 -219 -81 157
rect -47 -219 -41 157
rect -87 -711 -41 -219
rect 41 157 87 169
rect 41 -219 47 157
rect 81 -219 87 157
rect 41 -711 87 -219
<< labels >>
rlabel metal1 -87 -711 -41 169 0 S
rlabel metal1 41 -711 87 169 0 D
rlabel metal1 -183 -711 -137 247 0 G
<< properties >>
string FIXED_BBOX -240 -797 240 323
<< end >>
