magic
tech sky130A
magscale 1 2
timestamp 1798000619
<< checkpaint >>
rect -1310 2117 1310 2148
rect -1443 2107 1368 2117
rect -1447 -2491 1368 2107
<< nmoslvt >>
rect -50 -831 50 769
<< ndiff >>
rect -108 757 -50 769
rect -108 -819 -96 757
rect -62 -819 -50 757
rect -108 -831 -50 -819
rect 50 757 108 769
rect 50 -819 62 757
rect 96 -819 108 757
rect 50 -831 108 -819
<< ndiffc >>
rect -96 -819 -62 757
rect 62 -819 96 757
<< poly >>
rect -50 841 50 857
rect -50 807 -34 841
rect 34 807 50 841
rect -50 769 50 807
rect -50 -857 50 -831
<< polycont >>
rect -34 807 34 841
<< locali >>
rect -50 807 -34 841
rect 34 807 50 841
rect -96 757 -62 773
rect -96 -835 -62 -819
rect 62 757 96 773
rect 62 -835 96 -819
<< viali >>
rect -34 807 34 841
rect -96 -819 -62 757
rect 62 -819 96 757
<< metal1 >>
rect -187 841 70 847
rect -187 807 -34 841
rect 34 807 70 841
rect -187 801 70 807
rect -187 -1231 -141 801
rect -102 757 -56 769
rect -102 -819 -96 757
rect -62 -819 -56 757
rect -102 -1231 -56 -819
rect 56 757 102 769
rect 56 -819 62 757
rect 96 -819 102 757
rect 56 -1231 102 -819
<< labels >>
rlabel metal1 -102 -1231 -56 769 0 S
rlabel metal1 56 -1231 102 769 0 D
rlabel metal1 -187 -1231 -141 847 0 G
<< properties >>
string FIXED_BBOX -240 -1317 240 923
<< end >>
