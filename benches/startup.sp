Cavrix startup testbench
*==========================================================================
* startup.sp   wake, fingerprint readout and checkerboard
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
.model stim d_source(input_file="$ROOT/benches/stim/startup.vec")
.include benches/stim/startup_clk.inc

* The governor caps the time step where cells and latches regenerate: with a
* longer step Newton diverges and the OSDI models restart every retry from
* the failed iterate (doc/failures.md, simulator notes).
.include benches/stim/startup_governor.inc

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/stim/save_array.inc
.include benches/save_common.inc

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
* Tolerances only loosen during the run (benches/stim/startup_phases.inc):
* tightening them amid activity stopped runs. xtrtol keeps the truncation
* tolerance that the XSPICE sources would otherwise cut to 1.
.option method=gear klu
.tran 1n 2500n
.control
set xtrtol=7
.include benches/stim/startup_phases.inc
write startup.raw
.endc
.end
