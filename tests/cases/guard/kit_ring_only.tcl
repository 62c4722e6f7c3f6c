# npn13G2 1:8 array with only the kit's rings round its units
texring::npn_array -reference A -array B2 -emitter VSS -ratio 8
