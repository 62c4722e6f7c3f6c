# NMOS mirror in a ptap ring whose left side has no contact
set mirror [case_mirror nmos]
texring::guard -kind ptap -box $mirror -port VSS
lassign [side_strip $mirror left] x1 x2
lassign [dict get [ring_edges $mirror] outer] - y1 - y2
box ${x1}i ${y1}i ${x2}i ${y2}i
erase ptapc
