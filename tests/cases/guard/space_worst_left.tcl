# Mirror's ring past the test's spacing limit on both sides, farther on the left
texring::guard -kind ptap -box [widened [case_mirror nmos] 3.01 1.205] -port VSS
