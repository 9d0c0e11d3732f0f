magic
tech sky130A
magscale 1 2
timestamp 1798000619
<< checkpaint >>
rect -1329 -2976 1329 2976
<< xpolycontact >>
rect -69 1284 69 1716
rect -69 -1716 69 -1284
<< xpolyres >>
rect -69 -1284 69 1284
<< viali >>
rect -53 1301 53 1698
rect -53 -1698 53 -1301
<< metal1 >>
rect -59 1698 59 1710
rect -59 1301 -53 1698
rect 53 1301 59 1698
rect -59 1289 59 1301
rect -59 -1301 59 -1289
rect -59 -1698 -53 -1301
rect 53 -1698 59 -1301
rect -59 -1710 59 -1698
<< labels >>
rlabel metal1 -59 1289 59 1710 0 A
rlabel metal1 -59 -1710 59 -1289 0 B
<< properties >>
string FIXED_BBOX -120 -1776 120 1776
<< end >>
