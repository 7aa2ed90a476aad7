Cavrix idle bench
*==========================================================================
* idle.sp   powered-down current and each block's share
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
.model stim d_source(input_file="$ROOT/benches/stim/idle.vec")
.include benches/stim/idle_clk.inc

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/save_common.inc

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
* Default tolerances: nothing resolves in power-down. xtrtol keeps the
* truncation tolerance that the XSPICE sources would otherwise cut to 1.
.option method=gear reltol=1e-3 klu
.tran 10n 2600n
.control
set xtrtol=7
run
write idle.raw
.endc
.end
