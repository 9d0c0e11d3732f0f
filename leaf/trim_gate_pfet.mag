magic
tech sky130A
magscale 1 2
timestamp 1798026561
<< checkpaint >>
rect -1760 -3340 1760 1420
<< nwell >>
rect -500 -2080 500 160
<< pmoslvt >>
rect -400 -78 400 6
<< pdiff >>
rect -458 -6 -400 6
rect -458 -66 -446 -6
rect -412 -66 -400 -6
rect -458 -78 -400 -66
rect 400 -6 458 6
rect 400 -66 412 -6
rect 446 -66 458 -6
rect 400 -78 458 -66
<< pdiffc >>
rect -446 -66 -412 -6
rect 412 -66 446 -6
<< poly >>
rect -400 87 400 103
rect -400 53 -384 87
rect 384 53 400 87
rect -400 6 400 53
rect -400 -104 400 -78
<< polycont >>
rect -384 53 384 87
<< locali >>
rect -400 53 -384 87
rect 384 53 400 87
rect -446 -6 -412 10
rect -446 -82 -412 -66
rect 412 -6 446 10
rect 412 -82 446 -66
<< viali >>
rect -384 53 384 87
rect -446 -66 -412 -6
rect 412 -66 446 -6
<< metal1 >>
rect -396 87 396 93
rect -396 53 -384 87
rect 384 53 396 87
rect -396 47 396 53
rect -452 -6 -406 6
rect -452 -66 -446 -6
rect -412 -66 -406 -6
rect -452 -1994 -406 -66
rect -30 -1994 30 47
rect 406 -6 452 6
rect 406 -66 412 -6
rect 446 -66 452 -6
rect 406 -1994 452 -66
<< labels >>
rlabel metal1 -452 -1994 -406 6 0 S
rlabel metal1 406 -1994 452 6 0 D
rlabel metal1 -30 -1994 30 93 0 G
<< properties >>
string FIXED_BBOX -500 -2080 500 160
<< end >>
