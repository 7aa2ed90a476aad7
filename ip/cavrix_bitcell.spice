*==========================================================================
* cavrix_bitcell.spice   6T start-up cell, mirror-symmetric halves
*==========================================================================
* The array (ip/generate.py) copies these six devices into every cell, so a
* size changed here changes the array and its layout (layout/array.py) too.
* The right pull-up's source is on VVDDR, which cavrix_tilt splits from VVDD
* in a tilted wake; its well stays on VVDD with the left pull-up.
.subckt cavrix_bitcell BL BLB WL VVDD VVDDR VSS

*--------------------------------------------------------------------------
* Cross-coupled inverters
*--------------------------------------------------------------------------
XMPD_L  Q   QB  VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ; beta 2 over the pass gate: read-stable at fs_hot
XMPD_R  QB  Q   VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ; mirror of MPD_L
XMPU_L  Q   QB  VVDD  VVDD  sg13_lv_pmos  w=0.15u  l=0.13u  ; weaker than the pass gate: writable at sf_cold
XMPU_R  QB  Q   VVDDR VVDD  sg13_lv_pmos  w=0.15u  l=0.13u  ; mirror of MPU_L; source on the tilt rail

*--------------------------------------------------------------------------
* Pass gates
*--------------------------------------------------------------------------
XMPG_L  BL   WL  Q   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMPG_R  BLB  WL  QB  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
.ends cavrix_bitcell
