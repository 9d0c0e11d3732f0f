magic
tech sky130A
magscale 1 2
timestamp 1798011843
<< checkpaint >>
rect -1360 1757 1360 1788
rect -1418 -1757 1418 1757
<< nmoslvt >>
rect -100 -471 100 409
<< ndiff >>
rect -158 397 -100 409
rect -158 -459 -146 397
rect -112 -459 -100 397
rect -158 -471 -100 -459
rect 100 397 158 409
rect 100 -459 112 397
rect 146 -459 158 397
rect 100 -471 158 -459
<< ndiffc >>
rect -146 -459 -112 397
rect 112 -459 146 397
<< poly >>
rect -100 481 100 497
rect -100 447 -84 481
rect 84 447 100 481
rect -100 409 100 447
rect -100 -497 100 -471
<< polycont >>
rect -84 447 84 481
<< locali >>
rect -100 447 -84 481
rect 84 447 100 481
rect -146 397 -112 413
rect -146 -475 -112 -459
rect 112 397 146 413
rect 112 -475 146 -459
<< viali >>
rect -84 447 84 481
rect -146 -459 -112 397
rect 112 -459 146 397
<< metal1 >>
rect -96 481 152 487
rect -96 447 -84 481
rect 84 447 152 481
rect -96 441 152 447
rect -152 397 -106 409
rect -152 -459 -146 397
rect -112 -459 -106 397
rect -152 -471 -106 -459
rect 106 397 152 441
rect 106 -459 112 397
rect 146 -459 152 397
rect 106 -471 152 -459
<< labels >>
rlabel metal1 -152 -471 -106 409 0 S
rlabel metal1 106 -471 152 487 0 D
rlabel metal1 -96 441 96 487 0 G
<< properties >>
string FIXED_BBOX -200 -557 200 563
<< end >>
