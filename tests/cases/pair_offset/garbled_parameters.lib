.param sg13g2_lv_pmos_delvto_mm  = 0.003x
.param sg13g2_lv_pmos_factuo_mm  = 0.004
