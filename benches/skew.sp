Cavrix skew testbench
*==========================================================================
* skew.sp   both skew passes at the design T_B
*==========================================================================

*--------------------------------------------------------------------------
* Device under test and environment
*--------------------------------------------------------------------------
XDUT vdd 0 clk ibias sleep bleed re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice
.include benches/environment.inc
.model stim d_source(input_file="$ROOT/benches/stim/skew.vec")
.include benches/stim/skew_clk.inc

* Step governor, as in benches/startup.sp. While SLEEP is low it also caps
* the step at about 1 ns, as the startup deck's .tran does, so that only
* the two skew bleeds take the long steps that .tran allows.
.include benches/stim/skew_governor.inc

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/stim/save_array.inc
.include benches/save_common.inc

* Bitlines of the outer columns: their level through the bleed (R15)
.save v(xdut.bl0) v(xdut.blb0) v(xdut.bl15) v(xdut.blb15)

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
.option method=gear
.tran 1n 320541n 0 500n
.control
set xtrtol=7
.include benches/stim/skew_phases.inc
write skew.raw
.endc
.end
