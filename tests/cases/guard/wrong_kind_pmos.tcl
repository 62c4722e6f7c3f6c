# PMOS mirror in a ptap ring
texring::guard -kind ptap -box [case_mirror pmos] -port VSS
