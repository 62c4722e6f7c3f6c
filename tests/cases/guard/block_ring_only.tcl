# The 1:8 array as a cell of its own, with the ring drawn in its parent
load block_array
set array [texring::npn_array -reference A -array B2 -emitter VSS -ratio 8]
load block_ring_only
box 0 0 0 0
getcell block_array child 0 0
texring::guard -kind ptap -box $array -port VSS
