magic
tech sky130A
magscale 1 2
timestamp 1798026561
<< checkpaint >>
rect -1460 -3340 1460 1420
<< nwell >>
rect -200 -2080 200 160
<< pmoslvt >>
rect -100 -78 100 6
<< pdiff >>
rect -158 -6 -100 6
rect -158 -66 -146 -6
rect -112 -66 -100 -6
rect -158 -78 -100 -66
rect 100 -6 158 6
rect 100 -66 112 -6
rect 146 -66 158 -6
rect 100 -78 158 -66
<< pdiffc >>
rect -146 -66 -112 -6
rect 112 -66 146 -6
<< poly >>
rect -100 87 100 103
rect -100 53 -84 87
rect 84 53 100 87
rect -100 6 100 53
rect -100 -104 100 -78
<< polycont >>
rect -84 53 84 87
<< locali >>
rect -100 53 -84 87
rect 84 53 100 87
rect -146 -6 -112 10
rect -146 -82 -112 -66
rect 112 -6 146 10
rect 112 -82 146 -66
<< viali >>
rect -84 53 84 87
rect -146 -66 -112 -6
rect 112 -66 146 -6
<< metal1 >>
rect -96 87 96 93
rect -96 53 -84 87
rect 84 53 96 87
rect -96 47 96 53
rect -152 -6 -106 6
rect -152 -66 -146 -6
rect -112 -66 -106 -6
rect -152 -1994 -106 -66
rect -30 -1994 30 47
rect 106 -6 152 6
rect 106 -66 112 -6
rect 146 -66 152 -6
rect 106 -1994 152 -66
<< labels >>
rlabel metal1 -152 -1994 -106 6 0 S
rlabel metal1 106 -1994 152 6 0 D
rlabel metal1 -30 -1994 30 93 0 G
<< properties >>
string FIXED_BBOX -200 -2080 200 160
<< end >>
