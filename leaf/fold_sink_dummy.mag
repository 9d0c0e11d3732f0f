magic
tech sky130A
magscale 1 2
timestamp 1798000619
<< checkpaint >>
rect -1460 2197 1460 2228
rect -1518 -2411 1518 2197
<< nmoslvt >>
rect -200 -911 200 849
<< ndiff >>
rect -258 837 -200 849
rect -258 -899 -246 837
rect -212 -899 -200 837
rect -258 -911 -200 -899
rect 200 837 258 849
rect 200 -899 212 837
rect 246 -899 258 837
rect 200 -911 258 -899
<< ndiffc >>
rect -246 -899 -212 837
rect 212 -899 246 837
<< poly >>
rect -200 921 200 937
rect -200 887 -184 921
rect 184 887 200 921
rect -200 849 200 887
rect -200 -937 200 -911
<< polycont >>
rect -184 887 184 921
<< locali >>
rect -200 887 -184 921
rect 184 887 200 921
rect -246 837 -212 853
rect -246 -915 -212 -899
rect 212 837 246 853
rect 212 -915 246 -899
<< viali >>
rect -184 887 184 921
rect -246 -899 -212 837
rect 212 -899 246 837
<< metal1 >>
rect -252 921 252 927
rect -252 887 -184 921
rect 184 887 252 921
rect -252 837 252 887
rect -252 -899 -246 837
rect -212 785 212 837
rect -212 -899 -206 785
rect -252 -1151 -206 -899
rect -30 -1151 30 785
rect 206 -899 212 785
rect 246 -899 252 837
rect 206 -1151 252 -899
<< labels >>
rlabel metal1 -252 -1151 -206 849 0 TIE
<< properties >>
string FIXED_BBOX -300 -1237 300 1003
<< end >>
