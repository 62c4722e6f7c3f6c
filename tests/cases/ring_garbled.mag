magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ptap >>
rect 0 0 1000 60
rect 0 740 1000
rect 0 60 60 740
rect 940 60 1000 740
<< end >>
