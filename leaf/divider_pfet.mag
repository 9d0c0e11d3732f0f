magic
tech sky130A
magscale 1 2
timestamp 1798044112
<< checkpaint >>
rect -3360 -2460 3360 1420
<< nwell >>
rect -2100 -1200 2100 160
<< pmoslvt >>
rect -2000 -78 2000 6
<< pdiff >>
rect -2058 -6 -2000 6
rect -2058 -66 -2046 -6
rect -2012 -66 -2000 -6
rect -2058 -78 -2000 -66
rect 2000 -6 2058 6
rect 2000 -66 2012 -6
rect 2046 -66 2058 -6
rect 2000 -78 2058 -66
<< pdiffc >>
rect -2046 -66 -2012 -6
rect 2012 -66 2046 -6
<< poly >>
rect -2000 87 2000 103
rect -2000 53 -1984 87
rect 1984 53 2000 87
rect -2000 6 2000 53
rect -2000 -104 2000 -78
<< polycont >>
rect -1984 53 1984 87
<< locali >>
rect -2000 53 -1984 87
rect 1984 53 2000 87
rect -2046 -6 -2012 10
rect -2046 -82 -2012 -66
rect 2012 -6 2046 10
rect 2012 -82 2046 -66
<< viali >>
rect -1984 53 1984 87
rect -2046 -66 -2012 -6
rect 2012 -66 2046 -6
<< metal1 >>
rect -1996 87 1996 93
rect -1996 53 -1984 87
rect 1984 53 1996 87
rect -1996 47 1996 53
rect -2052 -6 -2006 6
rect -2052 -66 -2046 -6
rect -2012 -66 -2006 -6
rect -2052 -1114 -2006 -66
rect -30 -1114 30 47
rect 2006 -6 2052 6
rect 2006 -66 2012 -6
rect 2046 -66 2052 -6
rect 2006 -1114 2052 -66
<< labels >>
rlabel metal1 -2052 -1114 -2006 6 0 S
rlabel metal1 2006 -1114 2052 6 0 D
rlabel metal1 -30 -1114 30 93 0 G
<< properties >>
string FIXED_BBOX -2100 -1200 2100 160
<< end >>
