# NMOS mirror in an ntap ring
texring::guard -kind ntap -box [case_mirror nmos] -port VDD
