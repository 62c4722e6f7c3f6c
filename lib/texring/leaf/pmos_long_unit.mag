magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -62 -62 874 2462
<< pfet >>
rect 68 0 368 2400
rect 444 0 744 2400
<< pdiff >>
rect 0 0 14 2400
rect 14 0 46 14
rect 14 2386 46 2400
rect 46 0 68 2400
rect 368 0 390 2400
rect 390 0 422 14
rect 390 2386 422 2400
rect 422 0 444 2400
rect 744 0 766 2400
rect 766 0 798 14
rect 766 2386 798 2400
rect 798 0 812 2400
<< pdiffc >>
rect 14 14 46 2386
rect 390 14 422 2386
rect 766 14 798 2386
<< poly >>
rect 68 -36 368 0
rect 444 -36 744 0
rect 68 2400 368 2436
rect 444 2400 744 2436
rect 68 2436 744 2450
rect 68 2450 390 2482
rect 422 2450 744 2482
rect 68 2482 744 2496
<< polycont >>
rect 390 2450 422 2482
<< metal1 >>
rect 14 4 46 14
rect 14 2386 46 2396
rect 390 4 422 14
rect 390 2386 422 2396
rect 766 4 798 14
rect 766 2386 798 2396
rect 390 2440 422 2450
rect 390 2482 422 2492
<< properties >>
string FIXED_BBOX -24 -62 836 2496
<< end >>
