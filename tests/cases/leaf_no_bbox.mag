magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nfet >>
rect 68 0 268 400
rect 344 0 544 400
<< ndiff >>
rect 0 0 14 400
rect 14 0 46 14
rect 14 386 46 400
rect 46 0 68 400
rect 268 0 290 400
rect 290 0 322 14
rect 290 386 322 400
rect 322 0 344 400
rect 544 0 566 400
rect 566 0 598 14
rect 566 386 598 400
rect 598 0 612 400
<< ndiffc >>
rect 14 14 46 386
rect 290 14 322 386
rect 566 14 598 386
<< poly >>
rect 68 -36 268 0
rect 344 -36 544 0
rect 68 400 268 436
rect 344 400 544 436
rect 68 436 544 450
rect 68 450 290 482
rect 322 450 544 482
rect 68 482 544 496
<< polycont >>
rect 290 450 322 482
<< metal1 >>
rect 14 4 46 14
rect 14 386 46 396
rect 290 4 322 14
rect 290 386 322 396
rect 566 4 598 14
rect 566 386 598 396
rect 290 440 322 450
rect 290 482 322 492
<< properties >>
<< end >>
