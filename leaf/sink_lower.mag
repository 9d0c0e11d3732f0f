magic
tech sky130A
magscale 1 2
timestamp 1797997694
<< checkpaint >>
rect -1660 2117 1660 2148
rect -1718 -3771 1718 2117
<< nmoslvt >>
rect -400 -831 400 769
<< ndiff >>
rect -458 757 -400 769
rect -458 -819 -446 757
rect -412 -819 -400 757
rect -458 -831 -400 -819
rect 400 757 458 769
rect 400 -819 412 757
rect 446 -819 458 757
rect 400 -831 458 -819
<< ndiffc >>
rect -446 -819 -412 757
rect 412 -819 446 757
<< poly >>
rect -400 841 400 857
rect -400 807 -384 841
rect 384 807 400 841
rect -400 769 400 807
rect -400 -857 400 -831
<< polycont >>
rect -384 807 384 841
<< locali >>
rect -400 807 -384 841
rect 384 807 400 841
rect -446 757 -412 773
rect -446 -835 -412 -819
rect 412 757 446 773
rect 412 -835 446 -819
<< viali >>
rect -384 807 384 841
rect -446 -819 -412 757
rect 412 -819 446 757
<< metal1 >>
rect -396 841 396 847
rect -396 807 -384 841
rect 384 807 396 841
rect -396 801 396 807
rect -452 757 -406 769
rect -452 -819 -446 757
rect -412 -819 -406 757
rect -452 -2511 -406 -819
rect -30 -2511 30 801
rect 406 757 452 769
rect 406 -819 412 757
rect 446 -819 452 757
rect 406 -2511 452 -819
<< labels >>
rlabel metal1 -452 -2511 -406 769 0 S
rlabel metal1 406 -2511 452 769 0 D
rlabel metal1 -30 -2511 30 847 0 G
<< properties >>
string FIXED_BBOX -500 -2597 500 923
<< end >>
