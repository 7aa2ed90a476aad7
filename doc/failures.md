# Design failures

A short note for each design failure met on the way: symptom, cause, fix, and the run that showed the fix.
Block benches are under `benches/blocks/`; macro benches under `benches/`.

## Power blocks (cavrix_header, cavrix_bleed, cavrix_psw)

- **Power-down current 69 nA at ff_hot in the first cut.** Cause: two always-on long-L sinks leaked about 10 nA
  each through their gates; long-L NMOS in a delay and a driver leaked about 5 nA each (reverse short-channel
  effect: on this kit an NMOS of L = 0.5 um leaks seven times more than one of 0.13 um); a floating reference node
  let the sensing PMOS conduct about 4 nA. Fix: sinks gated by their enable with a minimum-length device in
  series; long-L PMOS for the delay and stacked minimum NMOS for the driver; the reference pulled to VDD when
  off. Shown by `benches/blocks/power_tb.sp` at ff_hot: 35 nA for the three blocks.
- **False strong-bleed turn-on at power-down entry (tt, ff_hot, fs_hot), HG about 0.9 V below VDD: header and
  bleed conducting together.** Cause: as the HG comparator was enabled, its long sink's channel charge kicked the
  output to 0.6 V just after the output reset was released. Fix: the output is held in reset for about 3 ns after
  the enable, in both comparators. Shown by `power_tb.sp`: HG within 6.6 to 8.5 mV of VDD when the strong bleed
  turns on, at all five corners.
- **HG comparator tripped 68 to 105 mV below VDD**, over the 0.1 V of the architecture at ff_hot. Cause: a width
  ratio of 4 in the common-gate comparator. Fix: ratio 2 with larger devices: 28 to 68 mV over five corners and
  12 mismatch draws (slow-ramp check of `power_tb.sp`).
- **Skew descent sped up below 0.3 V** (19 to 42 mV/us at tt, up to 64 at ss_cold). Cause: the NMOS decap on
  VVDD loses capacitance there (30% at 0.2 V at ss_cold). Fix: a PMOS decap whose well is on VDD only in skew
  bleed and shorted to VVDD otherwise (no gate tunnelling awake or in power-down). Shown by
  `benches/blocks/power_skew_tb.sp`: 10 to 11 mV/us at tt from 0.6 V down to 0.1 V.
- **Halving the NMOS decap raised the VVDD drop during a row write to 24-25 mV** (budget 20). Fix: 2 pF restored:
  15 mV at tt and ss_cold (`power_tb.sp`, row-write stand-in).
- **A `uic` start is not a defined power-down (R6).** Symptom: VDDP charged to 0.36 V and HG dipped to 0.18 V
  at t = 0. Cause: with `uic` the PSP models' inner gate nodes start at 0 V whatever `.ic` says. Fix: every bench
  holds the always-on nodes by `.ic` through the initial operating point, without `uic`
  (`benches/environment.inc`), and prints the guard figures.

## Column and sense amplifier (cavrix_column, cavrix_sa)

- **Size comments from first estimates were wrong** (kickback 0.16 V, not under 0.1 V; driver peak 50-72 mV,
  not under 10 mV; isolation leakage 0.48 nA, not 0.2 nA at ff_hot). Fix: the comments carry the measured values
  of `benches/blocks/column_tb.sp`.
- Bench faults found and fixed in `column_tb.sp`: comparisons in the control script read as redirects (now `lt`,
  `gt`); a Q-valid measure without `td` gave a negative time; a disturbance measure over the `uic` start gave a
  false 274 mV dip (now a 5-250 ns window); failed measures left old values (each now starts at -999 and a
  missing measure counts as a failure); leakage averaged before it settled.

- **The first cut's held bitline dipped 67.7 and 71.3 mV at fs_hot** (mismatch draws 2 and 4 of
  `benches/blocks/column_tb.sp` under `benches/design_run.py --seed`; limit 65 mV), a check the bench measured but
  did not apply. Cause: the hold PMOS (0.60/0.13 behind a NAND) barely matched the cell's read current. Fix in the
  reworked column (21 MOS to 10): a cross-coupled PMOS keeper pair, 0.80/0.13, each gated by the other bitline,
  so the line driven to VSS turns its partner's keeper fully on; the write pull-down is a two-high stack of
  1.00/0.13 under one shared WEN device. Worst dip 59.2 mV at fs_hot over draws 1 to 4, driven line at most 74 mV
  against the 130 mV trip; the bench now fails on both (`drive_errors`).

## Timing and decoder (cavrix_timing, cavrix_decoder)

