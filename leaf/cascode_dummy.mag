magic
tech sky130A
magscale 1 2
timestamp 1797975940
<< checkpaint >>
rect -1560 -2382 1560 2378
<< nwell >>
rect -300 -1122 300 1118
<< pmoslvt >>
rect -200 -1036 200 964
<< pdiff >>
rect -258 952 -200 964
rect -258 -1024 -246 952
rect -212 -1024 -200 952
rect -258 -1036 -200 -1024
rect 200 952 258 964
rect 200 -1024 212 952
rect 246 -1024 258 952
rect 200 -1036 258 -1024
<< pdiffc >>
rect -246 -1024 -212 952
rect 212 -1024 246 952
<< poly >>
rect -200 1045 200 1061
rect -200 1011 -184 1045
rect 184 1011 200 1045
rect -200 964 200 1011
rect -200 -1062 200 -1036
<< polycont >>
rect -184 1011 184 1045
<< locali >>
rect -200 1011 -184 1045
rect 184 1011 200 1045
rect -246 952 -212 968
rect -246 -1040 -212 -1024
rect 212 952 246 968
rect 212 -1040 246 -1024
<< viali >>
rect -184 1011 184 1045
rect -246 -1024 -212 952
rect 212 -1024 246 952
<< metal1 >>
rect -252 1045 252 1051
rect -252 1011 -184 1045
rect 184 1011 252 1045
rect -252 952 252 1011
rect -252 -1024 -246 952
rect -212 900 212 952
rect -212 -1024 -206 900
rect -252 -1036 -206 -1024
rect 206 -1024 212 900
rect 246 -1024 252 952
rect 206 -1036 252 -1024
<< labels >>
rlabel metal1 -252 -1036 -206 964 0 TIE
<< properties >>
string FIXED_BBOX -300 -1122 300 1118
<< end >>
