Cavrix T_B sweep step
*==========================================================================
* tb_sweep.sp   one skew bleed and wake from a written state
*==========================================================================

*--------------------------------------------------------------------------
* Device under test and environment
*--------------------------------------------------------------------------
XDUT vdd 0 clk ibias sleep bleed re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice
.include benches/environment.inc
.model stim d_source(input_file="STEP/sweep.vec")
.include STEP/sweep_clk.inc

* Start in the skew bleed with every cell written, in place of the skew
* bench's wake and write pass: its .ic follows and overrides the power-down
* state of the environment.
.include benches/stim/sweep_PASS_ic.inc

* Step governor and step cap, as in benches/skew.sp
.include STEP/sweep_governor.inc

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/stim/save_array.inc
.include benches/save_common.inc

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
.option method=gear
.tran 1n TSTOP 0 500n
.control
set xtrtol=7
.include STEP/sweep_phases.inc
write sweep.raw
.endc
.end
