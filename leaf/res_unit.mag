magic
tech sky130A
magscale 1 2
timestamp 1797993158
<< checkpaint >>
rect -1329 -1876 1329 1876
<< xpolycontact >>
rect -69 184 69 616
rect -69 -616 69 -184
<< xpolyres >>
rect -69 -184 69 184
<< viali >>
rect -53 201 53 598
rect -53 -598 53 -201
<< metal1 >>
rect -59 598 59 610
rect -59 201 -53 598
rect 53 201 59 598
rect -59 189 59 201
rect -59 -201 59 -189
rect -59 -598 -53 -201
rect 53 -598 59 -201
rect -59 -610 59 -598
<< labels >>
rlabel metal1 -59 189 59 610 0 A
rlabel metal1 -59 -610 59 -189 0 B
<< properties >>
string FIXED_BBOX -120 -676 120 676
<< end >>
