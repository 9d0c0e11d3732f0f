magic
tech sky130A
magscale 1 2
timestamp 1798047653
<< checkpaint >>
rect -3360 -2460 3360 1420
<< nwell >>
rect -300 -1200 300 160
<< pmoslvt >>
rect -200 -78 200 6
<< pdiff >>
rect -258 -6 -200 6
rect -258 -66 -246 -6
rect -212 -66 -200 -6
rect -258 -78 -200 -66
rect 200 -6 258 6
rect 200 -66 212 -6
rect 246 -66 258 -6
rect 200 -78 258 -66
<< pdiffc >>
rect -246 -66 -212 -6
rect 212 -66 246 -6
<< poly >>
rect -200 87 200 103
rect -200 53 -184 87
rect 184 53 200 87
rect -200 6 200 53
rect -200 -104 200 -78
<< polycont >>
rect -184 53 184 87
<< locali >>
rect -200 53 -184 87
rect 184 53 200 87
rect -246 -6 -212 10
rect -246 -82 -212 -66
rect 212 -6 246 10
rect 212 -82 246 -66
<< viali >>
rect -184 53 184 87
rect -246 -66 -212 -6
rect 212 -66 246 -6
<< metal1 >>
rect -196 87 196 93
rect -196 53 -184 87
rect 184 53 196 87
rect -196 47 196 53
rect -252 -6 -206 6
rect -252 -66 -246 -6
rect -212 -66 -206 -6
rect -252 -1114 -206 -66
rect -30 -1114 30 47
rect 206 -6 252 6
rect 206 -66 212 -6
rect 246 -66 252 -6
rect 206 -1114 252 -66
<< labels >>
rlabel metal1 -252 -1114 -206 6 0 S
rlabel metal1 206 -1114 252 6 0 D
rlabel metal1 -30 -1114 30 93 0 G
<< properties >>
string FIXED_BBOX -300 -1200 300 160
<< end >>
