# NMOS mirror in its ptap ring and one more NMOS gate 2 um right of the ring
set mirror [case_mirror nmos]
lassign [texring::guard -kind ptap -box $mirror -port VSS] - - x2
set x [texring::units misses_device x [expr {$x2 + 2}]]
box ${x}i 0i [expr {$x + 200}]i 200i
paint ndiff
box [expr {$x + 80}]i -40i [expr {$x + 120}]i 240i
paint poly
