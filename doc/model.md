# Cavrix error model

The error model predicts the start-up errors of the bits that the skew test keeps. It is one command bench,
`model` (`python3 -m model.bench`, numpy and scipy), that simulates the array with its header and bleed
through the netlist that signoff supplies, in its own run folder, at every corner and mismatch sample of the
`masked_error_rate` row. Its decks are templates under `model/` (`offset.sp`, `noise.sp`, `wake.sp`), filled
in the run folder by `model/decks.py`. The equations are in `model/error_model.py`.

## 1. Equations

Each cell i has a start-up offset V_os,i(V,T), positive for a cell that starts at 1, and each temperature a
noise sigma sigma_n(T). Enrollment runs at 1.2 V and 27 C. The enrolled value, the error probability of a
cell and the figure are:

    s_i      = sign V_os,i(1.2 V, 27 C)
    p_i(V,T) = Phi(-s_i V_os,i(V,T) / sigma_n(T))
    error_ppm = 1e6 x max over (V,T) of the mean of p_i over kept cells

Each kept cell is counted against its enrolled value, whichever skew pass flipped it (design review 2,
case 4). The read after a wake from a skew bleed of length T_B is predicted from the cell's residual
differential r_i(T_B) = V(q) - V(qb) at the end of the bleed, against its start-up offset:

    read_i(T_B) = [r_i(T_B) + V_os,i(1.2 V, 27 C) > 0]
    kept_i      = [read_i with ones written = read_i with zeros written]

This rule predicts the read after the wake, never the state at T_B (R22). The residual of each pass comes
from one bleed transient, so the T_B search costs no further simulation. The search steps T_B by 1 us and
stops at the shortest T_B whose total kept share, both passes at each step, reaches 60% (design review 2,
case 2). A kept set under 10% fails the run (R3).

## 2. Steps

The steps of architecture section 8 are carried out as follows.

| step | deck | what it does |
|---|---|---|
| decision supply | `offset.sp` | every source at 0 V; at each of the nine points 1.08, 1.2, 1.32 V x -20, 27, 85 C, the VVDD where the storage nodes' common mode takes the wake's share of it (section 3) |
| start-up offset | `offset.sp` | a source from q to qb in every cell; all 256 bisected together on the sign of their current at each point's decision supply, from +-0.2 V (at most half the decision supply) in 10 steps (0.39 mV at most) |
| operating point check | `offset.sp`, `noise.sp` | V(q) - V(qb) against the source after every operating point, within 0.5 mV, and both ends of the bracket of opposite sign in every cell; a miss fails the run (R9) |
| noise | `noise.sp` | each source at its cell's balance point in series with 1 H; `.noise` of V(q, qb) of four cells from 1 kHz to 10 GHz at 1.2 V and each temperature, with the sparse solver (KLU breaks `.noise`); sigma_n is the rms of the four; checked against sqrt(kT/C) of the differential node capacitance from its impedance at 100 GHz, within 0.5 to 10 times (R9) |
| residual | `wake.sp` | the array, its wire loads, header and bleed at 27 C and 1.2 V on the corner's process, started in the skew bleed with every cell written (ones, then zeros), bleeding for T_B at tt and for twice T_B at the other corners |
| transistor mask | `wake.sp`, tt only | the same transient woken at the design T_B (`T_B_NS` of `benches/stimulus.py`) and read 400 ns after the SLEEP fall; when the mask keeps under 50%, the run prints kept_pct (the row model_mask_kept, at least 50%) and no error rate (design review 2, case 1) |
| power-up | `wake.sp`, tt only | 200 ns of power-down, then a wake, read 400 ns after the SLEEP fall; agree_pct is the share of cells whose s_i equals it |

The bench prints error_ppm, agree_pct, kept_model_pct, kept_agree_pct (tt), offset_sigma_mv and
noise_sigma_mv as `name = value`, beside kept_pct (the transistor mask, tt), t_b_us, kept_n, the worst
point, ktc_sigma_mv and the CPU time of each phase. Any failed simulation, error line in a log, missing or
garbled result, or failed check makes it print the reason and no figure, and exit 1. In the decks the
wordlines are held at VSS. The bitlines are held at VSS in sleep and rise to the supply in 20 ns after the
SLEEP fall, as the periphery rail does, and at the supply in the DC decks. SLEEP and BLEED come through
2 kohm and 10 fF, and IBIAS from a 1 uA PMOS mirror, as in the macro benches.

## 3. Where start-up decides

