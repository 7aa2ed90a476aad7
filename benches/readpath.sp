Cavrix readpath bench
*==========================================================================
* readpath.sp   four rows written and read back at typical
*==========================================================================

*--------------------------------------------------------------------------
* Device under test
*--------------------------------------------------------------------------
XDUT vdd 0 clk ibias sleep tilt0 tilt1 tilt2 tilt3 tilt4 tilt5 tpol re we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice

*--------------------------------------------------------------------------
* Environment and stimulus
*--------------------------------------------------------------------------
.include benches/environment.inc
.model stim d_source(input_file="$ROOT/benches/stim/readpath.vec")
.include benches/stim/readpath_clk.inc

* Step governor, as in benches/startup.sp
.include benches/stim/readpath_governor.inc

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/stim/save_array.inc
.include benches/save_common.inc
.save v(xdut.sae)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
.save v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
.save v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
.save v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
.option method=gear klu
.tran 1n 1385n
.control
set xtrtol=7
.include benches/stim/readpath_phases.inc
write readpath.raw
.endc
.end