- **Wordline fall too slow in the first cut** (0.42 ns at tt, 0.67 ns at ss_cold after the CLK rise). Cause:
  WLEN fell through the root clock gate, an lgcp_1 driving about 20 fF, then an and2_2. Fix: WLEN is a nor2b_2
  driven straight from CLK; the root gate is a dlhrq_1 latch with a nor2b_2. Shown by
  `benches/blocks/timing_tb.sp`: 0.19 ns at tt, 0.30 ns at ss_cold; idle energy 27 to 15 fJ a cycle.
- Bench faults found and fixed in `timing_tb.sp`: a PREB check that started before PREB had risen at ss_cold;
  PREB judged during the VDDP ramp, where the cells are not yet defined; idle energy windows that held the next
  access's enable set-up.

- **Data latches that captured nothing** (first attempt of the reworked timing block, 862 MOS to 664). The
  latch gate, a pulse ending on the sd2 delayed copy of GCK_RW, was 78 ps wide and reached 0.83 V at tt. Fix: the
  gate runs from the CLK fall until GCK_A has risen (nand3b_1, nor2_2, inv_4), 0.21 to 0.49 ns wide over the
  corners, inside the 1 ns hold; `timing_tb.sp` checks its pulse and DQ against WEN (`dq_*` figures).
- **timing_tb reported a failed run at every corner on the first cut.** A decode-margin measure on predecode
  lines that never fall printed "out of interval", which `benches/blocks/run.py` counts as a failure, though every
  figure met. Fix: the measure is taken only on lines that fall.

## Skew test (macro bench)

- **The T_B chosen by the sweep keeps 71 to 73% of cells, not 60 to 65%.** Symptom: `make tb-sweep` found no
  step up to 150 us that keeps 60 to 65% on both seeds and chose T_B = 149 us (50.8 and 57.8% kept by its
  count); the skew bench at that T_B kept 71.5 and 73.0% (design runs skew tt 1 and tt 2, 2026-12-24). Cause:
  the sweep counts a cell as kept by its state (the sign of q - qb) at T_B, but at the 25 mV floor the two
  nodes lie within about 20 mV of each other and the wake, not the state at T_B, decides what is read. The
  kept_fraction row (>= 50%) is met; the design target is not. Fix: each sweep step starts in the skew bleed
  with every cell written, bleeds, wakes as the skew bench does and probes the cells after the wake, on both
  passes (`make tb-sweep`, `doc/skew_sweep.md`). It chose T_B = 146 us (68.0 and 60.9% kept), and the skew
  bench at that T_B kept 68.0 and 60.5% (`signoff sim signoff/cavrix.toml skew --corner tt` on the netlist
  before the drawn array, 2026-12-25).
- **High nodes lag VVDD by 19 to 25 mV at the skew floor (R2; row skew_node_lag, limit 5 mV).** Symptom: at the
  end of each 149 us bleed at tt, VVDD is at 25 mV and the cells' nodes lie from about 10 mV below to 22 mV
  above it (skew tt 1: 21.6 and 19.4 mV in the two passes; tt 2: 23.4 and 24.6 mV). In the same runs the gated
  periphery rail VDDP is still at 0.36 to 0.39 V at the floor: in the skew bleed (SLEEP = 1, BLEED = 0) nothing
  discharges it. Likely cause (the bitlines were not saved in these runs, so it is not shown): the bitlines,
  precharged from VDDP, leak through the access transistors into the cells and give each cell a tilt by its
  column and data, which R2 asks to avoid. Fix: a weak clamp holds VDDP at VSS while SLEEP is high, and the
  bitlines follow it through the precharge devices (R15, `ip/cavrix_psw.spice`). The high nodes then lag VVDD
  by at most 3.97 and 1.83 mV, with the bitlines at 7.8 to 8.9 mV at the floor (the skew run named above).
- **The skew bench and the sweep stopped in the simulator three times on their way to sign-off** ("timestep
  too small"). Two sweep steps at 142 us stopped 9 to 14 ns after the SLEEP fall, as VDDP rose: the governor now
  holds the step to about 22 ps from 0.5 to 30 ns after each later wake. `signoff sim` sample 2 stopped at
  148.66 us at a clock rise, after steps of 1.37 ns: the awake phases now keep the step under 1 ns, as the
  startup deck's `.tran` does. Sample 1 then stopped at 149.20 us, 1 ns after SLEEP rose into the pass-2 bleed:
  the governor now has a window from -0.5 to 25 ns around each entry into a bleed, as at the power-down entry.
  The bleeds themselves take steps of up to 500 ns (`benches/stim/skew_governor.inc`). With these the skew
  bench ran through on both samples (`signoff sim signoff/cavrix.toml skew --corner tt`, 2026-12-25).
- **The array's extracted loads moved the skew test off its T_B** (rows kept_fraction and skew_node_lag; sign-off
  in `.ci/run` on a clean clone, 2026-12-25). Symptom: at T_B = 146 us the skew bench kept 50.8 and 32.8% of
  cells (samples 1 and 2), and the high nodes lagged VVDD by 11.0 and 9.1 mV, where `signoff sim` of the netlist
  before had kept 68.0 and 60.5% with a lag of 4.0 and 1.8 mV. Cause: the wire loads of the drawn array, lumped
  into `cavrix_array_wires` (VVDD 176 fF against the estimate of 30, bitlines 14.1 fF against 6), slow the skew
  descent from 9.3 to 9.5 mV/us to 8.4 to 8.8, so VVDD reaches its floor later and the high nodes have not yet
  settled to it at T_B. The sweep shows the same sensitivity (at 142 us it kept 61.3 and 55.5% with lags of 6.3
  and 3.6 mV). The sweep on the present netlist reproduces the sign-off figures at 146 us (52.7 and 34.0% kept,
  lags of 10.2 and 8.6 mV) and chose 158 us (69.9 and 58.2% kept, lags of 2.1 and 0.9 mV; `make tb-sweep`,
  `doc/skew_sweep.md`). Fix: T_B = 158 us. The skew bench then kept 70.3 and 58.2% with lags of 2.69 and
  1.41 mV, and 2 to 3 mask bits differ from the sweep's (`signoff sim signoff/cavrix.toml skew --corner tt`,
  2026-12-25 09:00, run folders kept in `build/skew158`).
