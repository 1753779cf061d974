.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1
.if (rfmode == 0)
    Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
      + delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp_rf
      + delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends
