* Made-up HBT model in the kit's form
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e bn npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ is = '1E-17*Nx'
+ nf = 1.02
+ nfp = 1.04
+ tnf = 0.0002
.ends npn13G2
