magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -62 -62 474 562
<< pfet >>
rect 68 0 168 500
rect 244 0 345 500
<< pdiff >>
rect 0 0 14 500
rect 14 0 46 14
rect 14 486 46 500
rect 46 0 68 500
rect 168 0 190 500
rect 190 0 222 14
rect 190 486 222 500
rect 222 0 244 500
rect 344 0 366 500
rect 366 0 398 14
rect 366 486 398 500
rect 398 0 412 500
<< pdiffc >>
rect 14 14 46 486
rect 190 14 222 486
rect 366 14 398 486
<< poly >>
rect 68 -36 168 0
rect 244 -36 344 0
rect 68 500 168 536
rect 244 500 344 536
rect 68 536 344 550
rect 68 550 190 582
rect 222 550 344 582
rect 68 582 344 596
<< polycont >>
rect 190 550 222 582
<< metal1 >>
rect 14 4 46 14
rect 14 486 46 496
rect 190 4 222 14
rect 190 486 222 496
rect 366 4 398 14
rect 366 486 398 496
rect 190 540 222 550
rect 190 582 222 592
<< properties >>
string FIXED_BBOX -24 -62 436 596
<< end >>
