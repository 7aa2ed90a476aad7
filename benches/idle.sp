Cavrix idle bench: powered-down current and each block's share
* Proves: the powered-down macro (SLEEP = BLEED = 1: header and periphery switch off, strong bleed on, bias leg
* open, CLK stopped low) draws at most the specification's current from its VDD and IBIAS pins (R1).
* Rows fed: powerdown_current (i_pd_na); the shares are printed beside it.
* Stimulus (benches/stimulus.py, idle): power-down from t = 0 with CLK low for 2.6 us; the current is taken from
* this transient (never from an operating point), averaged over its last 200 ns, at least 2 us into power-down.
* Measurement: benches/post/idle.py reads idle.raw.
XDUT vdd 0 clk ibias sleep bleed re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice
.include benches/environment.inc
.model stim d_source(input_file="$ROOT/benches/stim/idle.vec")
.include benches/stim/idle_clk.inc
.include benches/save_common.inc
* Simulator: gear integration, default tolerances (nothing resolves in power-down); xtrtol keeps the truncation
* tolerance that the XSPICE sources would otherwise cut to 1.
.option method=gear reltol=1e-3
.tran 10n 2600n
.control
set xtrtol=7
run
write idle.raw
.endc
.end
