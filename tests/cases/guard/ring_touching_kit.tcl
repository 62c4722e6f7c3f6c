# npn13G2 1:8 array in its own ptap ring, which overlaps the kit's rings
# of the outer units on the left, bottom and top
lassign [texring::npn_array -reference A -array B2 -emitter VSS -ratio 8] x1 y1 x2 y2
texring::guard -kind ptap -box [list [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]] -port VSS -space 0