A cell's value is set during the VVDD ramp, while its storage nodes charge. A bisection with VVDD held at a
fixed level finds the static balance point, which agreed with the transistor power-up on only about 80% of
the cells at tt (sample 1, VVDD from 0.25 to 0.55 V). In the wake the nodes' common mode lags the static one,
because each node draws its charging current. Each storage node therefore carries a sink of that current in
the DC decks, and each point's decision supply is found where the deck puts the nodes' common mode at the
share of VVDD that the wake shows. The constants below come from the transistor wake of the tt power-up,
sample 1.

| constant | value | source |
|---|---|---|
| charging current | 2 nA on each storage node at 1.2 V, scaled with the supply | with it the deck's median common mode is 0.175 V at VVDD = 0.45 V, the wake's 0.171 V |
| common-mode share | 0.38 of VVDD | the wake's median common mode at VVDD = 0.45 V, from where 96.5% of the cells hold their final sign |

The decision supply of a point is searched from 0.2 to 0.55 of the supply with every source at 0 V, on the
median common mode of 32 cells spread over the array, and interpolated. At tt, sample 1, it is 0.529 to
0.539 V at -20 C, 0.445 to 0.455 V at 27 C and 0.336 to 0.351 V at 85 C over the three supplies: hot cells
decide at a lower VVDD. The study below chose the charging current with the decision supply held fixed
(agreement with the tt power-up in %, samples 1 and 2, run folder `build/cal`). The common-mode criterion
gives about 2 to 2.5 nA at 0.4, 0.45 and 0.5 V alike.

| decision supply | 1 nA | 2 nA | 3 nA | 4.5 nA | 7 nA |
|---|---|---|---|---|---|
| 0.40 V | 98.4, 96.1 | 95.3, 93.0 | 94.9, 92.2 | 94.9, 91.8 | 94.1, 91.8 |
| 0.45 V | 96.1, 94.5 | 98.4, 95.7 | 96.9, 93.8 | 94.9, 91.8 | 94.1, 91.8 |
| 0.50 V | 89.5, 90.2 | 95.3, 94.1 | 97.7, 97.3 | 98.0, 94.1 | 94.9, 91.4 |

The constants were taken from the same samples whose agreement the model_agreement row judges, so at tt and
27 C that row is not an independent test of them. `make model-check` (`python3 -m model.check`) is the test
away from 27 C: it runs the bench's decision search and bisection, and a transistor power-up of the array at
each of the nine points, on the mismatch draw of seed 1 at tt (run folder `build/model_check/tt_seed1`,
2026-12-25, 10:21 to 10:28, the bench of this page). Its results are given below. The last column counts,
among the 147 cells that the transistor skew mask of section 5 keeps, those whose power-up value on
transistors differs from the one at 1.2 V and 27 C.

| point | cells changed from 1.2 V, 27 C, transistor | model | model sign against the transistor power-up | kept cells changed, transistor |
|---|---|---|---|---|
| 1.08 V, -20 C | 6 | 8 | 97.3% | 1 |
| 1.2 V, -20 C | 6 | 9 | 97.7% | 1 |
| 1.32 V, -20 C | 6 | 10 | 97.3% | 1 |
| 1.08 V, 27 C | 1 | 0 | 99.2% | 0 |
| 1.2 V, 27 C | 0 | 0 | 98.8% | 0 |
| 1.32 V, 27 C | 0 | 1 | 98.4% | 0 |
| 1.08 V, 85 C | 18 | 11 | 93.8% | 2 |
| 1.2 V, 85 C | 18 | 10 | 93.4% | 2 |
| 1.32 V, 85 C | 18 | 10 | 93.4% | 2 |

The model finds too many cells changed at -20 C and too few at 85 C. With the decision supply held at 3/8 of
the supply instead of searched, the first cut found 37 and 45 cells changed at 1.2 and 1.32 V and 85 C, and
agreed with the transistor power-ups there on 91.8 and 88.7% (run folder `build/check`). The `trrandom` noise
runs on the weakest kept cells that architecture section 8 also asks of the make target are not built.

## 4. Mismatch alignment

