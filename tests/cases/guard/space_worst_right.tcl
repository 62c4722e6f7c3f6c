# Mirror's ring past the test's spacing limit on both sides, farther on the right
texring::guard -kind ptap -box [widened [case_mirror nmos] 3.005 1.21] -port VSS
