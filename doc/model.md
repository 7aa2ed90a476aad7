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
27, the largest code that the search found on draws 3 to 6. There each of those dies keeps its fewest cells,
so a die whose own code is lower keeps at least as many. The model prints search_code on the judged draws, so
that the bound can be read off. The two rows still judge two sets, which is listed in `signoff/pending` as
one-kept-set.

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

@RESULTS@

## 7. Run time

@RUNTIME@

## 8. Not met

@NOTMET@
