magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ptap >>
rect 0 0 1000 60
rect 0 740 1000 800
rect 0 60 60 740
rect 940 60 1000 400
rect 940 401 1000 740
<< ptapc >>
rect 14 14 986 46
rect 14 754 986 786
rect 14 96 46 704
rect 954 96 986 380
rect 954 421 986 704
<< end >>
