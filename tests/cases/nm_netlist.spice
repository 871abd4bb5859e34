* weiro_bitcell
.subckt weiro_bitcell BLA BLAB RBLB RBLC WLA WLB WLC VDD VSS
XMPU Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPUB QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPDB QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMAA BLA WLA Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMAAB BLAB WLA QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRB RBLB WLB Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRC RBLC WLC QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends weiro_bitcell