- **The skew test stops working at ss and sf at the enrollment point** (R18; `make skew-corners`,
  `doc/skew_corners.md`, mismatch draw 1, T_B = 146 us). At ss_enroll the high nodes stop following VVDD below
  0.3 V (lag 133 mV at T_B, median 87 mV) and no cell turns in either pass, so the cells decay through their own
  leakage, the hard-bleed case of R2. At sf_enroll the lag is 9.0 mV against 5. Cause not isolated yet; not
  mended, listed in `signoff/pending` (skew-corners).

- **Written data outlasts the controller's power-down by far** (design review 2, case 5; `make pd-sweep`,
  `doc/pd_sweep.md`, samples 1 and 2). Symptom: from a written state, VVDD falls below 1 mV within 25 ns, but
  every cell's |q - qb| is below 1 mV only after 0.8 us at ff_hot, 110 to 132 us at tt, 1.8 to 2.7 ms at sf_cold
  and 74 to 93 ms at ss_cold, against the controller's placeholder of 10 ticks (10 us). Cause: each
  written-high node is left near the pull-up's threshold once VVDD is gone, and decays only through the cell's
  own leakage, least at ss and -20 C. The startup bench's guards did not see it, because its decks start with
  nothing written. Fix, not made: an active discharge of both storage nodes in power-down (for example a
  wordline pulse with the bitlines at VSS, which R1's wordline clamps must then allow), or PD_TICKS = 185,399
  with a wider counter; listed in `signoff/pending`.

- **The bleed-based tilt keeps cells on their leakage, not on their start-up offset** (R26; the model at T_B =
  158 us, `signoff sim signoff/cavrix.toml model --corner tt`, 2026-12-25 10:30). Symptom: masked error rates of
  29,759 and 30,411 ppm at tt against 100, no cell kept at ss, nearly every cell kept at ff, and no T_B that
  keeps 50% under 1,000 ppm. Cause: below about 150 mV each high node leaves VVDD and relaxes on its own
  leakage, so the residual at the wake is not common to the cells; it spreads by 60% of its mean and carries a
  write-independent part of 4.5 mV sd. Fix: the tilted wake (architecture, section 4). The right pull-up's
  source moves to a split rail VVDDR, which `cavrix_tilt` holds at VVDD -+ code x step through the wake, a
  shift common to every cell (R27). What went with the bleed tilt, because no figure needs it now: the BLEED
  pin and its decode, the slow skew sink and its comparator in `cavrix_bleed`, the switch that moved the
  decap's well, the T_B sweep (`make tb-sweep`, `make skew-corners`) and its records, and the skew bench's
  writes, bleeds and node-lag row. The strong bleed stays as the power-down's discharge.

## Tilt rail (cavrix_tilt)

All runs below are `python3 benches/blocks/run.py tilt_tb --corner C --rundir /work/runs/tilt` of 2026-12-25,
on the block as it stood at the time. The run folder keeps only the last run of each corner.

- **The split DAC lifted VVDD by 60 to 450 mV during the header's dead time** (60 ns after the SLEEP fall, codes
  1 to 63, tt; the plain wake 29 mV). Cause: at VVDD = 0 the sink has no headroom while the source still
  pushes its current into VVDDR and through the resistor into VVDD, and with matched mirrors the two currents
  only agree where the sink's drain sits at its reference diode's voltage, about 0.4 V. The 63-step wake also
  took 448 ns to 95% against 240 ns. Fix: the DAC waits until VVDD has passed about 0.1 V (common-gate detector,
  0.13 uA into VVDD while it waits), its current sources have L = 1 um, and a second comparator stops it about
  0.1 V below VDD. The 63-step wake then took 339 ns at tt. The lift fell to 46 to 89 mV at tt against 30 mV in
  the plain wake (18 and 52 to 76 mV at ss_cold, 59 and 87 to 94 mV at ff_hot; `/work/runs/tilt/final`), and
  that miss stands, its cause not yet isolated (candidates: the charge of the floating DAC output nodes as the
  steering closes, and the detector's 0.25 uA). A detector with its own diode let its output rise before its
  diode had settled and lifted VVDD by up to 240 mV at ss_cold; it now hangs on the sink line.
- **At code 63 VVDD never reached the tie.** Cause: near VDD the source runs out of headroom while the sink does
  not, and 126 uA through the header's on-resistance held VVDD below 95% of VDD. Fix: the DAC stops about 0.1 V
  below VDD (the HI comparator); the tie follows at 98% of VDD.
- **Step 0.545 mV with a 199 ohm resistor at tt** (budget at most 0.5 mV). Cause: the PMOS mirror at L = 0.5 um
  gave about 2.7 uA a step. Fix: 146 ohm.
- **The tie closed at 92.4 to 94.6% of VDD** (tt), before VVDD was within 5% of VDD. Cause: a width ratio of 3 in
  the common-gate comparator. Fix: ratio 2, 97 to 98% of VDD.
- **Code 0 left 0.56 mV of split during the ramp** (tt) with 8 um tie devices: at mid-rail both the NMOS and the
  PMOS of the tie are near threshold, and the right pull-ups' charging current (about 3 uA) ran through the
  resistor. Fix: 32 um each.
- **Power-down current 95 to 106 nA at ff_hot** (budget 10). Cause: the long NMOS of the bias chain leaked with
  VDD across them, the NMOS tie's gate sat at VDD over a grounded channel (about 11 nA), the long sinks leaked
  through their dump switches from VDD (about 30 nA) and the wide steering NMOS leaked through their gates. Fix:
  each long bias NMOS is cut by a minimum-length switch when off, the sink DAC sits on a footer that is off in
  power-down, the NMOS tie and the steering switches are off in power-down, where the resistor joins the rails.
  This brought it to 69 nA (a power-down probe of the block alone at ff_hot), and the miss stands: the
  remaining leakage is the DAC's 252 um of long devices at Vgs = 0 behind minimum-length switches. A header
  on the PMOS side did not help (63 nA), because the clamped gate line kept feeding the cut node.
- **A 1.3 mV split at the start of a plain wake** (ff_hot). Cause: the NMOS tie's gate rose in about 0.1 ns at the
  SLEEP fall and kicked VVDDR through its overlap capacitance. Fix: a slow pull-up (L = 4 um) on that gate.
- **The split reached 1.7 times its value for tens of ns after the DAC turned on** (code 24, tt, 17.4 mV against
  9.8 mV at VVDD = 0.2 V). Cause: a switched-off current source's drain rose to VDD, and at turn-on it pulled the
  shared gate line, which its 8 uA diode restores only slowly. Fix: a chosen bit runs into a dump until the DAC
  turns on, so its source never swings.
- **At ss_cold the split fell short at VVDD = 0.2 V at code 63** (9.0 mV against 21.5 mV). Cause: the 8 uA
  reference diodes had not yet charged the DAC's gate lines (about 1.3 pF). Fix: 32 uA diodes.

- **The skew bench stopped in its second wake** ("timestep too small" at a cell node, 99 ns after the SLEEP fall,
  design runs at tt on draws 3 and 4, 2026-12-25, `/work/runs/me/skew_s3`, `/work/runs/me/skew_s4`). VVDD had
  risen to 60 mV within 10 ns of the SLEEP fall, in the header's dead time, and stood at 116 mV, where the DAC
  turns on, while the step governor held the step only from 15% of VDD up, so the DAC's 54 uA came on in steps
  of about 1.5 ns. Fix: in a tilted wake the governor's 50 ps window starts at 7% of VDD, and a 200 ps window
  covers the tie (VVDD above 92% of VDD while the DAC is on, and the rise of the tie's gate), in the skew bench
  and in the model's wakes (`benches/stimulus.py`, TILTED_VVDD_WINDOW and GOVERNOR_TIE_HZ). The skew bench then
  runs through on both draws (`/work/runs/me/skewh_s3`, `skewh_s4`). The wider window costs: the model bench
  at tt took 7.5 to 8.2 CPU-min on draws 3 to 6 with the window of 15 to 92% alone, and takes 12.4 to 14.0
  with the committed one (`doc/model.md`, section 7).

## Flash clear (cavrix_psw, cavrix_decoder, cavrix_column)

- **The wordlines' fall leaves a residue that the cells amplify, so the clear does not shorten the power-down
  at tt.** Symptom: in the first cut (wordlines falling in 0.3 ns) every storage node is below 1 mV while
  the wordlines are high, but 4 ns after their fall the nodes sit at about -98 mV and |q - qb| grows to 79 mV
  within 1 us (clear design run tt, seed 3, `/work/runs/clear/clear_tt_s3`). With the wordlines falling over
  about 20 ns the power-down sweep still finds |q - qb| up to 66 mV at 1 us and below 1 mV only after 110 us,
  as long as without the clear (`make pd-sweep` runs of 2026-12-25, tt, sample 1, ones,
  `/work/runs/clear/pd_sweep`). Ones and zeros written give the same times (110.3 and 110.8 us, sample 1; 104.8
  and 105.3 us, sample 2) and the same last cell, so the data itself is erased. Cause: each pass gate's
  overlap and channel charge pull its node below VSS by tens of mV as the wordline falls below its threshold. The pass gates' Vt mismatch makes that kick differ by
  a few mV between q and qb, and the 40 to 100 mV between VVDD (0 V) and the nodes is enough supply for the
  cross-coupled pair to regenerate that difference slowly. The residue does not depend on the stored data.
  A trial of 8 cells on one bitline (VVDD and the bitline clamp ideal, seed 3) gave kicks of -93, -48, -41 and
  -37 mV at tt for falls of 0.3, 10, 40 and 100 ns, and |q - qb| of 2 to 15 mV 1.4 us later; holding the
  bitlines at 20 to 60 mV during the clear moved the nodes' common level up by as much but left |q - qb| at 3
  to 4 mV. Fix made: CLRB rises through a long PMOS, so the wordlines fall over about 20 ns. Not fixed: the
  residue stays above the 1 mV guard, so the controller's power-down count is not yet shortened
  (`signoff/pending`). Candidate fixes: a bitline level during the clear that leaves the nodes at or above
  VSS after the kick (stops the regeneration), or an equal wordline pulse at every wake, so that the plain wake
  and the wake after a clear start from the same residue.
- **Power-down current of the first cut of the clear: i_psw_logic_na 43.1 nA at ff_hot against 18.9**
  (idle design run ff_hot, seed 1, `/work/runs/clear/idle_ff_s1`). Cause: CLRB held 16 nand2_2 gates at VDD
  with VDDP off (0.46 nA of gate tunnelling each at ff_hot); each sequencer node at VDD leaked through one
  minimum NMOS (0.53 nA); the PMOS off in power-down at L = 0.18 um leaked 0.50 nA each; the three long delay
  PMOS, on in power-down, tunnel 0.43 nA each. Fix: CLRB driven from VDDP, so it sits at VSS in power-down;
  stacked minimum NMOS pull-downs (0.16 nA); PMOS off in power-down at L = 0.5 um (0.12 nA); the column's clear
  NMOS at minimum width. The sequencer now adds about 10 nA: `signoff sim signoff/cavrix.toml idle --corner
  ff_hot` (2026-12-25 19:06) gave i_pd_na 49.8 and 50.4 nA and i_psw_logic_na 27.9 to 28.9 nA on samples 1
  and 2, against 43.8 and 46.8 nA and 18.9 nA before.
- **CLRB floated up in power-down** once the bitline release sensed it (power_tb at tt: 2.05 nA against 1.05).
  Cause: with VDDP off both of CLRB's drivers are off, and the gate leakage of the sensing PMOS charged it.
  Fix: an off NMOS (gate at VSS) holds CLRB at VSS.
- **A SLEEP pulse shorter than the clear released the bitlines while the wordlines were still falling**
  (power_tb at tt, SLEEP high for 50 ns: bitlines free 6.5 ns after SLEEP fell, CLRB at half VDDP only after
  24 ns). Fix: the bitline clamp is released only once CLRB is near VDDP (BLCL = OR(SLEEP, CLRBN)): 32 ns.
- **Every wordline rose at the wake** once CLRB was driven from VDDP through the slow PMOS alone: CLRB lagged
  the 8 ns VDDP ramp by tens of ns, so the drivers raised every wordline against the clamps, and the plain
  wake gave 97% ones (clear design run tt, seed 3, reference run, `/work/runs/clear/clear_tt_s3c`). Fix: a
  second pull-up gated by SLEEP, on while SLEEP is low, so CLRB follows VDDP at the wake; the clear bench now
  prints wake_wl_max_mv and the reference's ones_pct.
- **"Timestep too small" in the clear bench** at 33.5 ns, as the wordlines rose after steps of 4 ns (tt, seed
  3). Fix: a governor window of about 200 ps from 20 to 450 ns after the power-down entry. The bench also
  stopped right after each `stop when` (201.1, 601.1 and 1401.1 ns), even where nothing moved, and could not
  resume. Fix: one `run` without stops; the post step counts each phase's time points from the raw file.
- **The startup bench stopped at its tolerance change** (design run tt, seed 3, 2026-12-25,
  `/work/runs/clear/startup_tt`): "singular matrix" at an array pull-up's inner gate node, then "timestep too
  small" at 1135.1 ns, where the phases switch to the clocked tolerances. The landed netlist (main, 9938af7)
  ran through that point on the same draw. Cause not isolated. On the merged netlist (the clear with the tilt
  block, c62d2bb) the same design run runs through and meets every startup row: wake 277.0 ns, ones 51.2%,
  38.7 pJ, no wrong bit, guards 0.00021 and 0.0000072 mV (`/work/runs/me/startup_s3`, 2026-12-25 19:53 to
  20:22, 28.5 CPU-min with eight runs on the cores). Whether a later change mended it or the stop moved
  elsewhere is not known; sign-off runs the bench at every corner on both samples.
- **The startup bench stopped at the flash clear in sign-off** (`.ci/run` on a clean clone of 7aea123,
  2026-12-25, tt, sample 2): "timestep too small" at a cell node at 2233.1 ns, 32 ns after the power-down
  entry, where the wordlines rise. The startup deck's governor had no window over the clear, which the clear
  bench needed for the same stop (above). Fix: the clear bench's 200 ps window over the clear in the startup
  deck too (`benches/stimulus.py`, startup's clear_window_ns); checked by `signoff sim signoff/cavrix.toml
  startup --corner tt` (README, section 4); the whole sign-off was not run again.
- **Open: the clear bench stopped in its wake at ss_cold** (same sign-off, sample 1): "timestep too small" at
  a cell node at 157.032 us, about 30 ns after the SLEEP fall of the wake after the clear, so the row has no
  figure there. Not mended yet; the skew bench's window over the first 30 ns after a SLEEP fall
  (WAKE_WINDOW_NS) is the candidate.
- Bench faults found and fixed: `column_tb.sp` still gave the bitcell five ports after the split rail added
  VVDDR, so it stopped at parse; `timing_tb.sp` and `power_tb.sp` gained the decoder's and the switch's new
  ports.

## Drawn array (layout/array.py)

- **Ones fell to 37.1 and 30.1% at tt on the first extraction** (ones_fraction row 40 to 60%; `signoff sim` of
  the startup bench with the array's layout key, samples 1 and 2, 2026-12-25). Cause: the two storage-node
  wires of a cross-coupled pair must cross, and in the Metal2 crossing the wire that crosses high passes the
  PMOS row and its well. It gains about 47 aF more coupling to VVDD, while the other gains about 30 aF to VSS
  and 22 aF to the wordline, so every cell leans the same way by about 0.4 to 0.6 offset sigma. A larger gap
  and a crossing in Metal3, or in Metal3 and Metal4, did not help enough without a large cell. Fix for the
  population: the crossing's orientation alternates in a checkerboard, and ones are then 51.2 and 48.4% (36
  bits of sample 1 changed, all from 0 to 1, 30 of them in flipped cells). Each cell keeps its lean, against the
  budget of 0.1 sigma; a point-symmetric cell is the fix proposed, listed in `signoff/pending`
  (array-systematic-offset).

## Simulator notes (macro benches)

- **Newton diverges to NaN, and the run cannot recover ("timestep too small" naming node xdut.xarr.xr0c0.q).**
  Symptom: with chgtol 1e-14 the startup deck stopped at the first read (1220.7 ns at tt), at a wake (202 to 217
  ns while VDDP rose, 385 to 451 ns while the cells resolved) or at a later read, depending on corner, method and
  netlist; the step was then cut eight times by 8 down to 1.25e-21 s. Cause, shown with `set ngdebug` (runs of
  2026-12-24 under /tmp, not kept): the first failed Newton iteration leaves NaN at every node ("non-convergence,
  node ... is nan"); ngspice's OSDI devices evaluate at the last iterate (they have no predictor of their own,
  unlike the built-in models), so every shorter step starts from NaN and fails too. The node named is only node 1
  of the matrix. Each failed attempt also costs 100 iterations (ngspice's minimum iteration limit). Newton
  diverges where a step is long against the regeneration time of the latches or cells resolving in it: the step
  grows by 2x a point in the quiet lead-in, and the truncation error sees the onset only one step late. On 64
  cells ramped through 2 kohm, 14 of 16 mismatch draws failed at default tolerances, none with the kit's
  gate-channel tunnelling current set to zero (a diagnosis only: the kit's models are signoff's), none with the
  step bounded at 200 ps, none with reltol 1e-4 and chgtol 1e-16. In the macro, every clocked failure struck 0.4
  to 0.7 ns after a rise that fires the sense amplifiers, or 1.3 to 1.9 ns after a write's fall at the cold
  corners (the cells flipping). Fix: a step governor in each deck (`benches/stim/NAME_governor.inc`, written by
  `benches/stimulus.py`), a sine on a 1 pF capacitor that touches no node of the macro, whose truncation error
  bounds the step to about 50 ps while VVDD lies between 15 and 92% of VDD with SLEEP low (each wake), and to
  about 22 ps after the rise that ends each access (rise + 0.15 to 1.4 ns: the sense after a read, the precharge
  after a write), over each write (fall + 0.8 to 3.2 ns) and over the power-down entry (-0.5 to 25 ns); chgtol
  1e-16 from the start until 5 ns before the clock restarts after the wake, and 1e-14 from there to the end, with
  reltol 1e-3 throughout. Tolerances only loosen: a change to tighter ones amid a run stopped it (2195.1 ns, at
  the power-down entry, at tt and ff_hot), and so did a governor of about 100 ps over the wake (ss_cold, seed 2,
  397.4 ns, while the cells resolved), and so did the first governor, which left out the rise after a write
  (sign-off at ss_cold, sample 2: 1861.1 ns, 1.1 ns after the rise that ended the last write; the design run of
  the same draw with that window ran through and printed the same figures as sign-off's later run). Tighter
  settings alone cost more and still failed: chgtol 1e-15 over the clocked phase took about 1,500 iterations a
  cycle, and reltol 1e-4 with chgtol 1e-16 over the wake failed at ss_cold (451.7 ns) once the periphery had
  changed. Shown by the startup runs of `signoff run` (README, Run times). The kit's OSDI models and ngspice's
  retry are not the project's to mend.
- **VDDP rose in 1.3 ns at wake.** The periphery switch turned on through two minimum NMOS: an inrush of about
  1.5 mA from the 1 nH supply, and the periphery's latches powered up in a step. The Newton failure above
  struck there first (202 ns at tt with trap integration). Fix: the upper device of the pull-down stack is
  0.15/8 um (`ip/cavrix_psw.spice`): VDDP ramps over 7.3 to 8.5 ns (10 to 90%), 90% after 14 to 19 ns, PRST
  released after 18 to 24 ns, off current unchanged (19.2 nA at ff_hot); `benches/blocks/power_tb.sp` at tt,
  ss_cold and ff_hot.

- **The power-down entry cost about 23,000 Newton iterations.** Symptom: after SLEEP rose at the end of the
  startup bench, the run took small steps for the whole 300 ns of power-down. Cause: with the periphery
  switch off, VDDP floated and decayed slowly through the periphery's leakage, with its latches half on. Fix: a
  weak clamp, 0.15/1 um NMOS gated by SLEEP, holds VDDP at VSS in sleep (R15; `ip/cavrix_psw.spice`); the entry
  then took about 2,000 iterations (startup design runs at tt, 2026-12-24, under /tmp, not kept). The
  power-down current at ff_hot is 43.8 and 46.8 nA (idle, samples 1 and 2, against 45.4 and 48.1 before): the
  switch's off current now flows through the clamp, so it counts in the periphery switch's share (18.9 nA)
  rather than the periphery's (1.2 nA).

The next four notes record the first cut's tolerance fixes, which the first note of this section supersedes.

- **"Timestep too small" while the cells resolve at the wake.** Symptom: the startup deck stopped at the wake,
  about 170 ns after SLEEP fell (VVDD near 0.5 V at tt, later at ss_cold), always naming the first node of the
  netlist. Cause: with ngspice's default charge tolerance (chgtol 1e-14 C) the truncation-error control ignores
  nodes that hold under 10 fC, so the time step ignores the storage nodes (under 1 fC) while many cells resolve
  together on a shared, moving VVDD, and the PSP models' Newton iteration then fails at every step size.
  Reproduced on 64 cells with VVDD fed through 2 kohm (fails on 7 of 8 mismatch draws at reltol 1e-3); it does
  not occur with VVDD from an ideal source or with 100 pF on it. Fix: tight tolerances (reltol 1e-4, chgtol
  1e-16) over each wake until the clock restarts and over each skew bleed, through `stop when` and `resume` in
  the decks (passes 32 of 32 draws over tt, ss and ff on the 64-cell case); the system holds CLK low during the
  first 47 cycles of the 50-cycle wake wait, so that this costly phase has no clock edges.
- **"Timestep too small" when the sense amplifiers fire or a row is written** (16 StrongARM latches, or 16
  cells, resolving together on VDDP or VVDD). Fix: chgtol 1e-15 (with reltol 1e-3) for all clocked operation.
- **"Timestep too small" just after a change of tolerances.** Symptom: with ngspice's defaults in the first
  200 ns of power-down and the tight tolerances from 1 ns before the SLEEP fall, the startup deck stopped 1.6 ns
  after the SLEEP fall, while VDDP rose through 0.55 to 0.70 V (tt, seed 1, a design run of this issue, not
  kept); the same deck with the tight tolerances from t = 0 went on through the wake. Cause not isolated: a
  change of tolerances by `resume` just before a burst of activity. Fix: the decks start with the tight
  tolerances and change them only once the cells have resolved and CLK is held low (`benches/stimulus.py`,
  `phases`).
- **"Singular matrix" at the power-down entry at ss_cold.** Symptom: with the clocked tolerances kept through
  the power-down entry, the startup deck at ss_cold (seed 1, a design run on 2026-12-24, not kept) stopped
  1.8 ns after SLEEP rose at the end of the bench, naming `xdut.vddp_sa` and the branch of its 0 V monitor, then
  "timestep too small", while HG rose and VDDP began to fall; tt, ff_hot and fs_hot went through. Cause not
  isolated: the periphery rail and the latches on it go high-impedance together as the periphery switch opens.
  Fix: the tight tolerances from 5 ns before the power-down entry (CLK low) to the end. With it the same draw
  ran through (design run ss_cold 1 of the README's results); the rerun of tt 1 moved the power-down entry
  figures a little (VVDD below 20 mV after 15.6 ns instead of 15.1; HG 7.7 mV below VDD at the bleed's turn-on
  instead of 10.7), and the README gives the figures of the runs with the fix.
- **"Timestep too small" at clock edges** (ff_hot and tt, at the first access cycles, exactly at a CLK edge,
  naming the first node). The clock then came through the XSPICE dac_bridge. Fix: the clock input of the bench's
  sg13g2_buf_4 is a PWL source with the same 100 ps edges (`benches/stim/NAME_clk.inc`); the other digital
  inputs keep d_source and dac_bridge.
- **XSPICE cuts the truncation tolerance.** With any XSPICE device in a deck ngspice sets trtol to 1 (from 7),
  which doubled the time points of an idle cycle; `set xtrtol=7` keeps the default.
- **Run time.** A PSP device costs about 6 us per evaluation here, and the first cut of the macro had 3,421
  devices (3,047 now): ngspice's `rusage all` after 100 ns of the idle deck at tt (11,777 equations, 128
  iterations) gave 21.3 ms of device load per Newton iteration, against 2.5 ms of factoring and 0.4 ms of solving.
  The device load dominates, so the KLU solver cannot help (tried: it also refuses the `.ic` of a node that only
  voltage sources touch, and ran the wake slower). At this cost the startup bench's 20,000 or so time points take
  far more than the architecture's 5-minute budget (Budgets; R11); the measured times are in the README.

## Error model and drift study (model/)

- **A plain wake gave 95.7% ones** (model wake of the array with header, bleed and tilt, tt, draw 3, IBIAS
  1 uA). Cause: the first-cut tie of `cavrix_tilt`, a PMOS with its gate at VSS from VVDD to VVDDR, is below
  threshold while the cells decide, so VVDDR lags VVDD (0.066 V at VVDD = 0.30 V, 0.21 V at 0.40 V, within
  5 mV from 0.5 V on) and every right pull-up starts weak. The drift study, which left `ip/` alone, put
  1 ohm in the tie's place in its transistor wakes (`python3 -m model.drift --tie ideal`), which gave 51.2%
  ones on the same draw (`/work/runs/drift/fit_ib1u` against `/work/runs/drift/fit_ib1u_ideal`, 2026-12-25).
  Fix, in the tilt block's first cut (`doc/blocks.md`, section 4): with TILT = 0 and in power-down the rails
  are tied, and in a tilted wake a comparator and a latch close the tie once VVDD is within about 3% of VDD;
  the model's plain wakes at tt then agree with the model's signs on 97.3 to 99.6% of the cells (`doc/model.md`,
  section 6).
- **Open: the model voided at fs_hot on sample 2** (same sign-off): "singular matrix" in the wake tilted toward
  1, so masked_error_rate has no figure there. Cause not isolated; not mended.
- **"Timestep too small" in the tilted wakes at ff_hot** (model bench, design runs of draw 3, 2026-12-25). The
  wake tilted toward 0 stopped at 464.6 ns, above the step governor's window of 15 to 92% of the supply, where
  steps of up to 1 ns ran while the tilt block's tie closed (97 to 99% of VDD, `doc/blocks.md`, section 4).
  With a 200 ps window over the tie alone, the wake tilted toward 1 of the same draw stopped at 280.4 ns, 80 ns
  after the SLEEP fall, where the DAC turns on at about 0.1 V (`/work/runs/me/model_t4`); the skew bench
  stopped at the same point (tilt rail, above). Fix: the governor of `model/wake.sp` holds about 50 ps from 7%
  of the supply and about 200 ps over the tie, as the skew bench's does; the same draw then runs through
  (`/work/runs/me/model_t3`, 9.9 CPU-min against about 5.9 for the draws that ran through before).
