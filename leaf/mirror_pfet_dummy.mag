magic
tech sky130A
magscale 1 2
timestamp 1798011843
<< checkpaint >>
rect -1560 -2342 1560 2178
<< nwell >>
rect -240 664 240 718
rect -244 -698 244 664
rect -240 -1042 240 -698
<< pmoslvt >>
rect -150 -636 150 564
<< pdiff >>
rect -208 552 -150 564
rect -208 -624 -196 552
rect -162 -624 -150 552
rect -208 -636 -150 -624
rect 150 -452 208 564
rect 150 -624 162 -452
rect 196 -624 208 -452
rect 150 -636 208 -624
<< pdiffc >>
rect -196 -624 -162 552
rect 162 -624 196 -452
<< poly >>
rect -150 645 150 661
rect -150 611 -134 645
rect 134 611 150 645
rect -150 564 150 611
rect -150 -662 150 -636
<< polycont >>
rect -134 611 134 645
<< locali >>
rect -150 611 -134 645
rect 134 611 150 645
rect -196 552 -162 568
rect -196 -640 -162 -624
rect 162 -452 196 -436
rect 162 -640 196 -624
<< viali >>
rect -134 611 134 645
rect -196 -624 -162 552
rect 162 -624 196 -452
<< metal1 >>
rect -202 645 202 651
rect -202 611 -134 645
rect 134 611 202 645
rect -202 552 202 611
rect -202 -624 -196 552
rect -162 500 202 552
rect -162 -624 -156 500
rect -202 -956 -156 -624
rect 156 -452 202 500
rect 156 -624 162 -452
rect 196 -624 202 -452
rect 156 -956 202 -624
<< labels >>
rlabel metal1 -202 -956 -156 564 0 TIE
<< properties >>
string FIXED_BBOX -240 -1042 240 718
<< end >>
