* iref_npn: made up for the tests, the cell without the fault
.subckt iref_npn A B2 VSS
XQ1 A A VSS VSS npn13G2 Nx=1
XQ2_1 B2 B2 VSS VSS npn13G2 Nx=1
XQ2_2 B2 B2 VSS VSS npn13G2 Nx=1
XQ2_3 B2 B2 VSS VSS npn13G2 Nx=1
XQ2_4 B2 B2 VSS VSS npn13G2 Nx=1
XQ2_5 B2 B2 VSS VSS npn13G2 Nx=1
XQ2_6 B2 B2 VSS VSS npn13G2 Nx=1
XQ2_7 B2 B2 VSS VSS npn13G2 Nx=1
XQ2_8 B2 B2 VSS VSS npn13G2 Nx=1
.ends iref_npn
