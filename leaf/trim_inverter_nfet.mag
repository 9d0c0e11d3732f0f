magic
tech sky130A
magscale 1 2
timestamp 1798026561
<< checkpaint >>
rect -1295 1349 1295 1390
rect -1443 1306 1330 1349
rect -1443 1302 1341 1306
rect -1443 -1333 1353 1302
rect -1443 -3249 1347 -1333
<< nmoslvt >>
rect -35 -73 35 11
<< ndiff >>
rect -93 -1 -35 11
rect -93 -61 -81 -1
rect -47 -61 -35 -1
rect -93 -73 -35 -61
rect 35 -1 93 11
rect 35 -61 47 -1
rect 81 -61 93 -1
rect 35 -73 93 -61
<< ndiffc >>
rect -81 -61 -47 -1
rect 47 -61 81 -1
<< poly >>
rect -35 83 35 99
rect -35 49 -19 83
rect 19 49 35 83
rect -35 11 35 49
rect -35 -99 35 -73
<< polycont >>
rect -19 49 19 83
<< locali >>
rect -35 49 -19 83
rect 19 49 35 83
rect -81 -1 -47 15
rect -81 -77 -47 -61
rect 47 -1 81 15
rect 47 -77 81 -61
<< viali >>
rect -19 49 19 83
rect -81 -61 -47 -1
rect 47 -61 81 -1
<< metal1 >>
rect -183 83 70 89
rect -183 49 -19 83
rect 19 49 70 83
rect -183 43 70 49
rect -183 -1989 -137 43
rect -87 -1 -41 11
rect -87 -61 -81 -1
rect -47 -61 -41 -1
rect -87 -1989 -41 -61
rect 41 -1 87 11
rect 41 -61 47 -1
rect 81 -61 87 -1
rect 41 -1989 87 -61
<< labels >>
rlabel metal1 -87 -1989 -41 11 0 S
rlabel metal1 41 -1989 87 11 0 D
rlabel metal1 -183 -1989 -137 89 0 G
<< properties >>
string FIXED_BBOX -240 -2075 240 165
<< end >>
