magic
tech sky130A
magscale 1 2
timestamp 1798011843
<< checkpaint >>
rect -1329 -3176 1329 3176
<< xpolycontact >>
rect -69 1484 69 1916
rect -69 -1916 69 -1484
<< xpolyres >>
rect -69 -1484 69 1484
<< viali >>
rect -53 1501 53 1898
rect -53 -1898 53 -1501
<< metal1 >>
rect -59 1898 59 1910
rect -59 1501 -53 1898
rect 53 1501 59 1898
rect -59 1489 59 1501
rect -59 -1501 59 -1489
rect -59 -1898 -53 -1501
rect 53 -1898 59 -1501
rect -59 -1910 59 -1898
<< labels >>
rlabel metal1 -59 1489 59 1910 0 A
rlabel metal1 -59 -1910 59 -1489 0 B
<< properties >>
string FIXED_BBOX -120 -1976 120 1976
<< end >>
