magic
tech sky130A
magscale 1 2
timestamp 1797993676
<< checkpaint >>
rect -1760 -2082 1760 1798
<< nwell >>
rect -500 -822 500 538
<< pmoslvt >>
rect -400 -456 400 384
<< pdiff >>
rect -458 372 -400 384
rect -458 -444 -446 372
rect -412 -444 -400 372
rect -458 -456 -400 -444
rect 400 372 458 384
rect 400 -444 412 372
rect 446 -444 458 372
rect 400 -456 458 -444
<< pdiffc >>
rect -446 -444 -412 372
rect 412 -444 446 372
<< poly >>
rect -400 465 400 481
rect -400 431 -384 465
rect 384 431 400 465
rect -400 384 400 431
rect -400 -482 400 -456
<< polycont >>
rect -384 431 384 465
<< locali >>
rect -400 431 -384 465
rect 384 431 400 465
rect -446 372 -412 388
rect -446 -460 -412 -444
rect 412 372 446 388
rect 412 -460 446 -444
<< viali >>
rect -384 431 384 465
rect -446 -444 -412 372
rect 412 -444 446 372
<< metal1 >>
rect -396 465 396 471
rect -396 431 -384 465
rect 384 431 396 465
rect -396 425 396 431
rect -452 372 -406 384
rect -452 -444 -446 372
rect -412 -444 -406 372
rect -452 -736 -406 -444
rect -30 -736 30 425
rect 406 372 452 384
rect 406 -444 412 372
rect 446 -444 452 372
rect 406 -736 452 -444
<< labels >>
rlabel metal1 -452 -736 -406 384 0 S
rlabel metal1 406 -736 452 384 0 D
rlabel metal1 -30 -736 30 471 0 G
<< properties >>
string FIXED_BBOX -500 -822 500 538
<< end >>
