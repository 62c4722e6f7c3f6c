# Mirror's ring widened on the left one step past the test's spacing limit
texring::guard -kind ptap -box [widened [case_mirror nmos] 3.005 0] -port VSS
