magic
tech sky130A
magscale 1 2
timestamp 1798026561
<< checkpaint >>
rect -1360 1717 1360 1748
rect -1418 1498 1418 1717
rect -2060 1467 2060 1498
rect -2118 1317 2118 1467
rect -2118 -2117 2488 1317
rect 97882 -2117 102488 1317
rect -2112 -3291 2482 -2117
<< nmoslvt >>
rect -800 -331 800 -31
rect 970 -831 1170 -31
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
rect 912 -819 924 -43
rect 958 -819 970 -43
rect 912 -831 970 -819
rect 1170 -43 1228 -31
rect 1170 -819 1182 -43
rect 1216 -819 1228 -43
rect 1170 -831 1228 -819
<< ndiffc >>
rect -846 -319 -812 -43
rect 812 -319 846 -43
rect 924 -819 958 -43
rect 1182 -819 1216 -43
<< poly >>
rect -800 41 800 57
rect -800 7 -784 41
rect 784 7 800 41
rect -800 -31 800 7
rect 970 41 1170 57
rect 970 7 986 41
rect 1154 7 1170 41
rect 970 -31 1170 7
rect -800 -357 800 -331
rect 970 -857 1170 -831
<< polycont >>
rect -784 7 784 41
rect 986 7 1154 41
<< locali >>
rect -800 7 -784 41
rect 784 7 800 41
rect 970 7 986 41
rect 1154 7 1170 41
rect -846 -43 -812 -27
rect -846 -335 -812 -319
rect 812 -43 846 -27
rect 812 -335 846 -319
rect 924 -43 958 -27
rect 924 -835 958 -819
rect 1182 -43 1216 -27
rect 1182 -835 1216 -819
<< viali >>
rect -784 7 784 41
rect 986 7 1154 41
rect -846 -319 -812 -43
rect 812 -319 846 -43
rect 924 -819 958 -43
rect 1182 -819 1216 -43
<< metal1 >>
rect -796 41 1166 47
rect -796 7 -784 41
rect 784 7 986 41
rect 1154 7 1166 41
rect -796 1 1166 7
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
rect 918 -819 924 -77
rect 958 -819 964 -43
rect 918 -831 964 -819
rect 1176 -43 1222 -31
rect 1176 -819 1182 -43
rect 1216 -819 1222 -43
rect 1176 -2031 1222 -819
<< labels >>
rlabel metal1 -852 -2031 -806 -31 0 S
rlabel metal1 1176 -2031 1222 -31 0 D
rlabel metal1 -30 -2031 30 47 0 G
<< properties >>
string FIXED_BBOX -893 -2117 1258 123
<< end >>
