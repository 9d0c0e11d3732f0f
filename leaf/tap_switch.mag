magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1295 1717 1295 1748
rect -1443 -1771 1353 1717
<< nmoslvt >>
rect -35 -431 35 369
<< ndiff >>
rect -93 357 -35 369
rect -93 -419 -81 357
rect -47 -419 -35 357
rect -93 -431 -35 -419
rect 35 357 93 369
rect 35 -419 47 357
rect 81 -419 93 357
rect 35 -431 93 -419
<< ndiffc >>
rect -81 -419 -47 357
rect 47 -419 81 357
<< poly >>
rect -35 441 35 457
rect -35 407 -19 441
rect 19 407 35 441
rect -35 369 35 407
rect -35 -457 35 -431
<< polycont >>
rect -19 407 19 441
<< locali >>
rect -35 407 -19 441
rect 19 407 35 441
rect -81 357 -47 373
rect -81 -435 -47 -419
rect 47 357 81 373
rect 47 -435 81 -419
<< viali >>
rect -19 407 19 441
rect -81 -419 -47 357
rect 47 -419 81 357
<< metal1 >>
rect -183 441 70 447
rect -183 407 -19 441
rect 19 407 70 441
rect -183 401 70 407
rect -183 -511 -137 401
rect -87 357 -41 369
rect -87 -419 -81 357
rect -47 -419 -41 357
rect -87 -511 -41 -419
rect 41 357 87 369
rect 41 -419 47 357
rect 81 -419 87 357
rect 41 -511 87 -419
<< labels >>
rlabel metal1 -87 -511 -41 369 0 S
rlabel metal1 41 -511 87 369 0 D
rlabel metal1 -183 -511 -137 447 0 G
<< properties >>
string FIXED_BBOX -240 -597 240 523
<< end >>
