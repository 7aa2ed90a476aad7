Cavrix power-down sweep run
*==========================================================================
* pd_sweep.sp   power-down from a written state, flash-cleared
*==========================================================================

*--------------------------------------------------------------------------
* Device under test and environment
*--------------------------------------------------------------------------
XDUT vdd 0 clk ibias sleep tilt0 tilt1 tilt2 tilt3 tilt4 tilt5 tpol re we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice
.include benches/environment.inc
.model stim d_source(input_file="RUN/pd.vec")
.include RUN/pd_clk.inc

* Awake with every cell written (cleared = 1), as the clear bench starts,
* or the reference in the defined power-down (cleared = 0)
.param cleared=CLEARED
.include RUN/pd_ic.inc

* Step governor, and a step cap in proportion to the time: the truncation
* error of a sine of ln(time) on 1 pF holds the step near 0.55 time / PACE.
* The cell nodes' charge is too small for the charge tolerance to bound the
* step, and steps up to the run's span moved the residue by tens of mV.
.include RUN/pd_governor.inc
BPACE  pace  0  V = sin(PACE*ln(time/1n + 1))
CPACE  pace  0  1p

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/stim/save_array.inc
.include benches/save_common.inc
.save v(xdut.xpsw.pslp)

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
.option method=gear klu
.tran 1n TSTOP 0 TMAX
.control
set xtrtol=7
.include RUN/pd_phases.inc
write pd.raw
.endc
.end
