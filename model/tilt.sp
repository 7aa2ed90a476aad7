Cavrix model: split of the tilt block
*==========================================================================
* tilt.sp   header, bleed and tilt on the array's lumped load
*==========================================================================
.include @HEADER@
.include @NETLIST@

*--------------------------------------------------------------------------
* Header, bleed, tilt and the array's load
*--------------------------------------------------------------------------
* The array stands as its rails' capacitance: the split is set by the DAC
* current in the split resistor, and the cells' charging current is left
* to the tilted wakes of wake.sp (tt).
XHDR  vdd  0  vvdd  ibias  sleep  hg  nbias  cavrix_header
XBLD  vdd  0  vvdd  sleep  hg  cavrix_bleed
XTLT  vdd  0  vvdd  vvddr  sleep  tilt0 tilt1 tilt2 tilt3 tilt4 tilt5 tpol  nbias  cavrix_tilt
CARR   vvdd   0  0.7p      ; 256 cells and the VVDD wire
CARRR  vvddr  0  0.2p      ; 256 right pull-ups and the VVDDR wire

*--------------------------------------------------------------------------
* Supply and bias
*--------------------------------------------------------------------------
.param vsupply = @VSUPPLY@
VSUP    vsup    0       {vsupply}
RSUP    vsup    vsup_l  1
LSUP    vsup_l  vdd     1n
VBENCH  vb      0       {vsupply}
IREF     nref  0      1u
XMP_REF  nref  nref   vb  vb  sg13_lv_pmos  w=2u  l=1u
XMP_OUT  ibias nref   vb  vb  sg13_lv_pmos  w=2u  l=1u

*--------------------------------------------------------------------------
* Control pins
*--------------------------------------------------------------------------
.include pins.inc
RIN_SLEEP  sleep_src  sleep  2k
CIN_SLEEP  sleep      0      10f

*--------------------------------------------------------------------------
* Start and saved nodes
*--------------------------------------------------------------------------
.include start.inc

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
.option method=gear reltol=1e-3 klu
.tran 0.2n @TSTOP@
.control
set xtrtol=7
option temp=@TEMP@
run
rusage totiter tranpoints accept rejected time
write @RAW@
.endc
.end
