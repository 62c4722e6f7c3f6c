# Mirror's ring past the test's gap limit on both sides, longer on the right
set mirror [case_mirror nmos]
texring::guard -kind ptap -box $mirror -port VSS
contact_gap $mirror left 0.605
contact_gap $mirror right 0.61
