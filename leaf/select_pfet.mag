magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1460 -2402 1460 1478
<< nwell >>
rect -200 -1142 200 218
<< pmoslvt >>
rect -100 -136 100 64
<< pdiff >>
rect -158 52 -100 64
rect -158 -124 -146 52
rect -112 -124 -100 52
rect -158 -136 -100 -124
rect 100 52 158 64
rect 100 -124 112 52
rect 146 -124 158 52
rect 100 -136 158 -124
<< pdiffc >>
rect -146 -124 -112 52
rect 112 -124 146 52
<< poly >>
rect -100 145 100 161
rect -100 111 -84 145
rect 84 111 100 145
rect -100 64 100 111
rect -100 -162 100 -136
<< polycont >>
rect -84 111 84 145
<< locali >>
rect -100 111 -84 145
rect 84 111 100 145
rect -146 52 -112 68
rect -146 -140 -112 -124
rect 112 52 146 68
rect 112 -140 146 -124
<< viali >>
rect -84 111 84 145
rect -146 -124 -112 52
rect 112 -124 146 52
<< metal1 >>
rect -96 145 96 151
rect -96 111 -84 145
rect 84 111 96 145
rect -96 105 96 111
rect -152 52 -106 64
rect -152 -124 -146 52
rect -112 -124 -106 52
rect -152 -1056 -106 -124
rect -30 -1056 30 105
rect 106 52 152 64
rect 106 -124 112 52
rect 146 -124 152 52
rect 106 -1056 152 -124
<< labels >>
rlabel metal1 -152 -1056 -106 64 0 S
rlabel metal1 106 -1056 152 64 0 D
rlabel metal1 -30 -1056 30 151 0 G
<< properties >>
string FIXED_BBOX -200 -1142 200 218
<< end >>
