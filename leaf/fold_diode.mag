magic
tech sky130A
magscale 1 2
timestamp 1798000619
<< checkpaint >>
rect -1660 1717 1660 1748
rect -1718 -2891 1718 1717
<< nmoslvt >>
rect -400 -431 400 369
<< ndiff >>
rect -458 357 -400 369
rect -458 -419 -446 357
rect -412 -419 -400 357
rect -458 -431 -400 -419
rect 400 357 458 369
rect 400 -419 412 357
rect 446 -419 458 357
rect 400 -431 458 -419
<< ndiffc >>
rect -446 -419 -412 357
rect 412 -419 446 357
<< poly >>
rect -400 441 400 457
rect -400 407 -384 441
rect 384 407 400 441
rect -400 369 400 407
rect -400 -457 400 -431
<< polycont >>
rect -384 407 384 441
<< locali >>
rect -400 407 -384 441
rect 384 407 400 441
rect -446 357 -412 373
rect -446 -435 -412 -419
rect 412 357 446 373
rect 412 -435 446 -419
<< viali >>
rect -384 407 384 441
rect -446 -419 -412 357
rect 412 -419 446 357
<< metal1 >>
rect -396 441 396 447
rect -396 407 -384 441
rect 384 407 396 441
rect -396 401 396 407
rect -452 357 -406 369
rect -452 -419 -446 357
rect -412 -419 -406 357
rect -452 -1631 -406 -419
rect -30 -1631 30 401
rect 406 357 452 369
rect 406 -419 412 357
rect 446 -419 452 357
rect 406 -1631 452 -419
<< labels >>
rlabel metal1 -452 -1631 -406 369 0 S
rlabel metal1 406 -1631 452 369 0 D
rlabel metal1 -30 -1631 30 447 0 G
<< properties >>
string FIXED_BBOX -500 -1717 500 523
<< end >>
