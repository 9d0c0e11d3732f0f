magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 100 100 300 500
<< labels >>
rlabel metal1 100 100 300 500 0 T
<< properties >>
string FIXED_BBOX 0 0 400 600
<< end >>
