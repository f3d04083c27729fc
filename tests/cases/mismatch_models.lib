* cut-down form of the kit's cornerMOSlv.lib and mismatch files, with round numbers

.LIB mos_tt
  .param sg13g2_lv_nmos_delvto_mm  = 0.5
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_vfbo   = 1.0

.param sg13g2_lv_nmos_delvto_mm  = 0.005
.param sg13g2_lv_nmos_factuo_mm  = 0.01
.param sg13g2_lv_nmos_dw_mm      = 5e-9
.param sg13g2_lv_nmos_dl_mm      = 2n

.param sg13g2_lv_pmos_delvto_mm  = 0.003
.param sg13g2_lv_pmos_factuo_mm  = 0.004
.param sg13g2_lv_pmos_dw_mm      = 5e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9

.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 rfmode=0 pre_layout=1

.include sg13g2_moslv_parm.lib

.if (as <= 1e-50)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
      + dta=trise
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
      + dta=trise
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 rfmode=0 pre_layout=1

.include sg13g2_moslv_parm.lib

    Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
      + w='agauss(w, sg13g2_lv_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, sg13g2_lv_pmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
.ENDL mos_tt_mismatch
