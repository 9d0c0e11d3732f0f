magic
tech sky130A
magscale 1 2
timestamp 1798026561
<< checkpaint >>
rect -1660 1306 1660 1390
rect -1706 1302 1706 1306
rect -1718 -1333 1718 1302
rect -1712 -3249 1712 -1333
<< nmoslvt >>
rect -400 -73 400 11
<< ndiff >>
rect -458 -1 -400 11
rect -458 -61 -446 -1
rect -412 -61 -400 -1
rect -458 -73 -400 -61
rect 400 -1 458 11
rect 400 -61 412 -1
rect 446 -61 458 -1
rect 400 -73 458 -61
<< ndiffc >>
rect -446 -61 -412 -1
rect 412 -61 446 -1
<< poly >>
rect -400 83 400 99
rect -400 49 -384 83
rect 384 49 400 83
rect -400 11 400 49
rect -400 -99 400 -73
<< polycont >>
rect -384 49 384 83
<< locali >>
rect -400 49 -384 83
rect 384 49 400 83
rect -446 -1 -412 15
rect -446 -77 -412 -61
rect 412 -1 446 15
rect 412 -77 446 -61
<< viali >>
rect -384 49 384 83
rect -446 -61 -412 -1
rect 412 -61 446 -1
<< metal1 >>
rect -396 83 396 89
rect -396 49 -384 83
rect 384 49 396 83
rect -396 43 396 49
rect -452 -1 -406 11
rect -452 -61 -446 -1
rect -412 -61 -406 -1
rect -452 -1989 -406 -61
rect -30 -1989 30 43
rect 406 -1 452 11
rect 406 -61 412 -1
rect 446 -61 452 -1
rect 406 -1989 452 -61
<< labels >>
rlabel metal1 -452 -1989 -406 11 0 S
rlabel metal1 406 -1989 452 11 0 D
rlabel metal1 -30 -1989 30 89 0 G
<< properties >>
string FIXED_BBOX -500 -2075 500 165
<< end >>
