magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -62 -62 874 1562
<< pfet >>
rect 68 0 368 1500
rect 444 0 744 1500
<< pdiff >>
rect 0 0 14 1500
rect 14 0 46 14
rect 14 1486 46 1500
rect 46 0 68 1500
rect 368 0 390 1500
rect 390 0 422 14
rect 390 1486 422 1500
rect 422 0 444 1500
rect 744 0 766 1500
rect 766 0 798 14
rect 766 1486 798 1500
rect 798 0 812 1500
<< pdiffc >>
rect 14 14 46 1486
rect 390 14 422 1486
rect 766 14 798 1486
<< poly >>
rect 68 -36 368 0
rect 444 -36 744 0
rect 68 1500 368 1536
rect 444 1500 744 1536
rect 68 1536 744 1550
rect 68 1550 390 1582
rect 422 1550 744 1582
rect 68 1582 744 1596
<< polycont >>
rect 390 1550 422 1582
<< metal1 >>
rect 14 4 46 14
rect 14 1486 46 1496
rect 390 4 422 14
rect 390 1486 422 1496
rect 766 4 798 14
rect 766 1486 798 1496
rect 390 1540 422 1550
rect 390 1582 422 1592
<< properties >>
string FIXED_BBOX -24 -62 836 1596
<< end >>
