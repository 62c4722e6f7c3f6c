# npn13G2 1:8 array in its own ptap ring
texring::guard -kind ptap -box [texring::npn_array -reference A -array B2 -emitter VSS -ratio 8] -port VSS
