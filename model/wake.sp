Cavrix model: array wake
*==========================================================================
* wake.sp   array with its header, bleed and tilt: a plain or tilted wake
*==========================================================================
.include @HEADER@
.include @NETLIST@

*--------------------------------------------------------------------------
* Array, header, bleed and tilt
*--------------------------------------------------------------------------
* The array is the first instance, so that each cell draws the mismatch of
* the macro's array. Wordlines are clamped to VSS in sleep and unaddressed
* awake; the bitlines follow the periphery rail, at VSS in sleep.
XARR vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vvdd vvddr 0 cavrix_array
XWIRES vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vvdd vvddr 0 cavrix_array_wires
XHDR  vdd  0  vvdd  ibias  sleep  hg  nbias  cavrix_header
XBLD  vdd  0  vvdd  sleep  hg  cavrix_bleed
XTLT  vdd  0  vvdd  vvddr  sleep  tilt0 tilt1 tilt2 tilt3 tilt4 tilt5 tpol  nbias  cavrix_tilt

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
* Control pins and bitlines
*--------------------------------------------------------------------------
* 100 ps edges through 2 kohm and 10 fF, as the macro benches drive them.
* The periphery rail rises about 20 ns after the SLEEP fall.
.include pins.inc
RIN_SLEEP  sleep_src  sleep  2k
CIN_SLEEP  sleep      0      10f

*--------------------------------------------------------------------------
* Step governor
*--------------------------------------------------------------------------
* A sine on a 1 pF capacitor that touches no node of the array: about 50 ps
* steps while VVDD rises from below the DAC's turn-on (about 0.1 V) through
* the cells' decision, and about 200 ps over the tilt block's tie (VVDD above
* 92% of the supply with the DAC on, and while the tie's gate TIEA rises), as
* in the skew bench (benches/stimulus.py, TILTED_VVDD_WINDOW, GOVERNOR_TIE_HZ).
* At ff_hot, draw 3, the wake tilted toward 0 stopped with "timestep too
* small" at 464.6 ns with steps of up to 1 ns above 92%, and the wake tilted
* toward 1 at 280.4 ns, at the DAC's turn-on, with the window starting at 15%
* (doc/failures.md, error model).
BGOV gov 0 V = 0.25*(tanh((v(vvdd)-0.07*{vsupply})/0.01)-tanh((v(vvdd)-0.92*{vsupply})/0.01))
+ *(1-tanh((v(sleep)-0.5*{vsupply})/0.05))*sin(1.09327e10*time)
+ + (0.125*(1+tanh((v(xtlt.en)-0.5*{vsupply})/0.05))*(1+tanh((v(vvdd)-0.92*{vsupply})/0.01))
+ + 0.25*(tanh((v(xtlt.tiea)-0.1*{vsupply})/0.02)-tanh((v(xtlt.tiea)-0.9*{vsupply})/0.02)))
+ *sin(2.73319e9*time)
CGOV gov 0 1p

*--------------------------------------------------------------------------
* Start and saved nodes
*--------------------------------------------------------------------------
.include start.inc

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
.option method=gear reltol=1e-3 chgtol=1e-16 klu
.tran 1n @TSTOP@
.control
set xtrtol=7
option temp=@TEMP@
run
rusage totiter tranpoints accept rejected time
write @RAW@
.endc
.end
