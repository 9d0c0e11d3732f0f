magic
tech sky130A
magscale 1 2
timestamp 1797998748
<< checkpaint >>
rect -1760 -1945 1760 1965
<< nwell >>
rect -500 -657 500 703
rect -494 -683 494 -657
<< pmoslvt >>
rect -400 -621 400 549
<< pdiff >>
rect -458 537 -400 549
rect -458 -609 -446 537
rect -412 -609 -400 537
rect -458 -621 -400 -609
rect 400 537 458 549
rect 400 -609 412 537
rect 446 -609 458 537
rect 400 -621 458 -609
<< pdiffc >>
rect -446 -609 -412 537
rect 412 -609 446 537
<< poly >>
rect -400 630 400 646
rect -400 596 -384 630
rect 384 596 400 630
rect -400 549 400 596
rect -400 -647 400 -621
<< polycont >>
rect -384 596 384 630
<< locali >>
rect -400 596 -384 630
rect 384 596 400 630
rect -446 537 -412 553
rect -446 -625 -412 -609
rect 412 537 446 553
rect 412 -625 446 -609
<< viali >>
rect -384 596 384 630
rect -446 -609 -412 537
rect 412 -609 446 537
<< metal1 >>
rect -396 630 396 636
rect -396 596 -384 630
rect 384 596 396 630
rect -396 590 396 596
rect -452 537 -406 549
rect -452 -609 -446 537
rect -412 -609 -406 537
rect -30 -571 30 590
rect 406 537 452 549
rect -452 -621 -406 -609
rect 406 -609 412 537
rect 446 -609 452 537
rect 406 -621 452 -609
<< labels >>
rlabel metal1 -452 -571 -406 549 0 S
rlabel metal1 406 -571 452 549 0 D
rlabel metal1 -30 -571 30 636 0 G
<< properties >>
string FIXED_BBOX -500 -657 500 703
<< end >>
