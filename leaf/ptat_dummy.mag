magic
tech sky130A
magscale 1 2
timestamp 1797997694
<< checkpaint >>
rect -1460 1517 1460 1548
rect -1518 1398 1518 1517
rect -1660 1367 1660 1398
rect -1718 -2121 1718 1367
<< nmoslvt >>
rect -400 -81 400 19
<< ndiff >>
rect -458 7 -400 19
rect -458 -69 -446 7
rect -412 -69 -400 7
rect -458 -81 -400 -69
rect 400 7 458 19
rect 400 -69 412 7
rect 446 -69 458 7
rect 400 -81 458 -69
<< ndiffc >>
rect -446 -69 -412 7
rect 412 -69 446 7
<< poly >>
rect -400 91 400 107
rect -400 57 -384 91
rect 384 57 400 91
rect -400 19 400 57
rect -400 -107 400 -81
<< polycont >>
rect -384 57 384 91
<< locali >>
rect -400 57 -384 91
rect 384 57 400 91
rect -446 7 -412 23
rect -446 -85 -412 -69
rect 412 7 446 23
rect 412 -85 446 -69
<< viali >>
rect -384 57 384 91
rect -446 -69 -412 7
rect 412 -69 446 7
<< metal1 >>
rect -452 91 452 97
rect -452 57 -384 91
rect 384 57 452 91
rect -452 7 452 57
rect -452 -69 -446 7
rect -412 -45 412 7
rect -412 -69 -406 -45
rect -452 -861 -406 -69
rect -30 -861 30 -45
rect 406 -69 412 -45
rect 446 -69 452 7
rect 406 -861 452 -69
<< labels >>
rlabel metal1 -452 -861 -406 19 0 TIE
<< properties >>
string FIXED_BBOX -500 -947 500 173
<< end >>
