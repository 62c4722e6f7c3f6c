magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nfet >>
rect 68 0 268 1000
rect 344 0 544 1000
<< ndiff >>
rect 0 0 14 1000
rect 14 0 46 14
rect 14 986 46 1000
rect 46 0 68 1000
rect 268 0 290 1000
rect 290 0 322 14
rect 290 986 322 1000
rect 322 0 344 1000
rect 544 0 566 1000
rect 566 0 598 14
rect 566 986 598 1000
rect 598 0 612 1000
<< ndiffc >>
rect 14 14 46 986
rect 290 14 322 986
rect 566 14 598 986
<< poly >>
rect 68 -36 268 0
rect 344 -36 544 0
rect 68 1000 268 1036
rect 344 1000 544 1036
rect 68 1036 544 1050
rect 68 1050 290 1082
rect 322 1050 544 1082
rect 68 1082 544 1096
<< polycont >>
rect 290 1050 322 1082
<< metal1 >>
rect 14 4 46 14
rect 14 986 46 996
rect 290 4 322 14
rect 290 986 322 996
rect 566 4 598 14
rect 566 986 598 996
rect 290 1040 322 1050
rect 290 1082 322 1092
<< properties >>
string FIXED_BBOX -24 -36 636 1096
<< end >>
