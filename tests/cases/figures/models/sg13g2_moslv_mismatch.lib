* Made-up mismatch parameters in the kit's form
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.006
.param sg13g2_lv_nmos_dw_mm      = 2e-9
.param sg13g2_lv_nmos_dl_mm      = 1e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.003
