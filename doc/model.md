# Cavrix error model

The error model predicts the start-up errors of the bits that the tilted-wake skew test keeps. It is one
command bench, `model` (`python3 -m model.bench`, numpy and scipy), that simulates the array with its wire
loads, header, bleed and tilt through the netlist that signoff supplies, in its own run folder, at every corner
and mismatch sample of the `masked_error_rate` row. Its decks are templates under `model/` (`offset.sp`,
`noise.sp`, `wake.sp`), filled in the run folder by `model/decks.py`. The equations are in
`model/error_model.py`.

## 1. Equations

Each cell i has a start-up offset V_os,i(V,T), positive for a cell that starts at 1, a tilt gain k_i, and each
temperature a noise sigma sigma_n(T). Enrollment runs at 1.2 V and 27 C. A tilted wake with the split
x = VVDDR - VVDD moves the offset to V_os,i - k_i x. The pass toward 1 has a split x_1 < 0, the pass toward 0 a
split x_0 > 0, each read of a pass is noisy, and a cell is kept when all N reads of both passes agree:

    s_i      = sign V_os,i(1.2 V, 27 C)
    P_i      = [Phi(s_i (V_os,i - k_i x_1) / sigma_n) Phi(s_i (V_os,i - k_i x_0) / sigma_n)]^N
    p_i(V,T) = Phi(-s_i V_os,i(V,T) / sigma_n(T))
    error_ppm = 1e6 x max over (V,T) of sum_i P_i p_i(V,T) / sum_i P_i

Each kept cell is counted against its enrolled value (design review 2, case 4). The splits of a code c are
c times the split a code step of each pass, measured in the array (section 2). The controller's search
(architecture, section 4) runs on the expected kept share, the mean of P_i: from code 63 down, the first code
whose share reaches the target. The error row is judged at that code, the die's own. A search that reaches the
target at its first code, or at none, is the controller's failure, and the run then prints no error rate. An
expected share under 10% fails the run (R3).

The transistor runs have no noise, so the transistor mask is compared with the noiseless rule, one read a pass
(R32):

    kept_i = [sign(V_os,i - k_i x_1) = sign(V_os,i - k_i x_0)]

which is |V_os,i| > k_i t for a split of -t and +t.

The drift figure is the spread that a gain common to the cells leaves (R31, `doc/drift.md`):

    g_p = sum_i V_os,i(p) V_os,i(enroll) / sum_i V_os,i(enroll)^2,   drift_sigma = max over p of sd_i (V_os,i(p) - g_p V_os,i(enroll))

## 2. Steps

The steps of architecture section 8 are carried out as follows.

| step | deck | what it does |
|---|---|---|
| decision supply | `offset.sp` | every source at 0 V; at each of the nine points 1.08, 1.2, 1.32 V x -20, 27, 85 C, the VVDD where the storage nodes' median common mode is 0.417 of VVDD with a 3 nA charging sink on each node (at 1.2 V, scaled with the supply); both constants fitted on transistor wakes of draws 3 to 6 (`doc/drift.md`, section 3) |
| start-up offset | `offset.sp` | a source from q to qb in every cell; all 256 bisected together on the sign of their current at each point's decision supply, from +-0.2 V (at most half the decision supply) in 10 steps (0.39 mV at most) |
| tilt gain | `offset.sp` | the same bisection at 1.2 V and 27 C with VVDDR split from VVDD by +10 and -10 mV; k_i = (V_os,i(-d) - V_os,i(+d)) / 2d |
| operating point check | `offset.sp`, `noise.sp` | V(q) - V(qb) against the source after every operating point, within 0.5 mV, and both ends of the bracket of opposite sign in every cell; a miss fails the run (R9) |
| noise | `noise.sp` | each source at its cell's balance point in series with 1 H; `.noise` of V(q, qb) of four cells from 1 kHz to 10 GHz at 1.2 V and each temperature, with the sparse solver; checked against sqrt(kT/C) within 0.5 to 10 times (R9) |
| split | `wake.sp` | two tilted power-ups of the array with its header, bleed and tilt at the design code (`TILT_CODE` of `benches/stimulus.py`), toward 1 and toward 0, at 27 C and 1.2 V on the corner's process; the split at each cell's decision (its nodes 0.1 V apart), median over the cells |
| transistor mask | `wake.sp` | the same two wakes read 400 ns after the SLEEP fall: kept_pct, and kept_agree_pct against the noiseless rule; at tt, a mask under 50% prints no error rate (design review 2, case 1) |
| power-up | `wake.sp`, tt only | a plain wake, read 400 ns after the SLEEP fall; agree_pct is the share of cells whose s_i equals it |

