* a coefficient that is not a number
.param sg13g2_lv_nmos_delvto_mm  = 0.0o5
.param sg13g2_lv_nmos_factuo_mm  = 0.01
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
