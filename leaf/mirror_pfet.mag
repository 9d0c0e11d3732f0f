magic
tech sky130A
magscale 1 2
timestamp 1798000619
<< checkpaint >>
rect -1560 -2342 1560 2178
<< nwell >>
rect -300 -1082 300 918
<< pmoslvt >>
rect -200 -836 200 764
<< pdiff >>
rect -258 752 -200 764
rect -258 -824 -246 752
rect -212 -824 -200 752
rect -258 -836 -200 -824
rect 200 752 258 764
rect 200 -824 212 752
rect 246 -824 258 752
rect 200 -836 258 -824
<< pdiffc >>
rect -246 -824 -212 752
rect 212 -824 246 752
<< poly >>
rect -200 845 200 861
rect -200 811 -184 845
rect 184 811 200 845
rect -200 764 200 811
rect -200 -862 200 -836
<< polycont >>
rect -184 811 184 845
<< locali >>
rect -200 811 -184 845
rect 184 811 200 845
rect -246 752 -212 768
rect -246 -840 -212 -824
rect 212 752 246 768
rect 212 -840 246 -824
<< viali >>
rect -184 811 184 845
rect -246 -824 -212 752
rect 212 -824 246 752
<< metal1 >>
rect -196 845 196 851
rect -196 811 -184 845
rect 184 811 196 845
rect -196 805 196 811
rect -252 752 -206 764
rect -252 -824 -246 752
rect -212 -824 -206 752
rect -252 -996 -206 -824
rect -30 -996 30 805
rect 206 752 252 764
rect 206 -824 212 752
rect 246 -824 252 752
rect 206 -996 252 -824
<< labels >>
rlabel metal1 -252 -996 -206 764 0 S
rlabel metal1 206 -996 252 764 0 D
rlabel metal1 -30 -996 30 851 0 G
<< properties >>
string FIXED_BBOX -300 -1082 300 918
<< end >>
