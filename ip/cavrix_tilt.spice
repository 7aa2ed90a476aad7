*==========================================================================
* cavrix_tilt.spice   VVDDR split from VVDD for the tilted wake
*==========================================================================
.subckt cavrix_tilt VDD VSS VVDD VVDDR SLEEP TILT0 TILT1 TILT2 TILT3 TILT4 TILT5 TPOL NBIAS

*--------------------------------------------------------------------------
* Tie
*--------------------------------------------------------------------------
* First cut: the rails are tied at all times, the split source is not built.
XMTIE  VVDDR  VSS  VVDD  VVDD  sg13_lv_pmos  w=4u  l=0.13u  ng=2  ; ~100 ohm at VVDD = 1.08 V, ss_cold
.ends cavrix_tilt
