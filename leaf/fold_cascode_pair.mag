magic
tech sky130A
magscale 1 2
timestamp 1798011843
<< checkpaint >>
rect -1310 2117 1310 2148
rect -1526 -2491 1447 2117
<< nmoslvt >>
rect -129 -831 -29 769
rect 29 -831 129 769
<< ndiff >>
rect -187 757 -129 769
rect -187 -819 -175 757
rect -141 -819 -129 757
rect -187 -831 -129 -819
rect -29 757 29 769
rect -29 -819 -17 757
rect 17 -819 29 757
rect -29 -831 29 -819
rect 129 757 187 769
rect 129 -819 141 757
rect 175 -819 187 757
rect 129 -831 187 -819
<< ndiffc >>
rect -175 -819 -141 757
rect -17 -819 17 757
rect 141 -819 175 757
<< poly >>
rect -129 841 -29 857
rect -129 807 -113 841
rect -45 807 -29 841
rect -129 769 -29 807
rect 29 841 129 857
rect 29 807 45 841
rect 113 807 129 841
rect 29 769 129 807
rect -129 -857 -29 -831
rect 29 -857 129 -831
<< polycont >>
rect -113 807 -45 841
rect 45 807 113 841
<< locali >>
rect -129 807 -113 841
rect -45 807 -29 841
rect 29 807 45 841
rect 113 807 129 841
rect -175 757 -141 773
rect -175 -835 -141 -819
rect -17 757 17 773
rect -17 -835 17 -819
rect 141 757 175 773
rect 141 -835 175 -819
<< viali >>
rect -113 807 -45 841
rect 45 807 113 841
rect -175 -819 -141 757
rect -17 -819 17 757
rect 141 -819 175 757
<< metal1 >>
rect -266 841 125 847
rect -266 807 -113 841
rect -45 807 45 841
rect 113 807 125 841
rect -266 801 125 807
rect -266 -1231 -220 801
rect -181 757 -135 769
rect -181 -819 -175 757
rect -141 -819 -135 757
rect -181 -1185 -135 -819
rect -23 757 23 769
rect -23 -819 -17 757
rect 17 -819 23 757
rect -23 -831 23 -819
rect 135 757 181 769
rect 135 -819 141 757
rect 175 -819 181 757
rect 135 -1185 181 -819
rect -181 -1231 181 -1185
<< labels >>
rlabel metal1 -181 -1231 -135 769 0 S
rlabel metal1 -23 -831 23 769 0 D
rlabel metal1 -266 -1231 -220 847 0 G
<< properties >>
string FIXED_BBOX -300 -1317 300 923
<< end >>
