magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 100 100 300 300
<< labels >>
rlabel metal1 100 100 300 300 0 T
<< end >>
