magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nfet >>
rect 68 0 268 800
rect 344 0 544 800
<< ndiff >>
rect 0 0 14 800
rect 14 0 46 14
rect 14 786 46 800
rect 46 0 68 800
rect 268 0 290 800
rect 290 0 322 14
rect 290 786 322 800
rect 322 0 344 800
rect 544 0 566 800
rect 566 0 598 14
rect 566 786 598 800
rect 598 0 612 800
<< ndiffc >>
rect 14 14 46 786
rect 290 14 322 786
rect 566 14 598 786
<< poly >>
rect 68 -36 268 0
rect 344 -36 544 0
rect 68 800 268 836
rect 344 800 544 836
rect 68 836 544 850
rect 68 850 290 882
rect 322 850 544 882
rect 68 882 544 896
<< polycont >>
rect 290 850 322 882
<< metal1 >>
rect 14 4 46 14
rect 14 786 46 796
rect 290 4 322 14
rect 290 786 322 796
rect 566 4 598 14
rect 566 786 598 796
rect 290 840 322 850
rect 290 882 322 892
<< properties >>
string FIXED_BBOX -24 -36 636 896
<< end >>
