Cavrix T_B sweep deck: one write pass, then one long skew bleed with every cell sampled
* Not a sign-off bench: benches/tb_sweep.py runs it (through benches/design_run.py) for both written values,
* at tt, on the mismatch draws of the skew bench's samples, and picks T_B from the cells' states along the
* bleed (architecture, Skew test; design review 2, case 2: T_B is chosen by the share kept after both passes).
* PASS is replaced by ones or zeros (benches/stim/sweep_ones.vec, sweep_zeros.vec).
XDUT vdd 0 clk ibias sleep bleed re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cavrix_macro
.include ip/cavrix_macro.spice
.include benches/environment.inc
.model stim d_source(input_file="$ROOT/benches/stim/sweep_PASS.vec")
.include benches/stim/sweep_PASS_clk.inc
.include benches/stim/save_array.inc
.include benches/save_common.inc
* Simulator: as in benches/startup.sp, run phase by phase (benches/stim/sweep_ones_phases.inc), with the
* tightest tolerances over each wake and each skew bleed, where the cells resolve on a shared, moving VVDD.
.option method=gear
.tran 5n 151860n 0 5n
.control
set xtrtol=7
.include benches/stim/sweep_PASS_phases.inc
write sweep.raw
.endc
.end