Every deck instantiates the array first, so each cell draws the mismatch of the macro's array (architecture,
section 8; tool notes). For a command bench with `cell` listing cavrix_array, cavrix_array_wires, cavrix_header
and cavrix_bleed, `$SIGNOFF_NETLIST` holds those four subcircuits and no other, and `$SIGNOFF_HEADER` holds the
kit's corner libraries with mismatch, the seed, `.temp` and `.param vdd` (`signoff sim`, tt, 2026-12-25). The
draws were found the same. The threshold shift (`delvto`) that ngspice reports for three devices of the array
(r0 c0 left pull-down, r7 c9 right pull-up, r15 c15 left pass gate: 21.80, -4.31 and -3.89 mV) is the same in a
deck of the array alone on signoff's header of tt, sample 1, as in a deck of the whole macro on the kit's header
with seed 1 (`build/trial/draw`). The model's power-up of the array alone at tt, sample 1, read `29b2 0ad8 1b65
...`, and the startup bench on the whole macro read `29f2 0ad8 1b65 ...` (README, section 4), 255 of 256 bits
equal. The cause of the one bit that differs (row 0, column 6) was not looked into; the model's decks leave out
the periphery that the macro's wake has.

## 5. Results

The design T_B is now 158 us (`benches/stimulus.py`). At that T_B the bench at tt was run by `signoff sim
signoff/cavrix.toml model --corner tt` (2026-12-25, 10:30 to 10:36, both samples, one ngspice process each,
run folders kept in `build/model158`). Its figures are given below. Both samples ran through, and both masks
keep more than 50%. In that run a mask under 50% still voided the run; since, it fails the row
model_mask_kept instead, with no error rate printed, so that the model fault's catch is a row that fails. The model's transistor wakes keep 78.5 and 66.8%, where the skew bench on the whole
macro keeps 70.3 and 58.2% at the same T_B (README, section 4), so the model's mask is not yet the skew
bench's (listed in `signoff/pending` as review2-case1).

| figure | tt, sample 1 | tt, sample 2 | limit |
|---|---|---|---|
| agree_pct | 98.8 | 95.7 | at least 95 |
| kept_agree_pct | 95.7 | 94.5 | at least 95 |
| kept_pct, transistor mask at T_B = 158 us | 78.5 | 66.8 | at least 50 (case 1) |
| kept_model_pct, the rule at T_B = 158 us | 80.5 | 69.9 | |
| error_ppm, worst point | 29,759 (1.32 V, -20 C) | 30,411 (1.32 V, -20 C) | at most 100 |
| offset_sigma_mv, at 1.2 V and 27 C | 20.95 | 19.99 | |
| noise_sigma_mv, at 27 C | 2.43 | 2.42 | |
| sqrt(kT/C), at 27 C | 2.25 mV | 2.24 mV | |
| CPU time | 6.0 CPU-min | 6.1 CPU-min | 8 at tt |

The other corners were run the same way at 158 us, one `signoff sim ... --corner C` each (10:46 to 11:00,
run folders kept in `build/model158`). They gave the same figures as at 146 us below, except sf_cold, whose
error rate is 7,334 and 14,387 ppm, and ss_cold again voids (R3). A run took 2.0 to 2.4 CPU-min at ff_hot,
sf_cold and fs_hot.

The first cut was run at the T_B of 146 us that the skew bench then held, as follows.

The figures below come from the model bench on the array's schematic with its lumped wire loads, run by
`CAVRIX_MODEL_PROCESSES=1 signoff sim build/model_cfg.toml model --corner tt` with the bench of commit
7622243 (2026-12-25, 10:13 to 10:18, run folder `build/model_runs/tt`), where
`build/model_cfg.toml` is `signoff/cavrix.toml` with `signoff/model_bench.toml.txt` added. Sample 2 voids the
run by design review 2, case 1. Its figures in brackets are those that the void message names, or (the
offset sigma) were computed from the same run's results by the bench's own functions. An earlier run of the
bench of commit e36e68a (09:48 to 09:55) gave the same figures.

| figure | tt, sample 1 | tt, sample 2 | limit |
|---|---|---|---|
| agree_pct | 98.8 | void (95.7) | at least 95 |
| kept_agree_pct | 94.9 | void (95.3) | at least 95 |
| kept_pct, transistor mask at T_B = 146 us | 57.4 | 46.1 | at least 50 (case 1) |
| kept_model_pct, the rule at T_B = 146 us | 57.0 | void | |
| error_ppm, worst point | 20,583 (1.2 V, -20 C) | void | at most 100 |
| offset_sigma_mv, at 1.2 V and 27 C | 20.95 | (19.99) | |
| noise_sigma_mv, at 27 C | 2.43 | void | |
| sqrt(kT/C), at 27 C | 2.25 mV | void | |

The mean error of the kept cells of sample 1 is 6,718 ppm already at the enrollment point, where no cell
changes sign. The skew mask keeps cells of small offset: the smallest kept |V_os| is 0.59 mV and 5% of the kept
cells lie below 5.9 mV, against the architecture's target of drift plus 4.5 noise sigma (about 11 mV). The
worst point adds three kept cells whose sign the model finds changed at -20 C. On transistors, the power-ups
of `make model-check` change the value of 2 of the 147 cells that the transistor mask keeps at 85 C (13,605 ppm
without noise) and of 1 at -20 C (section 3), so the miss of the masked_error_rate row lies in the skew
test's selection and not in the model alone.

The corners below were run the same way, one `signoff sim ... --corner C` each (2026-12-25, 09:58 to
10:11, run folders `build/model_runs/C`), with the bench of commit 7622243. The ss_cold and sf_cold runs
came just before its limit on the bracket and bisected from +-0.2 V at every point. At a corner the T_B
search sets the mask, and there is no transistor run to compare with.

| corner | kept_model_pct | T_B (us) | error_ppm, worst point | offset_sigma_mv | noise_sigma_mv |
|---|---|---|---|---|---|
| ss_cold | void: no cell kept (R3) | | | | |
| ff_hot | 68.8, 65.2 | 62, 63 | 40,811 (1.08 V, 85 C), 49,373 (1.08 V, 85 C) | 20.7, 20.0 | 2.47, 2.47 |
| sf_cold | 61.3, 60.5 | 168, 176 | 7,449 (1.32 V, 85 C), 14,383 (1.08 V, 85 C) | 22.9, 21.7 | 2.48, 2.48 |
| fs_hot | 63.3, 60.2 | 97, 98 | 35,950 (1.32 V, -20 C), 27,442 (1.2 V, -20 C) | 17.1, 17.2 | 2.30, 2.31 |

Each cell holds samples 1 and 2. At ss_cold, which bleeds on the ss process at 27 C and 1.2 V, VVDD reaches
10 mV by twice the design T_B while the written high nodes still stand 31 to 103 mV above VSS, so neither pass
turns a cell (the skew test's failure at ss recorded in `doc/skew_corners.md`).

## 6. Run time

The run time of each phase is measured by the bench itself (the operating system's CPU time of each ngspice
process) and printed as `cpu_s_NAME`. The table below gives tt, both samples, of the run of section 5, with
the other workers' simulations sharing the machine. The budgets are 8 CPU-min at tt and 3 at a corner (R21).

| phase | deck | CPU s, sample 1 | sample 2 |
|---|---|---|---|
| decision supply and bisection, nine points | `offset.sp`, twice | 77.9 | 78.3 |
| ones pass: 146 us bleed and wake | `wake.sp` | 79.8 | 80.4 |
| zeros pass: 146 us bleed and wake | `wake.sp` | 81.4 | 84.4 |
| power-up | `wake.sp` | 68.8 | 68.0 |
| noise, three temperatures | `noise.sp` | 12.9 | 11.4 |
| whole run | | 321 (5.35 CPU-min) | 323 (5.4 CPU-min) |

With one ngspice process a sample (`CAVRIX_MODEL_PROCESSES=1`), `signoff sim` ran both samples in 325 s of wall
time. The run of 09:48, with more of the machine's cores busy, took 6.5 CPU-min on sample 1. By default the
bench runs one ngspice process at a time, as in sign-off. The time-out in `signoff/cavrix.toml` is 12 minutes, about
twice the slowest run.

At the corners a run took 2.11 to 2.35 CPU-min (ff_hot, sf_cold and fs_hot: decision supply and bisection 78
to 82 s, the two 292 us bleeds 17 to 24 s each, noise 10 to 15 s), within the 3 CPU-min budget. The ss_cold
runs, which void, took about 232 CPU-s each (464 CPU-s for both by the operating system's count of
`signoff sim`), over it. `make model-check` took 7 minutes of wall time with two ngspice processes.

## 7. Not met and not built

The items below are open after this first cut.

- masked_error_rate is missed at tt (29,759 and 30,411 ppm at 158 us; 20,583 ppm on sample 1 at 146 us), mostly through kept cells of small
  offset, and at ff_hot, sf_cold and fs_hot (7,449 to 49,373 ppm) (section 5). At ss_cold the skew bleed
  keeps no cell, so the run voids by R3.
- model_kept_agreement is missed at tt at T_B = 158 us on sample 2 (94.5% against 95%; 95.7% on sample 1).
- model_agreement is met at tt on both samples at T_B = 158 us (98.8 and 95.7%).
- The model's transistor mask at tt (78.5 and 66.8% kept) is not the skew bench's (70.3 and 58.2%), because
  its decks leave out the periphery.
- The decision supply and the charging current come from the tt wake at 27 C. Away from 27 C the model's
  values agree with transistor power-ups on 93.4 to 97.7% of the cells, at tt on one draw only (section 3).
  The `trrandom` noise runs of `make model-check` are not built.
- The model fault (architecture, section 10) is not planted.
- The DC decks hold the bitlines at the supply and the wordlines at VSS, and the transients replace the
  periphery by the bitline source. The model's power-up differs from the macro's in 1 bit of 256 (section 4).
