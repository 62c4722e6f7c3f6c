# Mirror's ring widened on the left to the test's spacing limit
texring::guard -kind ptap -box [widened [case_mirror nmos] 3.0 0] -port VSS
