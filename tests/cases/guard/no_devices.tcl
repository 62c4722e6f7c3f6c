# A ptap ring round nothing
texring::guard -kind ptap -box {0 0 5 5} -port VSS
