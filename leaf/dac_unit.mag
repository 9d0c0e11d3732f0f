magic
tech sky130A
magscale 1 2
timestamp 1798044112
<< checkpaint >>
rect -1660 2117 1660 2148
rect -1718 1498 1718 2117
rect -2060 1467 2060 1498
rect -2118 1317 2118 1467
rect -2118 -2917 3088 1317
rect 97882 -2917 103088 1317
rect -2118 -3291 3082 -2917
<< nmoslvt >>
rect -800 -331 800 -31
rect 970 -1631 1770 -31
<< ndiff >>
rect -858 -43 -800 -31
rect -858 -319 -846 -43
rect -812 -319 -800 -43
rect -858 -331 -800 -319
rect 800 -43 858 -31
rect 800 -319 812 -43
rect 846 -319 858 -43
rect 800 -331 858 -319
rect 912 -43 970 -31
rect 912 -1619 924 -43
rect 958 -1619 970 -43
rect 912 -1631 970 -1619
rect 1770 -43 1828 -31
rect 1770 -1619 1782 -43
rect 1816 -1619 1828 -43
rect 1770 -1631 1828 -1619
<< ndiffc >>
rect -846 -319 -812 -43
rect 812 -319 846 -43
rect 924 -1619 958 -43
rect 1782 -1619 1816 -43
<< poly >>
rect -800 41 800 57
rect -800 7 -784 41
rect 784 7 800 41
rect -800 -31 800 7
rect 970 41 1770 57
rect 970 7 986 41
rect 1754 7 1770 41
rect 970 -31 1770 7
rect -800 -357 800 -331
rect 970 -1657 1770 -1631
<< polycont >>
rect -784 7 784 41
rect 986 7 1754 41
<< locali >>
rect -800 7 -784 41
rect 784 7 800 41
rect 970 7 986 41
rect 1754 7 1770 41
rect -846 -43 -812 -27
rect -846 -335 -812 -319
rect 812 -43 846 -27
rect 812 -335 846 -319
rect 924 -43 958 -27
rect 924 -1635 958 -1619
rect 1782 -43 1816 -27
rect 1782 -1635 1816 -1619
<< viali >>
rect -784 7 784 41
rect 986 7 1754 41
rect -846 -319 -812 -43
rect 812 -319 846 -43
rect 924 -1619 958 -43
rect 1782 -1619 1816 -43
<< metal1 >>
rect -796 41 1766 47
rect -796 7 -784 41
rect 784 7 986 41
rect 1754 7 1766 41
rect -796 1 1766 7
rect -852 -43 -806 -31
rect -852 -319 -846 -43
rect -812 -319 -806 -43
rect -852 -2031 -806 -319
rect -30 -2031 30 1
rect 806 -43 964 -31
rect 806 -319 812 -43
rect 846 -77 924 -43
rect 846 -319 852 -77
rect 806 -331 852 -319
rect 918 -1619 924 -77
rect 958 -1619 964 -43
rect 918 -1631 964 -1619
rect 1776 -43 1822 -31
rect 1776 -1619 1782 -43
rect 1816 -1619 1822 -43
rect 1776 -2031 1822 -1619
<< labels >>
rlabel metal1 -852 -2031 -806 -31 0 S
rlabel metal1 1776 -2031 1822 -31 0 D
rlabel metal1 -30 -2031 30 47 0 G
<< properties >>
string FIXED_BBOX -893 -2117 1858 123
<< end >>
