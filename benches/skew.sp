Cavrix skew bench: fingerprint, then the two skew passes at the design T_B
* Proves: the two-pass skew test (write, slow bleed, wake, read) keeps the specification's share of cells at
* typical, with every write checked (R4) and the bleed slow enough that cells' high nodes follow VVDD to one
* common floor (R2).
* Rows fed: kept_fraction (kept_pct); the project's rows on write_errors (R4), the guard figures (R6) and the
* node lag at the floor (R2).
* Stimulus (benches/stimulus.py, skew): power-down 200 ns; wake, 50 cycles, 16 fingerprint reads; pass 1: ones
* written to rows 0..15 one row a cycle, read back, an idle cycle, SLEEP = 1 with BLEED = 0 for T_B (CLK stopped
* low), wake, 50 cycles, 16 reads; pass 2: the same with zeros.
* Measurement: benches/post/skew.py reads skew.raw.
XDUT vdd 0 clk ibias sleep bleed re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice
.include benches/environment.inc
.model stim d_source(input_file="$ROOT/benches/stim/skew.vec")
.include benches/stim/skew_clk.inc
.include benches/stim/skew_governor.inc
.include benches/stim/save_array.inc
.include benches/save_common.inc
* Simulator: as in benches/startup.sp (benches/stim/skew_phases.inc, benches/stim/skew_governor.inc); the
* governor also caps the step through each wake from the skew bleeds.
.option method=gear
.tran 5n 303540n 0 5n
.control
set xtrtol=7
.include benches/stim/skew_phases.inc
write skew.raw
.endc
.end
