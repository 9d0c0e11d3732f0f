magic
tech sky130A
magscale 1 2
timestamp 1798000619
<< checkpaint >>
rect -1500 -2382 1500 2378
<< nwell >>
rect -240 -1122 240 1118
<< pmoslvt >>
rect -35 -1036 35 964
<< pdiff >>
rect -93 952 -35 964
rect -93 -1024 -81 952
rect -47 -1024 -35 952
rect -93 -1036 -35 -1024
rect 35 952 93 964
rect 35 -1024 47 952
rect 81 -1024 93 952
rect 35 -1036 93 -1024
<< pdiffc >>
rect -81 -1024 -47 952
rect 47 -1024 81 952
<< poly >>
rect -35 1045 35 1061
rect -35 1011 -19 1045
rect 19 1011 35 1045
rect -35 964 35 1011
rect -35 -1062 35 -1036
<< polycont >>
rect -19 1011 19 1045
<< locali >>
rect -35 1011 -19 1045
rect 19 1011 35 1045
rect -81 952 -47 968
rect -81 -1040 -47 -1024
rect 47 952 81 968
rect 47 -1040 81 -1024
<< viali >>
rect -19 1011 19 1045
rect -81 -1024 -47 952
rect 47 -1024 81 952
<< metal1 >>
rect -183 1045 87 1051
rect -183 1011 -19 1045
rect 19 1011 87 1045
rect -183 1005 87 1011
rect -183 -1036 -137 1005
rect -87 952 87 1005
rect -87 -1024 -81 952
rect -47 900 47 952
rect -47 -1024 -41 900
rect -87 -1036 -41 -1024
rect 41 -1024 47 900
rect 81 -1024 87 952
rect 41 -1036 87 -1024
<< labels >>
rlabel metal1 -87 -1036 -41 964 0 TIE
<< properties >>
string FIXED_BBOX -240 -1122 240 1118
<< end >>
