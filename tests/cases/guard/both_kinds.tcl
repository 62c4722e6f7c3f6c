# NMOS and PMOS mirrors side by side in one ptap ring
lassign [case_mirror nmos] x1 y1 right
lassign [case_mirror pmos [list [expr {$right + 2}] 0]] - - x2 y2
texring::guard -kind ptap -box [list $x1 $y1 $x2 $y2] -port VSS
