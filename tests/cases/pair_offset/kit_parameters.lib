.param sg13g2_lv_nmos_delvto_mm  = 0.009
.param sg13g2_lv_pmos_delvto_mm  = 0.003
.param sg13g2_lv_pmos_factuo_mm  = 0.004
