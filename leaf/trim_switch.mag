magic
tech sky130A
magscale 1 2
timestamp 1798026561
<< checkpaint >>
rect -1295 1407 1295 1448
rect -1443 1364 1330 1407
rect -1443 1360 1341 1364
rect -1443 -1391 1353 1360
rect -1443 -3191 1347 -1391
<< nmoslvt >>
rect -35 -131 35 69
<< ndiff >>
rect -93 57 -35 69
rect -93 -119 -81 57
rect -47 -119 -35 57
rect -93 -131 -35 -119
rect 35 57 93 69
rect 35 -119 47 57
rect 81 -119 93 57
rect 35 -131 93 -119
<< ndiffc >>
rect -81 -119 -47 57
rect 47 -119 81 57
<< poly >>
rect -35 141 35 157
rect -35 107 -19 141
rect 19 107 35 141
rect -35 69 35 107
rect -35 -157 35 -131
<< polycont >>
rect -19 107 19 141
<< locali >>
rect -35 107 -19 141
rect 19 107 35 141
rect -81 57 -47 73
rect -81 -135 -47 -119
rect 47 57 81 73
rect 47 -135 81 -119
<< viali >>
rect -19 107 19 141
rect -81 -119 -47 57
rect 47 -119 81 57
<< metal1 >>
rect -183 141 70 147
rect -183 107 -19 141
rect 19 107 70 141
rect -183 101 70 107
rect -183 -1931 -137 101
rect -87 57 -41 69
rect -87 -119 -81 57
rect -47 -119 -41 57
rect -87 -1931 -41 -119
rect 41 57 87 69
rect 41 -119 47 57
rect 81 -119 87 57
rect 41 -1931 87 -119
<< labels >>
rlabel metal1 -87 -1931 -41 69 0 S
rlabel metal1 41 -1931 87 69 0 D
rlabel metal1 -183 -1931 -137 147 0 G
<< properties >>
string FIXED_BBOX -240 -2017 240 223
<< end >>
