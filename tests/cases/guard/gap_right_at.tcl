# Mirror's ring with 0.6 um uncontacted on its right, the test's gap limit
set mirror [case_mirror nmos]
texring::guard -kind ptap -box $mirror -port VSS
contact_gap $mirror right 0.6
