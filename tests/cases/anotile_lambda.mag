magic
tech sky130A
timestamp 0
<< metal2 >>
rect 50 50 150 150
<< labels >>
rlabel metal2 50 50 150 150 0 T
<< properties >>
string FIXED_BBOX 0 0 200 200
<< end >>
