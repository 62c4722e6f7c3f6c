# PMOS mirror in its own ntap ring
texring::guard -kind ntap -box [case_mirror pmos] -port VDD
