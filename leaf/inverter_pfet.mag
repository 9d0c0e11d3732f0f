magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1500 -2402 1500 1478
<< nwell >>
rect -240 -1142 240 218
<< pmoslvt >>
rect -35 -136 35 64
<< pdiff >>
rect -93 52 -35 64
rect -93 -124 -81 52
rect -47 -124 -35 52
rect -93 -136 -35 -124
rect 35 52 93 64
rect 35 -124 47 52
rect 81 -124 93 52
rect 35 -136 93 -124
<< pdiffc >>
rect -81 -124 -47 52
rect 47 -124 81 52
<< poly >>
rect -35 145 35 161
rect -35 111 -19 145
rect 19 111 35 145
rect -35 64 35 111
rect -35 -162 35 -136
<< polycont >>
rect -19 111 19 145
<< locali >>
rect -35 111 -19 145
rect 19 111 35 145
rect -81 52 -47 68
rect -81 -140 -47 -124
rect 47 52 81 68
rect 47 -140 81 -124
<< viali >>
rect -19 111 19 145
rect -81 -124 -47 52
rect 47 -124 81 52
<< metal1 >>
rect -183 145 70 151
rect -183 111 -19 145
rect 19 111 70 145
rect -183 105 70 111
rect -183 -1056 -137 105
rect -87 52 -41 64
rect -87 -124 -81 52
rect -47 -124 -41 52
rect -87 -1056 -41 -124
rect 41 52 87 64
rect 41 -124 47 52
rect 81 -124 87 52
rect 41 -1056 87 -124
<< labels >>
rlabel metal1 -87 -1056 -41 64 0 S
rlabel metal1 41 -1056 87 64 0 D
rlabel metal1 -183 -1056 -137 151 0 G
<< properties >>
string FIXED_BBOX -240 -1142 240 218
<< end >>
