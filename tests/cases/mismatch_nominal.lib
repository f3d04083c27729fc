* the nominal form of the kit's model file: coefficients set, but no device varies
.param sg13g2_lv_nmos_delvto_mm  = 0.005
.param sg13g2_lv_nmos_factuo_mm  = 0.01
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w=w
      + l=l
      + delvto=0
      + factuo=1
.ends
