* Made-up capacitor corners in the kit's form
.LIB cap_typ
.param cap_carea = 1.2E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.3E-15
.include capacitors_mod.lib
.ENDL cap_wcs
