magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1360 1417 1360 1448
rect -1418 -2071 1418 1417
<< nmoslvt >>
rect -100 -131 100 69
<< ndiff >>
rect -158 57 -100 69
rect -158 -119 -146 57
rect -112 -119 -100 57
rect -158 -131 -100 -119
rect 100 57 158 69
rect 100 -119 112 57
rect 146 -119 158 57
rect 100 -131 158 -119
<< ndiffc >>
rect -146 -119 -112 57
rect 112 -119 146 57
<< poly >>
rect -100 141 100 157
rect -100 107 -84 141
rect 84 107 100 141
rect -100 69 100 107
rect -100 -157 100 -131
<< polycont >>
rect -84 107 84 141
<< locali >>
rect -100 107 -84 141
rect 84 107 100 141
rect -146 57 -112 73
rect -146 -135 -112 -119
rect 112 57 146 73
rect 112 -135 146 -119
<< viali >>
rect -84 107 84 141
rect -146 -119 -112 57
rect 112 -119 146 57
<< metal1 >>
rect -96 141 96 147
rect -96 107 -84 141
rect 84 107 96 141
rect -96 101 96 107
rect -152 57 -106 69
rect -152 -119 -146 57
rect -112 -119 -106 57
rect -152 -811 -106 -119
rect -30 -811 30 101
rect 106 57 152 69
rect 106 -119 112 57
rect 146 -119 152 57
rect 106 -811 152 -119
<< labels >>
rlabel metal1 -152 -811 -106 69 0 S
rlabel metal1 106 -811 152 69 0 D
rlabel metal1 -30 -811 30 147 0 G
<< properties >>
string FIXED_BBOX -200 -897 200 223
<< end >>
