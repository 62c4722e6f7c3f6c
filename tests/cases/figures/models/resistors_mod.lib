* Made-up rppd model in the kit's form
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+0.01e-6
+rzspec=40e-6
+rz=rzspec/w

NR1 1 bn 2 dt res_rppd L=l W=weff

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.01
+rc=rz

.ends rppd
