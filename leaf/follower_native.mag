magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1320 1717 1320 1748
rect -1378 -1771 1378 1717
<< nnmos >>
rect -60 -431 60 369
<< mvndiff >>
rect -118 357 -60 369
rect -118 -419 -106 357
rect -72 -419 -60 357
rect -118 -431 -60 -419
rect 60 357 118 369
rect 60 -419 72 357
rect 106 -419 118 357
rect 60 -431 118 -419
<< mvndiffc >>
rect -106 -419 -72 357
rect 72 -419 106 357
<< poly >>
rect -60 441 60 457
rect -60 407 -44 441
rect 44 407 60 441
rect -60 369 60 407
rect -60 -457 60 -431
<< polycont >>
rect -44 407 44 441
<< locali >>
rect -60 407 -44 441
rect 44 407 60 441
rect -106 357 -72 373
rect -106 -435 -72 -419
rect 72 357 106 373
rect 72 -435 106 -419
<< viali >>
rect -44 407 44 441
rect -106 -419 -72 357
rect 72 -419 106 357
<< metal1 >>
rect -70 441 70 447
rect -70 407 -44 441
rect 44 407 70 441
rect -70 401 70 407
rect -112 357 -66 369
rect -112 -419 -106 357
rect -72 -419 -66 357
rect -112 -511 -66 -419
rect -20 -511 20 401
rect 66 357 112 369
rect 66 -419 72 357
rect 106 -419 112 357
rect 66 -511 112 -419
<< labels >>
rlabel metal1 -112 -511 -66 369 0 S
rlabel metal1 66 -511 112 369 0 D
rlabel metal1 -20 -511 20 447 0 G
<< properties >>
string FIXED_BBOX -300 -597 300 523
<< end >>
