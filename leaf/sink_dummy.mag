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
rect -452 841 452 847
rect -452 807 -384 841
rect 384 807 452 841
rect -452 757 452 807
rect -452 -819 -446 757
rect -412 705 412 757
rect -412 -819 -406 705
rect -452 -2511 -406 -819
rect -30 -2511 30 705
rect 406 -819 412 705
rect 446 -819 452 757
rect 406 -2511 452 -819
<< labels >>
rlabel metal1 -452 -2511 -406 769 0 TIE
<< properties >>
string FIXED_BBOX -500 -2597 500 923
<< end >>
