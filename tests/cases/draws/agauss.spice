* Made-up mismatch section with agauss draws of the root-area and offset forms on two card lines.
.param case_nmos_delvto_mm = 0.0039
.param case_nmos_dl_mm = 2e-9

.subckt case_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 rfmode=0
.if (rfmode == 0)
    Ncase_nmos d g s b case_psp
      + w='w'
      + l='agauss(l, case_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, case_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Ncase_nmos d g s b case_psp_rf
      + w='w'
      + l='agauss(l, case_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, case_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.model case_psp nmos level=103
.model case_psp_rf nmos level=103
.ends
