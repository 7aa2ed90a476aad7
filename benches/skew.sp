Cavrix skew testbench
*==========================================================================
* skew.sp   both tilted wakes of the skew test at the design code
*==========================================================================

*--------------------------------------------------------------------------
* Device under test and environment
*--------------------------------------------------------------------------
XDUT vdd 0 clk ibias sleep tilt0 tilt1 tilt2 tilt3 tilt4 tilt5 tpol re we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice
.include benches/environment.inc
.model stim d_source(input_file="$ROOT/benches/stim/skew.vec")
.include benches/stim/skew_clk.inc

* Step governor, as in benches/startup.sp. While SLEEP is low it also caps
* the step at about 1 ns, as the startup deck's .tran does, so that only the
* power-down between the passes takes the long steps that .tran allows.
.include benches/stim/skew_governor.inc

* Step pace through the power-down between the passes, as in
* benches/pd_sweep.sp: the truncation error of a sine of ln(time) on 1 pF
* holds the step near a hundredth of the time, so that the clear's residue
* decays as it does at short steps.
BPACE  pace  0  V = sin(55*ln(time/1n + 1))
CPACE  pace  0  1p

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/stim/save_array.inc
.include benches/save_common.inc

* The split rail: the split at the decision and the tie
.save v(xdut.vvddr)

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
.option method=gear klu
.tran 1n 159880n 0 500n
.control
set xtrtol=7
.include benches/stim/skew_phases.inc
write skew.raw
.endc
.end
