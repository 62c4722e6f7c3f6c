* iref_npn: made up for the tests, the cell with the HBT 1:1 fault
.subckt iref_npn A B2 VSS
XQ1 A A VSS VSS npn13G2 Nx=1
XQ2_1 B2 B2 VSS VSS npn13G2 Nx=1
.ends iref_npn
