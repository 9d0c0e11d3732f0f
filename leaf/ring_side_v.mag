magic
tech sky130A
magscale 1 2
timestamp 1798021163
<< checkpaint >>
rect -1260 -1260 1342 1460
<< psubdiff >>
rect 0 167 82 200
rect 0 133 24 167
rect 58 133 82 167
rect 0 67 82 133
rect 0 33 24 67
rect 58 33 82 67
rect 0 0 82 33
<< psubdiffcont >>
rect 24 133 58 167
rect 24 33 58 67
<< locali >>
rect 0 167 82 200
rect 0 133 24 167
rect 58 133 82 167
rect 0 67 82 133
rect 0 33 24 67
rect 58 33 82 67
rect 0 0 82 33
<< viali >>
rect 24 133 58 167
rect 24 33 58 67
<< metal1 >>
rect 0 167 82 200
rect 0 133 24 167
rect 58 133 82 167
rect 0 67 82 133
rect 0 33 24 67
rect 58 33 82 67
rect 0 0 82 33
<< properties >>
string FIXED_BBOX 0 0 82 200
<< end >>
