magic
tech sky130A
magscale 1 2
timestamp 1797997694
<< checkpaint >>
rect -1360 2917 1360 2948
rect -1418 -2971 1418 2917
<< nmoslvt >>
rect -100 -1631 100 1569
<< ndiff >>
rect -158 1557 -100 1569
rect -158 -1619 -146 1557
rect -112 -1619 -100 1557
rect -158 -1631 -100 -1619
rect 100 1557 158 1569
rect 100 -1619 112 1557
rect 146 -1619 158 1557
rect 100 -1631 158 -1619
<< ndiffc >>
rect -146 -1619 -112 1557
rect 112 -1619 146 1557
<< poly >>
rect -100 1641 100 1657
rect -100 1607 -84 1641
rect 84 1607 100 1641
rect -100 1569 100 1607
rect -100 -1657 100 -1631
<< polycont >>
rect -84 1607 84 1641
<< locali >>
rect -100 1607 -84 1641
rect 84 1607 100 1641
rect -146 1557 -112 1573
rect -146 -1635 -112 -1619
rect 112 1557 146 1573
rect 112 -1635 146 -1619
<< viali >>
rect -84 1607 84 1641
rect -146 -1619 -112 1557
rect 112 -1619 146 1557
<< metal1 >>
rect -96 1641 96 1647
rect -96 1607 -84 1641
rect 84 1607 96 1641
rect -96 1601 96 1607
rect -152 1557 -106 1569
rect -152 -1619 -146 1557
rect -112 -1619 -106 1557
rect -152 -1711 -106 -1619
rect -30 -1711 30 1601
rect 106 1557 152 1569
rect 106 -1619 112 1557
rect 146 -1619 152 1557
rect 106 -1711 152 -1619
<< labels >>
rlabel metal1 -152 -1711 -106 1569 0 S
rlabel metal1 106 -1711 152 1569 0 D
rlabel metal1 -30 -1711 30 1647 0 G
<< properties >>
string FIXED_BBOX -200 -1797 200 1723
<< end >>
