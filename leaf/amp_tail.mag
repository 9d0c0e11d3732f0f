magic
tech sky130A
magscale 1 2
timestamp 1798044112
<< checkpaint >>
rect -2060 1306 2060 1390
rect -2106 1302 2106 1306
rect -2118 -1333 2118 1302
rect -2112 -2129 2112 -1333
<< nmoslvt >>
rect -800 -73 800 11
<< ndiff >>
rect -858 -1 -800 11
rect -858 -61 -846 -1
rect -812 -61 -800 -1
rect -858 -73 -800 -61
rect 800 -1 858 11
rect 800 -61 812 -1
rect 846 -61 858 -1
rect 800 -73 858 -61
<< ndiffc >>
rect -846 -61 -812 -1
rect 812 -61 846 -1
<< poly >>
rect -800 83 800 99
rect -800 49 -784 83
rect 784 49 800 83
rect -800 11 800 49
rect -800 -99 800 -73
<< polycont >>
rect -784 49 784 83
<< locali >>
rect -800 49 -784 83
rect 784 49 800 83
rect -846 -1 -812 15
rect -846 -77 -812 -61
rect 812 -1 846 15
rect 812 -77 846 -61
<< viali >>
rect -784 49 784 83
rect -846 -61 -812 -1
rect 812 -61 846 -1
<< metal1 >>
rect -796 83 796 89
rect -796 49 -784 83
rect 784 49 796 83
rect -796 43 796 49
rect -852 -1 -806 11
rect -852 -61 -846 -1
rect -812 -61 -806 -1
rect -852 -869 -806 -61
rect -30 -869 30 43
rect 806 -1 852 11
rect 806 -61 812 -1
rect 846 -61 852 -1
rect 806 -869 852 -61
<< labels >>
rlabel metal1 -852 -869 -806 11 0 S
rlabel metal1 806 -869 852 11 0 D
rlabel metal1 -30 -869 30 89 0 G
<< properties >>
string FIXED_BBOX -900 -955 900 165
<< end >>
