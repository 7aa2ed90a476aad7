Cavrix clear testbench
*==========================================================================
* clear.sp   flash clear of stored data at power-down entry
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
.model stim d_source(input_file="$ROOT/benches/stim/clear.vec")
.include benches/stim/clear_clk.inc

* Two runs of one draw: cleared = 1 starts awake with a checkerboard stored
* and powers down; cleared = 0, the reference, starts in the defined
* power-down. The .ic below overrides the environment's, node by node.
.param cleared=1
.include benches/stim/clear_ic.inc

* Step governor over the power-down entry and each wake (none over the
* reference run's entry, which it does not have)
.include benches/stim/clear_governor.inc

* Step pace through the power-down, as in benches/pd_sweep.sp: the step
* stays near a hundredth of the time, so that the clear's residue decays as
* it does at short steps.
BPACE  pace  0  V = sin(55*ln(time/1n + 1))
CPACE  pace  0  1p

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/stim/save_array.inc
.include benches/save_common.inc
.save v(xdut.clrb) v(xdut.blcl) v(xdut.xpsw.pslp) v(xdut.bl0) v(xdut.blb0)

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
* One tolerance level throughout: no clock runs. The reference run opens
* the pin's own SLEEP driver and takes the one of benches/stim/clear_ic.inc.
.option method=gear klu
.tran 1n 158002n 0 500n
.control
set xtrtol=7
echo run = cleared
.include benches/stim/clear_phases.inc
write clear.raw
alterparam cleared=0
reset
alter rin_sleep = 1e12
echo run = reference
.include benches/stim/clear_phases.inc
write clear_ref.raw
.endc
.end
