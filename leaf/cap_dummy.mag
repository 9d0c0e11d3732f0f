magic
tech sky130A
magscale 1 2
timestamp 1797975940
<< checkpaint >>
rect -1260 -1260 2860 2860
<< metal3 >>
rect 0 76 1600 1600
rect 0 12 768 76
rect 832 12 1600 76
rect 0 0 1600 12
<< via3 >>
rect 768 12 832 76
<< mimcap >>
rect 108 1452 1492 1492
rect 108 148 148 1452
rect 1452 148 1492 1452
rect 108 108 1492 148
<< mimcapcontact >>
rect 148 148 1452 1452
<< metal4 >>
rect 147 1452 1453 1453
rect 147 148 148 1452
rect 1452 148 1453 1452
rect 147 147 1453 148
rect 767 76 833 147
rect 767 12 768 76
rect 832 12 833 76
rect 767 11 833 12
<< labels >>
rlabel metal4 147 147 1453 1453 0 TOP
rlabel metal3 0 0 1600 1600 0 BOTTOM
<< properties >>
string FIXED_BBOX 0 0 1600 1600
<< end >>
