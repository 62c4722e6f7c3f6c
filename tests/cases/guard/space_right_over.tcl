# Mirror's ring widened on the right one step past the test's spacing limit
texring::guard -kind ptap -box [widened [case_mirror nmos] 0 1.205] -port VSS