The bench prints error_ppm (at the searched code), agree_pct (tt), kept_model_pct (the expected share at the
searched code), kept_agree_pct, offset_sigma_mv, noise_sigma_mv and drift_sigma_mv as `name = value`, beside
kept_pct, search_code, the splits of both passes, the same error and share at the design code, the worst
point, the tilt gain and its spread, ktc_sigma_mv and the CPU time of each phase. Any failed simulation, error
line in a log, missing or garbled result, or failed check makes it print the reason and no figure, and exit 1.
In the decks the wordlines are held at VSS; the bitlines are at VSS in sleep and rise to the supply in 20 ns
after the SLEEP fall, and sit at the supply in the DC decks. SLEEP comes through 2 kohm and 10 fF, TILT and TPOL
are static sources, and IBIAS comes from a 1 uA PMOS mirror, as in the macro benches.

## 3. One kept set

kept_fraction and the error row must judge the kept set that enrollment gives the die (architecture,
section 4). The error row is judged at the die's own code, found by the controller's rule on the model's
expected share. A single design code cannot serve both rows on every die. On draws 3 to 6 the split a code
step in the array ranges from 0.33 to 0.45 mV and the offset sigma from 20 to 23 mV, so the code at which a
die keeps 52% ranges from 20 to 27 (section 5). At any one code, 8 reads a pass hold 100 ppm on one of these
dies only where another keeps under 50%. The skew bench cannot repeat the search on transistors: a
transistor run has no noise, and each code would cost two tilted wakes. It therefore runs at the design code
27, the largest code that the search found on draws 3 to 6 with the splits of code 24 (section 5). A larger
code keeps fewer cells, so a die whose own code is at most 27 keeps at least as many cells at its own code as
the skew bench finds at 27, and kept_fraction is then a lower bound on the die's enrolled share. With the
splits measured at code 27 itself the search ends at codes 28, 24, 20 and 24 on draws 3 to 6 (section 6), so
the bound holds on three of the four draws and misses by one code on draw 3. The model prints search_code on
the judged draws, so that the bound can be read off. The two rows still judge two sets, which is listed in
`signoff/pending` as one-kept-set.

## 4. Mismatch alignment

Every deck instantiates the array first, so each cell draws the mismatch of the macro's array (architecture,
section 8). The tilt block follows the header and bleed in both the model's wake deck and the macro, so its
DAC draws the same mismatch in both.

## 5. Design constants

The reads a pass, the target and the design code were chosen from the model's weighted curve on draws 3 to 6
at tt (`make model-draws`, that is `python3 -m model.draws --corner tt --seeds 3 4 5 6`, 2026-12-25 19:00 to
19:15, run folder `/work/runs/me/md_tt`, at design code 24 with the constants above). The table gives the
expected kept share and the weighted error at the code where the search with 8 reads a pass and a 52% target
ends, from each draw's own split a step. With 4 reads a pass the same search ends at 79, 85, 154 and 18 ppm on
draws 3 to 6, and with 1 read a pass at 272, 437, 440 and 61 ppm; on draws 3 to 5 no code then keeps 50% at
100 ppm or less. With 8 reads a pass the codes that keep at least 50% at 100 ppm or less are 27 to 29, 23 to
26, 20 to 21 and 19 to 25 on draws 3 to 6, with no code common to all four.

