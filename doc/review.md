# Cavrix review table

The findings of the plan's review (`design-review.md` of the shared plan, R1 to R12) and of its second review
(design review 2, cases 1 to 5), each with the run or test that closes it, or the issue that will. "Run" names a
bench of `signoff/cavrix.toml` (its rows are judged by `signoff run signoff/cavrix.toml`; "sign-off" below is
that run of 2026-12-24, README, Results) or a block bench under `benches/blocks/`. Figures are in the README's
results table, each with the run that made it.

## First review (R1 to R12)

| finding | what was built | closed by | state |
|---|---|---|---|
| R1 power-down current, always-on periphery | decoder, timing, columns, sense amplifiers on VDDP behind cavrix_psw (PMOS L = 0.26 um, VDDP clamped to VSS in sleep); only SLEEP/BLEED logic, header-gate pull-up, break-before-make, wordline clamp gates and Q isolation on VDD | `idle` bench at ff_hot: row `powerdown_current` (i_pd_na) and each block's share (i_header_na, i_bleed_na, i_psw_logic_na, i_periphery_na, i_sa_iso_na, i_ibias_na); block figures in `benches/blocks/power_tb.sp` | met: i_pd_na 43.8 and 46.8 nA at ff_hot (sign-off, samples 1 and 2; README, Results) |
| R2 hard bleed gives each cell its own tilt | slow skew sink mirrored from IBIAS (about 30 nA) with 2.4 to 3.7 pF on VVDD: 10-11 mV/us at tt | `skew` bench at tt: v_floor_mv, row `skew_node_lag` (node_lag_mv <= 5 mV); `benches/blocks/power_skew_tb.sp` at five corners | tt: not met on the first cut. High nodes lagged VVDD by 21.6 and 24.6 mV at the 25 mV floor (design runs skew tt 1, tt 2; limit 5 mV), with VDDP at 0.36 to 0.39 V through the skew bleed (`doc/failures.md`, skew test). VDDP is now clamped to VSS while SLEEP is high (R15, `ip/cavrix_psw.spice`); the skew bench has not been rerun since, and its sign-off run times out. ff_hot and fs_hot descend at 65-68 and up to 24.5 mV/us below 0.3 V (array leakage outweighs the sink), and at ss_cold high nodes lag 31-63 mV at 0.2 V (block bench): open for the corner study of the skew test (issue 3 of the architecture), listed in `signoff/pending` |
| R3 one T_B cannot serve every corner | the per-die T_B search is the controller's and the model's | issue 3 (model, controller) | not built; listed |
| R4 bulk write fails and inflates kept | rows written one a cycle; the write driver pulls one bitline to VSS while cross-coupled keepers hold the other at VDDP (cavrix_column) | `startup` bench: row `checkerboard_errors` (rows written one a cycle and read back) at every corner; `readpath` bench: row `readpath_errors`; `skew` bench: row `skew_write_errors`; `benches/blocks/column_tb.sp` at five corners with 3-sigma write cells | met for the checkerboard: rw_errors 0 in each of the ten startup runs of sign-off, readpath_errors 0 on both samples; skew_write_errors 0, 0 in the first cut's design runs (skew tt 1, tt 2), but sign-off's skew run times out, listed |
| R5 latches open in the high phase cut the previous read | RE, WE, A in fall-capture flip-flops held a whole cycle, D in latches open only just after a write's fall; WLEN after the decode settles; SAE and WEN from the held RE and WE | `startup` bench at every corner: the read of row 15 is followed by an idle cycle, and row `wordline_glitches` (wl_glitches = 0); `benches/blocks/timing_tb.sp` | met: wl_glitches 0 in each of the ten startup runs of sign-off (largest unaddressed wordline 5.2 mV, ff_hot 2) |
| R6 a `uic` start is not a defined power-down | every always-on node held at its sleep value by `.ic` through the initial operating point (`benches/environment.inc`, no `uic`: with `uic` the PSP models' inner gate nodes start at 0 V) | guard figures in every macro deck that void the run when tripped, and rows `startup_guard_vvdd`, `startup_guard_qdiff`, `skew_guard_vvdd`, `skew_guard_qdiff` (< 1 mV); tests/test_post.py plants a tripped guard | met for the startup bench: at most 0.0044 mV (ff_hot 2) (VVDD) and 0.047 mV (ff_hot 2) (q - qb) over its ten runs of sign-off; the skew guards, 0.00007 and 0.0003 mV in the first cut's design runs, are listed (time-out) |
| R7 a reference probed at read time hides a corrupted fingerprint | snapshot of all 256 cells at the end of the wake wait; reads compared with it; cells checked again after the reads | `startup` bench: row `startup_read_errors` counts reads against the snapshot, cells changed after it (changed_cells) and unresolved cells; tests/test_post.py plants a changed cell | met: read_errors 0, changed_cells 0, unresolved_cells 0 in each of the ten startup runs of sign-off |
| R8 the model's kept set is not the skew test's | | issue 3 (model: kept_agree_pct) | not built; listed |
| R9 noise at the metastable point | | issue 3 (model: noise_sigma_mv, kT/C bound, planted miss) | not built; listed |
| R10 the planted model fault | | issue 3 | not built; listed |
| R11 CI time per run | checkerboard folded into the startup deck; the read-path fault on the short `readpath` bench; each bench's time-out about twice its slowest run in sign-off | points, iterations and CPU time per phase of the startup and readpath benches (README, Run times) | not met: startup 23.4 CPU-min at tt against 8, readpath 8.1 against 3, skew about 2 h against 15 (architecture, section 6); the skew rows time out and are listed, as are the run times (`signoff/pending`, run-time-*) |
| R12 clocking every latch every cycle | clock gates: A flip-flops clocked only on accesses, D latches opened only in writes, RE and WE also on the one cycle after an access | `startup` bench: energy_pj with its breakdown by block (energy_timing_pj and the rest); `timing_tb.sp`: no clock edge on any flip-flop or latch in an idle cycle | energy_pj 34.1 and 33.9 at tt (sign-off, samples 1 and 2; row `wake_read_energy` met); the timing block takes 13.5 pJ, over the architecture's line of about 6 pJ for decode and clocks |

## Second review (design review 2, cases 1 to 5)

The cases were found by reading the plan; each is entered here briefly, with what this issue did.

1. **The kept-fraction row and the error row can pass on two different masks.** The skew bench's kept_pct comes
   from a transistor mask at the design T_B, while the model (not built) would compute error_ppm on its own set.
   Rule for the model: at tt, error_ppm is computed on the mask of the transistor skew passes at the skew bench's
   own T_B, and the run fails if that mask keeps under 50% of cells. Not built yet; listed in `signoff/pending`.
2. **Searching T_B on pass 1 alone makes the mask depend on the die's balance of ones.** The skew bench's T_B is
   chosen by the total share kept after both passes (`make tb-sweep`, both passes at each step). Rule for the
   controller and the model: the search runs both passes at each step and stops on the total kept share (about
   60%). Controller and model not built yet; listed. The sweep's own count proved wrong: it judges a cell by its
   state at T_B, not by a read after the wake, and the skew bench at its T_B keeps 71.5 and 73.0%, not 60 to 65%
   (`doc/failures.md`, skew test; listed as tb-sweep-criterion).
3. **No bench entered power-down from the awake state.** Fixed: the startup bench ends with SLEEP = 1 from the
   awake state (BLEED high throughout) at every corner, and feeds row `powerdown_entry` (VVDD below 20 mV
   within 200 ns), `bbm_hg_drop` (HG within 100 mV of VDD when the strong bleed turns on) and `bbm_wake_lead`
   (the strong bleed off before HG falls 0.1 V at the wake). Sign-off at the five corners on samples 1 and 2:
   VVDD below 20 mV after 13.7 to 21.6 ns; HG at most 9.2 mV below VDD as the bleed turns on; the bleed off at
   least 13.1 ns ahead of HG at the wake (README, Results). All three rows are met. An early ss_cold run
   stopped in the simulator at this entry; the fix is in `doc/failures.md`, simulator notes.
4. **The model drops kept cells whose skew value opposes their start-up value.** Rule for the model: step 3 keeps
   a cell if either written value flips above V_B, as the controller does, and error_ppm counts its error against
   the enrolled start-up value. The skew bench prints kept_differs (kept cells whose kept value differs from the
   fingerprint). Model not built yet; listed.
5. **Nobody is assigned the power-down that must precede the enrolled fingerprint.** Rule for the controller:
   every enrollment starts with SLEEP = BLEED = 1 for the swept worst-case minimum power-down time, then wakes,
   waits 50 cycles and reads; its bench starts with written data that survives shorter power-downs. The sweep of
   the minimum power-down time is not built yet; controller and sweep listed.
