magic
tech sky130A
magscale 1 2
timestamp 1797975940
<< checkpaint >>
rect -2160 -2382 2160 2378
<< nwell >>
rect -900 -1122 900 1118
<< pmoslvt >>
rect -800 -1036 800 964
<< pdiff >>
rect -858 952 -800 964
rect -858 -1024 -846 952
rect -812 -1024 -800 952
rect -858 -1036 -800 -1024
rect 800 952 858 964
rect 800 -1024 812 952
rect 846 -1024 858 952
rect 800 -1036 858 -1024
<< pdiffc >>
rect -846 -1024 -812 952
rect 812 -1024 846 952
<< poly >>
rect -800 1045 800 1061
rect -800 1011 -784 1045
rect 784 1011 800 1045
rect -800 964 800 1011
rect -800 -1062 800 -1036
<< polycont >>
rect -784 1011 784 1045
<< locali >>
rect -800 1011 -784 1045
rect 784 1011 800 1045
rect -846 952 -812 968
rect -846 -1040 -812 -1024
rect 812 952 846 968
rect 812 -1040 846 -1024
<< viali >>
rect -784 1011 784 1045
rect -846 -1024 -812 952
rect 812 -1024 846 952
<< metal1 >>
rect -852 1045 852 1051
rect -852 1011 -784 1045
rect 784 1011 852 1045
rect -852 952 852 1011
rect -852 -1024 -846 952
rect -812 900 812 952
rect -812 -1024 -806 900
rect -852 -1036 -806 -1024
rect 806 -1024 812 900
rect 846 -1024 852 952
rect 806 -1036 852 -1024
<< labels >>
rlabel metal1 -852 -1036 -806 964 0 TIE
<< properties >>
string FIXED_BBOX -900 -1122 900 1118
<< end >>