| draw | split a step, toward 1 and 0 (mV) | searched code | expected kept (%) | weighted error (ppm) |
|---|---|---|---|---|
| 3 | -0.361, 0.328 | 27 | 53.1 | 60 |
| 4 | -0.378, 0.348 | 24 | 53.0 | 77 |
| 5 | -0.454, 0.414 | 20 | 52.9 | 82 |
| 6 | -0.429, 0.390 | 23 | 53.3 | 18 |

The constants are N = 8, a 52% target and design code 27 (`benches/stimulus.py`).

## 6. Results

The model bench was run as design runs at the five corners on draws 3 to 6 (`python3 -m model.draws --corner
C --seeds 3 4 5 6 --jobs 1 --rundir /work/runs/me/md`, 2026-12-25 21:03 to 22:00, five corners at once with
other runs on the cores, with the step governor of `model/wake.sp` as committed). Every run ran through;
none voided. The table gives the splits of the two tilted transistor wakes at the design code 27, the
transistor mask's share, kept_agree_pct, agree_pct (tt only), the code where the search ends, the expected
share there, the error rate there with its worst point, the drift sigma and the CPU time.

| corner | draw | split toward 1, 0 (mV) | transistor kept (%) | kept_agree (%) | agree (%) | searched code | expected kept (%) | error (ppm) | worst point | drift sigma (mV) | CPU-min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | -9.60, 8.93 | 65.6 | 96.1 | 99.2 | 28 | 52.1 | 29.3 | 1.2 V, 85 C | 2.99 | 14.0 |
| tt | 4 | -10.09, 9.50 | 60.2 | 96.9 | 99.6 | 24 | 53.1 | 74.0 | 1.32 V, -20 C | 2.87 | 13.2 |
| tt | 5 | -12.04, 11.27 | 54.7 | 96.5 | 97.3 | 20 | 53.0 | 74.7 | 1.32 V, -20 C | 2.80 | 12.9 |
| tt | 6 | -11.40, 10.59 | 59.0 | 96.5 | 98.0 | 24 | 52.0 | 12.4 | 1.2 V, 85 C | 2.72 | 12.4 |
| ss_cold | 3 | -10.26, 9.02 | 65.2 | 97.7 | - | 26 | 52.9 | 123.1 | 1.32 V, 85 C | 2.73 | 14.7 |
| ss_cold | 4 | -10.72, 9.62 | 60.2 | 95.7 | - | 23 | 52.3 | 229.0 | 1.2 V, 85 C | 2.60 | 13.8 |
| ss_cold | 5 | -12.76, 11.28 | 51.6 | 95.3 | - | 19 | 52.5 | 98.2 | 1.2 V, 85 C | 2.67 | 13.0 |
| ss_cold | 6 | -12.17, 10.61 | 57.4 | 95.3 | - | 23 | 52.7 | 3.1 | 1.08 V, 85 C | 2.55 | 13.2 |
| ff_hot | 3 | -8.39, 8.47 | 73.0 | 89.1 | - | 30 | 52.5 | 18.5 | 1.08 V, 85 C | 3.14 | 10.2 |
| ff_hot | 4 | -8.86, 9.06 | 69.1 | 89.8 | - | 26 | 52.2 | 133.7 | 1.08 V, 85 C | 2.90 | 9.8 |
| ff_hot | 5 | -10.73, 10.79 | 64.1 | 88.3 | - | 21 | 52.5 | 39.5 | 1.2 V, 85 C | 2.89 | 9.3 |
| ff_hot | 6 | -10.05, 10.10 | 68.4 | 89.5 | - | 25 | 52.6 | 6.0 | 1.08 V, 85 C | 2.75 | 9.7 |
| sf_cold | 3 | -10.12, 9.98 | 63.7 | 91.8 | - | 24 | 53.1 | 0.1 | 1.08 V, 85 C | 0.91 | 11.5 |
| sf_cold | 4 | -10.67, 10.63 | 59.4 | 92.6 | - | 22 | 53.6 | 0.5 | 1.2 V, 85 C | 0.96 | 9.7 |
| sf_cold | 5 | -12.76, 12.57 | 51.2 | 93.8 | - | 17 | 52.2 | 0.8 | 1.2 V, 85 C | 0.95 | 9.8 |
| sf_cold | 6 | -12.05, 11.81 | 56.2 | 94.5 | - | 21 | 52.4 | 0.0 | 1.2 V, 85 C | 0.85 | 10.2 |
| fs_hot | 3 | -8.93, 7.93 | 69.5 | 74.6 | - | 38 | 52.1 | 8.2 | 1.32 V, -20 C | 3.01 | 11.1 |
| fs_hot | 4 | -9.37, 8.43 | 66.0 | 71.9 | - | 41 | 52.5 | 1.8 | 1.32 V, -20 C | 2.56 | 9.9 |
| fs_hot | 5 | -11.22, 9.99 | 60.9 | 74.6 | - | 31 | 52.5 | 8.9 | 1.32 V, -20 C | 2.67 | 10.0 |
| fs_hot | 6 | -10.61, 9.41 | 66.8 | 78.5 | - | 33 | 52.6 | 52.9 | 1.08 V, 85 C | 2.70 | 10.6 |

