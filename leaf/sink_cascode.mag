magic
tech sky130A
magscale 1 2
timestamp 1797994098
<< checkpaint >>
rect -1360 2064 1360 2148
rect -1406 2060 1406 2064
rect -1418 -2091 1418 2060
rect -1412 -2171 1412 -2091
<< nmoslvt >>
rect -100 -831 100 769
<< ndiff >>
rect -158 757 -100 769
rect -158 -819 -146 757
rect -112 -819 -100 757
rect -158 -831 -100 -819
rect 100 757 158 769
rect 100 -819 112 757
rect 146 -819 158 757
rect 100 -831 158 -819
<< ndiffc >>
rect -146 -819 -112 757
rect 112 -819 146 757
<< poly >>
rect -100 841 100 857
rect -100 807 -84 841
rect 84 807 100 841
rect -100 769 100 807
rect -100 -857 100 -831
<< polycont >>
rect -84 807 84 841
<< locali >>
rect -100 807 -84 841
rect 84 807 100 841
rect -146 757 -112 773
rect -146 -835 -112 -819
rect 112 757 146 773
rect 112 -835 146 -819
<< viali >>
rect -84 807 84 841
rect -146 -819 -112 757
rect 112 -819 146 757
<< metal1 >>
rect -96 841 96 847
rect -96 807 -84 841
rect 84 807 96 841
rect -96 801 96 807
rect -152 757 -106 769
rect -152 -819 -146 757
rect -112 -819 -106 757
rect -152 -911 -106 -819
rect -30 -911 30 801
rect 106 757 152 769
rect 106 -819 112 757
rect 146 -819 152 757
rect 106 -911 152 -819
<< labels >>
rlabel metal1 -152 -911 -106 769 0 S
rlabel metal1 106 -911 152 769 0 D
rlabel metal1 -30 -911 30 847 0 G
<< properties >>
string FIXED_BBOX -200 -997 200 923
<< end >>
