magic
tech sky130A
magscale 1 2
timestamp 1798026560
<< checkpaint >>
rect -1454 1378 1454 1760
rect -1487 1324 1993 1378
rect -1487 -2158 1999 1324
rect 98611 -2158 101999 1324
rect -1487 -3382 1993 -2158
<< nwell >>
rect -227 64 733 118
rect -227 -898 739 64
rect -227 -2122 733 -898
<< pmoslvt >>
rect -35 -136 35 -36
rect 205 -836 275 -36
rect 445 -836 645 -36
<< pdiff >>
rect -93 -48 -35 -36
rect -93 -124 -81 -48
rect -47 -124 -35 -48
rect -93 -136 -35 -124
rect 35 -48 93 -36
rect 35 -124 47 -48
rect 81 -124 93 -48
rect 35 -136 93 -124
rect 147 -48 205 -36
rect 147 -824 159 -48
rect 193 -824 205 -48
rect 147 -836 205 -824
rect 275 -48 333 -36
rect 275 -824 287 -48
rect 321 -824 333 -48
rect 275 -836 333 -824
rect 387 -48 445 -36
rect 387 -824 399 -48
rect 433 -824 445 -48
rect 387 -836 445 -824
rect 645 -48 703 -36
rect 645 -824 657 -48
rect 691 -824 703 -48
rect 645 -836 703 -824
<< pdiffc >>
rect -81 -124 -47 -48
rect 47 -124 81 -48
rect 159 -824 193 -48
rect 287 -824 321 -48
rect 399 -824 433 -48
rect 657 -824 691 -48
<< poly >>
rect -35 45 35 61
rect -35 11 -19 45
rect 19 11 35 45
rect -35 -36 35 11
rect 205 45 275 61
rect 205 11 221 45
rect 259 11 275 45
rect 205 -36 275 11
rect 445 45 645 61
rect 445 11 461 45
rect 629 11 645 45
rect 445 -36 645 11
rect -35 -162 35 -136
rect 205 -862 275 -836
rect 445 -862 645 -836
<< polycont >>
rect -19 11 19 45
rect 221 11 259 45
rect 461 11 629 45
<< locali >>
rect -35 11 -19 45
rect 19 11 35 45
rect 205 11 221 45
rect 259 11 275 45
rect 445 11 461 45
rect 629 11 645 45
rect -81 -48 -47 -32
rect -81 -140 -47 -124
rect 47 -48 81 -32
rect 47 -140 81 -124
rect 159 -48 193 -32
rect 159 -840 193 -824
rect 287 -48 321 -32
rect 287 -840 321 -824
rect 399 -48 433 -32
rect 399 -840 433 -824
rect 657 -48 691 -32
rect 657 -840 691 -824
<< viali >>
rect -19 11 19 45
rect 221 11 259 45
rect 461 11 629 45
rect -81 -124 -47 -48
rect 47 -124 81 -48
rect 159 -824 193 -48
rect 287 -824 321 -48
rect 399 -824 433 -48
rect 657 -824 691 -48
<< metal1 >>
rect -183 45 310 51
rect -183 11 -19 45
rect 19 11 221 45
rect 259 11 310 45
rect -183 5 310 11
rect 449 45 641 51
rect 449 11 461 45
rect 629 11 641 45
rect 449 5 641 11
rect -183 -2036 -137 5
rect -87 -48 -41 -36
rect -87 -124 -81 -48
rect -47 -124 -41 -48
rect -87 -2036 -41 -124
rect 41 -48 199 -36
rect 41 -124 47 -48
rect 81 -82 159 -48
rect 81 -124 87 -82
rect 41 -136 87 -124
rect 153 -824 159 -82
rect 193 -824 199 -48
rect 153 -836 199 -824
rect 281 -48 439 -36
rect 281 -824 287 -48
rect 321 -82 399 -48
rect 321 -824 327 -82
rect 281 -836 327 -824
rect 393 -824 399 -82
rect 433 -824 439 -48
rect 393 -836 439 -824
rect 515 -2036 575 5
rect 651 -48 697 -36
rect 651 -824 657 -48
rect 691 -824 697 -48
rect 651 -2036 697 -824
<< labels >>
rlabel metal1 -87 -2036 -41 -36 0 S
rlabel metal1 651 -2036 697 -36 0 D
rlabel metal1 -183 -2036 -137 51 0 G
rlabel metal1 515 -2036 575 51 0 C
<< properties >>
string FIXED_BBOX -227 -2122 733 118
<< end >>
