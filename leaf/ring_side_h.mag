magic
tech sky130A
magscale 1 2
timestamp 1798021163
<< checkpaint >>
rect -1260 -1260 1460 1342
<< psubdiff >>
rect 0 58 200 82
rect 0 24 33 58
rect 67 24 133 58
rect 167 24 200 58
rect 0 0 200 24
<< psubdiffcont >>
rect 33 24 67 58
rect 133 24 167 58
<< locali >>
rect 0 58 200 82
rect 0 24 33 58
rect 67 24 133 58
rect 167 24 200 58
rect 0 0 200 24
<< viali >>
rect 33 24 67 58
rect 133 24 167 58
<< metal1 >>
rect 0 58 200 82
rect 0 24 33 58
rect 67 24 133 58
rect 167 24 200 58
rect 0 0 200 24
<< properties >>
string FIXED_BBOX 0 0 200 82
<< end >>
