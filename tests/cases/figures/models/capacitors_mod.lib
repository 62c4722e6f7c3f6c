* Made-up MIM model in the kit's form
.model cmim_core C (TC1=3E-6 TNOM=27 CJ=cap_carea CJSW=50E-18)
