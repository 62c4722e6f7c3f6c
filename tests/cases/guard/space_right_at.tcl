# Mirror's ring widened on the right to the test's spacing limit
texring::guard -kind ptap -box [widened [case_mirror nmos] 0 1.2] -port VSS