At tt the error row holds on every draw, at 12 to 75 ppm, and the rows of design review 2 hold with margin:
the transistor mask keeps 54.7 to 65.6% (at least 50), kept_agree_pct is 96.1 to 96.9% (at least 95) and
agree_pct 97.3 to 99.6% (at least 95). Away from tt the error row misses on three of the sixteen draws:
at ss_cold on draws 3 and 4 (123 and 229 ppm, worst at 85 C) and at ff_hot on draw 4 (134 ppm, worst at
1.08 V and 85 C). sf_cold, whose drift sigma is 0.85 to 0.96 mV, stays under 1 ppm. Each searched code keeps
an expected 52.0 to 53.6%, and the transistor mask at the design code keeps 51.2 to 73.0% at every corner.
kept_agree_pct, judged at tt only, falls to 88 to 90% at ff_hot and 72 to 79% at fs_hot: there the
transistor mask and the noiseless rule disagree on 10 to 28% of the cells, and the cause is not isolated
(listed as model-agree-corners). On the judged draws
at tt, `signoff sim signoff/cavrix.toml model --corner tt` (2026-12-25 21:19 to 21:40) gave 47.4 and 229.7 ppm,
agree_pct 97.7 and 97.3%, model_mask_kept 61.3 and 57.8% and kept_agree_pct 97.7 and 96.1% on samples 1 and 2,
so the error row misses at tt on sample 2.

The sign-off figures of draws 1 and 2 are in the datasheet (`doc/datasheet.md`, section 5) and README,
section 4. Three earlier design runs of draw 3 with other governors are recorded in `doc/failures.md` (error
model): with the window of 15 to 92% alone the wake toward 0 at ff_hot stopped at the tie, and with the tie
window alone the wake toward 1 stopped at the DAC's turn-on.

## 7. Run time

The model bench took 12.4 to 14.0 CPU-min at tt and 9.3 to 14.7 CPU-min at the other corners in the design runs of
section 6, against the targets of 8 at tt and 3 at a corner (R21). Its phases at tt, draw 3 took 162 CPU-s for the offsets and tilt gains, 231 and 251 for the two tilted wakes, 176 for the plain power-up and 20 for the noise (14.0 CPU-min); at ss_cold the offsets took 322 CPU-s. The
tilted wakes cost most: the step governor holds about 50 ps from 7% of the supply, below the DAC's turn-on,
to 92%, and about 200 ps over the tie, where the runs stopped without it (`doc/failures.md`, error model);
with the window of 15 to 92% alone the bench took 5.9 to 8.9 CPU-min. The miss is listed as run-time-model.

## 8. Not met

Listed in `signoff/pending`, with their figures: the error row at the corners where it misses on the judged
draws (masked_error_rate), drift-sigma, one-kept-set, model-check-noise, model-agree-corners and
run-time-model. The stretch row of 1 ppm is printed and gates nothing.
