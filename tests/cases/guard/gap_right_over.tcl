# Mirror's ring with 0.605 um uncontacted on its right, one step past the limit
set mirror [case_mirror nmos]
texring::guard -kind ptap -box $mirror -port VSS
contact_gap $mirror right 0.605
