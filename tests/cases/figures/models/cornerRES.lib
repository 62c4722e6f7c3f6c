* Made-up resistor corners in the kit's form
.LIB res_typ
  .param rsh_rppd  = 250.0
  .param rsh_rhigh = 1300
.include resistors_mod.lib
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 280.0
.include resistors_mod.lib
.ENDL res_wcs
