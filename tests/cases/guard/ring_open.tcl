# NMOS mirror in a ptap ring cut through in the middle of its left side
set mirror [case_mirror nmos]
texring::guard -kind ptap -box $mirror -port VSS
lassign [dict get [ring_edges $mirror] outer] x1
lassign [dict get [ring_edges $mirror] inner] x2 y1 - y2
set middle [expr {($y1 + $y2) / 2}]
box ${x1}i [expr {$middle - 40}]i ${x2}i [expr {$middle + 40}]i
erase ptap
erase ptapc
