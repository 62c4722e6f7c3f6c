# NMOS mirror in its own ptap ring
texring::guard -kind ptap -box [case_mirror nmos] -port VSS
