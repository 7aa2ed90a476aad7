Cavrix startup bench: power-down, wake, fingerprint, checkerboard, power-down from awake
* Proves: the macro wakes from a defined power-down into a fingerprint that reads back correctly at 50 MHz, and
* writes and reads a checkerboard in all 16 rows; then enters power-down from the awake state.
* Rows fed: startup_read_errors (read_errors), checkerboard_errors (rw_errors), wake_time (wake_ns),
* ones_fraction (ones_pct), wake_read_energy (energy_pj); the project's own rows on the guard figures (R6),
* the wordline glitch probe (R5) and the power-down entry (design review 2, case 3).
* Stimulus (benches/stimulus.py, startup): 200 ns of power-down (SLEEP = BLEED = 1, CLK stopped low); a CLK
* rise, SLEEP falls 1 ns later; the 50-cycle wait (CLK held low by the system for its first 47 cycles while the
* array powers up, then running); the cell states are snapshot (R7); rows 0 to 15 are read, the
* read of row 15 followed by an idle cycle (R5); a checkerboard (0xAAAA on even rows, 0x5555 on odd) is written
* one row a cycle and read back; an idle cycle; CLK stops, SLEEP rises (BLEED has stayed high throughout, which
* the macro ignores while awake) and the run goes on 300 ns into power-down.
* Measurement: benches/post/startup.py reads startup.raw; it voids the run (prints no figure, exits 1) if a guard
* trips or a vector is missing.
XDUT vdd 0 clk ibias sleep bleed re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice
.include benches/environment.inc
.model stim d_source(input_file="$ROOT/benches/stim/startup.vec")
.include benches/stim/startup_clk.inc
.include benches/stim/startup_governor.inc
.include benches/stim/save_array.inc
.include benches/save_common.inc
* Simulator: gear integration, run in two phases (benches/stim/startup_phases.inc, generated with the
* stimulus): chgtol 1e-16 through the power-down and the wake, until 5 ns before the clock restarts, then
* chgtol 1e-14 to the end (reltol 1e-3 throughout); tolerances only loosen, as a change amid activity stopped
* runs. The step governor (benches/stim/startup_governor.inc, a sine on a 1 pF capacitor) caps the step while
* VVDD rises and around each sense, each write and the power-down entry, where cells and latches regenerate:
* a step long against that regeneration fails Newton, and the PSP models then restart every retry from the
* failed iterate (docs/failures.md, simulator notes). xtrtol keeps the truncation tolerance that the XSPICE
* sources would otherwise cut to 1.
.option method=gear
.tran 1n 2500n
.control
set xtrtol=7
.include benches/stim/startup_phases.inc
write startup.raw
.endc
.end
