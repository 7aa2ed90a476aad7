# Cavrix start-up offset drift

A cell's start-up offset V_os,i moves with supply and temperature. The part of that movement that is common
to the cells, a gain, leaves each cell's sign and rank alone. The rest, the drift, is what can turn a kept cell
between enrollment and use, and the architecture's budget for it is 0.1 of the offset sigma (section 5). This
page measures the drift of the landed cell at tt on mismatch draws 3 to 6, refits the model's two decision
constants on those draws, and tries the two levers that the cell's sizing left open (design review R31): the
wake's ramp rate and the bitline level during the wake. Draws 1 and 2 are sign-off's and were not used.

Every figure comes either from the model, the DC bisection of `model/offset.sp` on the array's schematic, or
from transistor wakes of the array's schematic with its wire loads, header, bleed and tilt (`model/wake.sp`).
All were made by `python3 -m model.drift` (section 8) on 2026-12-25 on the netlist of commit dc41ce6.

## 1. The figure

For each of the nine points p (V in 1.08, 1.2, 1.32 V, T in -20, 27, 85 C) the offsets are fitted by a gain on
the offsets at the enrollment point (1.2 V, 27 C) over the cells, and the drift is the largest spread of what
the gain leaves:

    g_p        = sum_i V_os,i(p) V_os,i(enroll) / sum_i V_os,i(enroll)^2
    r_i(p)     = V_os,i(p) - g_p V_os,i(enroll)
    sigma_d    = max over p of sd_i r_i(p)

`drift_sigma` in `model/error_model.py` computes it, with `drift_gain` and `drift_residual`. The offset sigma
is the sd of V_os,i at the enrollment point, as the model bench prints it. The target is
sigma_d / sigma_os <= 0.1.

## 2. The tie of the split rail

The transistor wakes are needed for the refit of section 3. With `ip/cavrix_tilt.spice` as it stands, a plain
wake of draw 3 gave 95.7% ones. Its tie from VVDD to VVDDR is a PMOS with its gate at VSS, which is below
threshold while the cells decide, so VVDDR trails VVDD and every right pull-up starts weak. The rails measured
in that wake are given below.

| VVDD (V) | 0.10 | 0.20 | 0.30 | 0.40 | 0.50 | 0.60 |
|---|---|---|---|---|---|---|
| VVDDR (V) | 0.019 | 0.037 | 0.066 | 0.210 | 0.496 | 0.598 |

The architecture asks code 0 and the tie to leave under 0.5 mV. This branch does not touch `ip/`, so the
failure is listed for the tilt's owner (`doc/failures.md`). Every transistor wake below puts 1 ohm in the tie's
place (`--tie ideal`), as the plain wake of the architecture has it. The same draw then gave 51.2% ones. The
DC decks are not affected, because `offset.sp` holds VVDDR at VVDD by a source.

## 3. Where start-up decides: the refit

The model finds each point's decision supply where the storage nodes' median common mode, with a charging
sink of CHARGE_A (at 1.2 V) on each node, is CM_SHARE of VVDD. Both constants came from the tt wake of draw 1.
They were refitted on draws 3 to 6 as follows. Each draw had one transistor wake at 1.2 V and 27 C (IBIAS
1 uA, bitlines on the periphery rail), and one DC deck that, at 1.2 V and 27 C, bisected all 256 cells at every
pair of a trial decision supply (0.35 to 0.55 V) and a trial charging current (0.5 to 4.5 nA), and solved the
median common mode of 32 cells there. The agreement of the bisected signs with the wake's values, averaged
over the four draws, is given below in %.

| charging current at 1.2 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V | 0.55 V |
|---|---|---|---|---|---|
| 0.5 nA | 95.1 | 96.7 | 90.8 | 85.4 | 82.1 |
| 1 nA | 93.2 | 96.3 | 97.4 | 89.9 | 85.0 |
| 2 nA | 93.0 | 93.8 | 97.0 | 96.8 | 88.9 |
| 3 nA | 93.1 | 93.4 | 94.6 | **98.3** | 92.5 |
| 4.5 nA | 93.1 | 93.4 | 94.0 | 96.8 | 97.1 |

The best pair is 3 nA at 0.50 V, with 99.2, 99.6, 97.7 and 96.9% on draws 3 to 6. CM_SHARE is then the DC
common mode of that pair over its supply, so that the decision search returns 0.50 V at 1.2 V and 27 C. The
refitted constants are given below against those in `model/bench.py`, which this branch does not change.

| constant | in `model/bench.py` (draw 1) | refitted (draws 3 to 6) |
|---|---|---|
| CHARGE_A | 2 nA | 3 nA |
| CM_SHARE | 0.38 | 0.417 |
| decision supply at 1.2 V, 27 C | 0.439 to 0.449 V | 0.497 to 0.508 V |
| agreement at 1.2 V, 27 C | 97.0% (2 nA, 0.45 V, mean of draws 3 to 6) | 99.2, 99.6, 97.7, 96.9% |

The wakes agree with the refit in the way the constants were first derived. The VVDD from which 96.5% of the
cells hold their final sign is 0.460, 0.548, 0.529 and 0.531 V on draws 3 to 6, and the nodes' median common
mode there is 0.394, 0.463, 0.442 and 0.452 of VVDD. The charging current that puts the DC common mode on the
wake's at 0.45 and 0.50 V is 2.3 to 2.8 nA. Note that the agreement has a ridge along which a larger current
goes with a higher supply (1 nA at 0.45 V, 2 to 3 nA at 0.50 V, 4.5 nA at 0.55 V), and the points of that
ridge differ by 1% or less at 27 C, a few cells. The fit at 27 C alone therefore pins the pair only loosely,
and it cannot see the ramp rate (section 5.1).

## 4. Drift of the landed design

The model's offset phase was run at tt on draws 3 to 6, with the constants of `model/bench.py` and with the
refitted ones. The figures are given below. The largest residual is at 85 C in every run, and the gain there
is 0.93 to 0.94. At -20 C the gain is 1.03 to 1.05 and the residual 1.5 to 2.3 mV.

| draw | constants | offset sigma (mV) | drift sigma (mV) | ratio | gain at 1.2 V, 85 C | gain at 1.2 V, -20 C | decision supply at 1.2 V, -20 / 27 / 85 C (V) |
|---|---|---|---|---|---|---|---|
| 3 | bench.py | 22.92 | 2.96 | 0.129 | 0.937 | 1.031 | 0.522 / 0.439 / 0.332 |
| 4 | bench.py | 21.72 | 2.89 | 0.133 | 0.927 | 1.046 | 0.531 / 0.449 / 0.340 |
| 5 | bench.py | 20.69 | 2.85 | 0.138 | 0.936 | 1.040 | 0.529 / 0.449 / 0.340 |
| 6 | bench.py | 22.35 | 2.72 | 0.122 | 0.928 | 1.043 | 0.528 / 0.446 / 0.337 |
| 3 | refitted | 21.99 | 2.99 | 0.136 | 0.940 | 1.042 | 0.579 / 0.497 / 0.389 |
| 4 | refitted | 20.52 | 2.87 | 0.140 | 0.937 | 1.054 | 0.588 / 0.508 / 0.399 |
| 5 | refitted | 19.70 | 2.80 | 0.142 | 0.945 | 1.046 | 0.587 / 0.507 / 0.400 |
| 6 | refitted | 21.16 | 2.72 | 0.129 | 0.934 | 1.051 | 0.586 / 0.504 / 0.396 |

The landed cell misses the target on every draw, at 0.12 to 0.14 of the offset sigma, and the refit moves
the ratio by less than 0.01. The decision supply falls by about 0.11 V from 27 to 85 C and rises by about
0.08 V to -20 C with either set of constants.

## 5. Levers

### 5.1 Ramp rate

IBIAS sets the VVDD ramp through C_HG, and so the charging current of the storage nodes during the decision.
Three ways of trying it were run. First, the charging sink alone was halved and doubled with CM_SHARE held, as
a what-if of IBIAS 0.5 and 2 uA. Second, transistor wakes at IBIAS 0.5 and 2 uA on draws 3 and 4 were fitted as
in section 3. Their best pair stayed at 3 nA and 0.50 V (98.6 and 98.4% agreement), so the fit at 27 C does
not resolve the ramp, and the drift of that pair is the refit's. Third, the charging current was taken from the
wakes themselves, as the current that puts the DC common mode on the wake's at 0.45 and 0.50 V. It is 1.0 to
1.6 nA at 0.5 uA, 2.3 to 2.8 nA at 1 uA and 3.6 to 4.2 nA at 2 uA, so the node current grows more slowly than
the ramp. Those currents were run with CM_SHARE set to the wake's common mode at 0.50 V (0.453 and 0.400),
which keeps the decision at 1.2 V and 27 C near 0.50 V. The figures are given below.

| lever | draw 3: ratio (drift sigma) | draw 4: ratio (drift sigma) | decision supply at 1.2 V, -20 / 27 / 85 C, draw 3 (V) |
|---|---|---|---|
| refit, IBIAS 1 uA (3 nA, 0.417) | 0.136 (2.99 mV) | 0.140 (2.87 mV) | 0.579 / 0.497 / 0.389 |
| sink halved (1.5 nA, 0.417) | 0.154 (3.33 mV) | 0.168 (3.40 mV) | 0.543 / 0.460 / 0.347 |
| sink doubled (6 nA, 0.417) | 0.124 (2.78 mV) | 0.132 (2.78 mV) | 0.612 / 0.534 / 0.430 |
| IBIAS 0.5 uA, wake's current (1.4 nA, 0.453) | 0.171 (3.43 mV) | 0.154 (2.86 mV) | 0.593 / 0.511 / 0.399 |
| IBIAS 2 uA, wake's current (3.9 nA, 0.400) | 0.122 (2.77 mV) | 0.126 (2.71 mV) | 0.573 / 0.493 / 0.389 |

A faster ramp lowers the drift a little and a slower one raises it. Doubling IBIAS took the ratio from 0.136
and 0.140 to 0.122 and 0.126, about a tenth, mostly by lowering the residual at -20 C (2.0 to 2.3 mV to 1.6 to
1.8 mV) and a little at 85 C. Halving it raised the ratio to 0.171 and 0.154, with the worst point moved to
-20 C. With the sink alone the decision supply moves by about 0.04 V at every point for a halved or doubled
current, and the fall of the decision supply from -20 to 85 C stays at about 0.19 V in every case, so the
ramp shifts where the cells decide but does not hold it over temperature. No ramp rate within the IBIAS range
of the specification (2 uA at most) brings the ratio near 0.1. IBIAS 2 uA also shortens the ramp (10 to 90%) at tt
from 155 to 96 ns (draw 3), which the header's budget of at least 50 ns at ff_hot must then be checked against.

### 5.2 Bitline level during the wake

The model's decks hold the bitlines on the periphery rail while the wordlines are low. With the column clamp
kept on through the wake instead, the bitlines stay at VSS, and the pass gates' leakage pulls both nodes down
rather than up. At the refit's constants (3 nA, 0.419, the fit of transistor wakes with the bitlines at VSS,
98.8 and 98.4% agreement), the DC decks with the bitlines at VSS gave the figures below, against the same
constants on the rail.

| bitlines | draw 3: ratio (drift sigma) | draw 4: ratio (drift sigma) |
|---|---|---|
| periphery rail | 0.136 (2.98 mV) | 0.139 (2.84 mV) |
| VSS | 0.136 (2.98 mV) | 0.138 (2.82 mV) |

The transistor wakes at 1.2 V and 27 C with the bitlines at VSS gave the same value as on the rail in 255 and
254 of 256 cells. The pass gates' leakage is too small against the cell's own currents at the decision supply
to move the offsets, at 85 C as well, so the bitline level is no lever.

## 6. The model against transistor wakes away from 27 C

Transistor wakes of the array at 1.2 V and -20, 27 and 85 C (`--offsets`) were compared with the model's
signs at the same points, on draws 3 and 4, at each IBIAS with the model's offsets of the same ramp (the
refit at 1 uA, the wake's current at 0.5 and 2 uA). A count of cells changed from 27 C is a direct, if coarse,
measure of the drift on transistors. It is turned into a residual sd by reading it through the model's
offsets at 27 C and its gain g at the point: the implied residual is the sd at which the expected count,
sum_i Phi(-|g V_os,i(enroll)| / sd), equals the transistor count (`implied_drift` in `model/drift.py`). A count
of 6 to 27 cells carries a spread of 20 to 40%, so the implied figure is an estimate. The results are given
below.

| IBIAS | draw | point | cells changed from 27 C, transistor | model | model against transistor | residual sd, model | residual sd, implied by the transistor count |
|---|---|---|---|---|---|---|---|
| 1 uA | 3 | -20 C | 6 | 7 | 97.3% | 2.03 mV | 1.52 mV |
| 1 uA | 3 | 85 C | 22 | 8 | 93.0% | 2.99 mV | 5.45 mV |
| 1 uA | 4 | -20 C | 11 | 9 | 98.0% | 2.28 mV | 3.15 mV |
| 1 uA | 4 | 85 C | 20 | 10 | 92.6% | 2.87 mV | 4.77 mV |
| 2 uA | 3 | -20 C | 9 | 8 | 96.9% | 1.57 mV | 2.08 mV |
| 2 uA | 3 | 85 C | 19 | 8 | 92.2% | 2.77 mV | 4.75 mV |
| 2 uA | 4 | -20 C | 10 | 10 | 98.0% | 1.77 mV | 2.50 mV |
| 2 uA | 4 | 85 C | 16 | 8 | 94.9% | 2.71 mV | 3.65 mV |
| 0.5 uA | 3 | -20 C | 7 | 18 | 94.1% | 2.91 mV | 1.75 mV |
| 0.5 uA | 3 | 85 C | 27 | 3 | 91.4% | 2.51 mV | 6.12 mV |
| 0.5 uA | 4 | -20 C | 11 | 15 | 91.0% | 2.86 mV | 2.84 mV |
| 0.5 uA | 4 | 85 C | 25 | 7 | 90.2% | 2.26 mV | 6.11 mV |

At 27 C the model's signs agree with the transistor wakes on 99.2 and 99.6% of the cells at 1 uA. At -20 C
the model and the transistors change about the same number of cells. At 85 C the transistors change two to
three times as many cells as the model at 1 and 2 uA, and agree with it on only 92 to 95%. The drift that the
transistor wakes show at 85 C, 3.7 to 6.1 mV, is 1.3 to 2.7 times the model's, so the model's drift figure is too
optimistic where it matters most, and the ratio at 1 uA is nearer 0.23 to 0.25 than 0.14. The same
happened on draw 1 in `doc/model.md` (18 cells changed at 85 C on transistors against 10 in the model).
On transistors the hot count falls with a faster ramp: 27, 22 and 19 cells on draw 3 and 25, 20 and 16 on
draw 4 at 0.5, 1 and 2 uA, while the count at -20 C stays at 6 to 11. The implied hot drift is then 6.1, 5.5
and 4.8 mV on draw 3 and 6.1, 4.8 and 3.7 mV on draw 4, about 0.32, 0.24 and 0.19 of the offset sigma. The
ramp acts in the same direction as in the model, and more strongly. The model's constants at 0.5 uA, taken
from the wake's current, agree with the wake at 27 C on only 89.5 and 89.8% of the cells, so its own figures
at that rate are the least trusted.

The decision fit of section 3 was repeated at 85 C on draws 3 and 4 (`--fit --temp 85`, trial supplies 0.30 to
0.50 V, IBIAS 1 uA). No pair of decision supply and charging current agrees with the hot wake on more than
94.5 and 93.4% of the cells, against 99.2 and 99.6% at 27 C, and the refit's decision at 85 C (0.389 and 0.399
V at 3 nA, 93.0 and 92.6%) lies within 1.5% of the best. The hot miss is therefore not a misplaced decision
supply that a third constant could repair. At 85 C the cells do not decide at one supply that a DC bisection
can stand for, and about 7% of them end as the transient and not as the bisection says. These are cells of
small offset: at 1 uA, 17 of the 18 and 18 of the 19 that disagree lie at 4.5 mV or less in the model, whose
median |V_os| at 85 C is 13 to 14 mV.

A last model run held every point at the enrollment point's decision supply (`--hold`, refitted constants,
draws 3 and 4). The ratio rose to 0.44 (drift 9.7 and 9.1 mV at 1.08 V and 85 C, gain 0.79). The fall of the
decision supply with temperature therefore cancels most of the drift that the cells would show at one
supply, and a ramp made to hold the decision supply over temperature would do harm.

## 7. Recommendation

The findings and what is recommended are listed below.

- The tie of `cavrix_tilt` must hold VVDDR at VVDD from the start of the ramp before any wake of the macro or
  the model can be trusted (section 2). Its owner should fix it first.
- The model's decision constants should become CHARGE_A = 3 nA and CM_SHARE = 0.417, fitted on draws 3 to 6,
  in place of 2 nA and 0.38 from draw 1. They agree with the transistor wakes at 1.2 V and 27 C on 96.9 to
  99.6% of the cells, against 97.0% on average for the present pair on the same draws. They move the drift
  figure by less than 0.01 of the offset sigma. This branch does not change `model/bench.py`.
- The landed cell sizes are kept. No figure here shows better sizes, and R31 showed none either.
- The bitlines stay as they are during the wake. Holding them at VSS moved neither the drift nor more than two
  wake values (section 5.2).
- A faster ramp is the one lever that helps. IBIAS 2 uA instead of 1 uA lowered the model's drift ratio from
  0.136 and 0.140 to 0.122 and 0.126, and the transistor wakes' count of cells changed at 85 C from 22 and 20 to
  19 and 16 (draws 3 and 4). It reaches neither target, and it uses the specification's largest IBIAS, so it is
  recommended only as a halved C_HG at IBIAS 1 uA, and only if the header then still meets its ramp of at least
  50 ns (10 to 90%) at ff_hot. The ramp at tt was 155 ns at 1 uA and 96 ns at 2 uA (draw 3). Those corner runs
  are the header owner's and were not made here.
- The drift target of 0.1 of the offset sigma is missed by every lever tried: 0.12 to 0.17 in the model and
  about 0.17 to 0.33 read from the transistor wakes at 85 C. The model's drift_sigma_mv understates the hot
  drift by 1.3 to 2.7 times (section 6), so the error budget of architecture section 6 (smallest kept |V_os|
  at least the drift plus 4.5 noise sigma) should use the transistor figure, about 5 mV at 1 uA, until the
  model's hot decision is repaired.

## 8. Runs

Each run below was made on 2026-12-25 on this machine, one thread a process and at most two ngspice processes
at once, with other workers' runs sharing the cores. `python3 -m model.drift` is the study script, and each
command names its run folder. The CPU time is the operating system's count for each ngspice process.

| command (all `python3 -m model.drift --corner tt`, run folders under `/work/runs/drift`) | what it gave | CPU time |
|---|---|---|
| `--fit --seeds 3 --rundir fit_ib1u` | the tie failure of section 2 (95.7% ones) | 102 + 183 s |
| `--fit --tie ideal --seeds 3`, then `--seeds 4 5 6`, `--rundir fit_ib1u_ideal`; `--collect --seeds 3 4 5 6` | section 3 | 76 to 104 s a wake, 135 to 159 s a DC fit |
| `--seeds 3 4 5 6 --rundir old_const` (two commands) | section 4, bench.py constants | 84 to 127 s a draw |
| `--seeds 3 4 5 6 --rundir refit --charge 3e-09 --share 0.417` (two commands) | section 4, refitted | 79 to 93 s a draw |
| `--seeds 3 4 --rundir sink_half --charge 1.5e-09 --share 0.417`, the same with `sink_double` and `6e-09` | section 5.1 | 84 to 140 s a draw |
| `--fit --tie ideal --ibias 0.5e-6` and `--ibias 2e-6 --seeds 3 4` (`fit_ib05u_ideal`, `fit_ib2u_ideal`) and `--seeds 3 4 --rundir drift_ib05u`, `drift_ib2u` at the fitted pair | section 5.1 | 73 to 110 s a wake, 130 to 153 s a DC fit, 93 to 98 s a drift run |
| `--seeds 3 4 --rundir cm_ib05u --charge 1.4e-9 --share 0.453` and `cm_ib2u --charge 3.9e-9 --share 0.400` | section 5.1 | 88 to 97 s a draw |
| `--fit --tie ideal --bitline vss --seeds 3 4 --rundir fit_vss_ideal` and `--seeds 3 4 --bitline vss --rundir drift_vss --charge 3e-09 --share 0.419` | section 5.2 | 79 to 80 s a wake, 126 to 135 s a DC fit, 96 to 97 s a drift run |
| `--tie ideal --seeds 3 4 --rundir check_ib1u --offsets refit`, and `check_ib05u`, `check_ib2u` with their IBIAS and `--offsets cm_ib05u`, `cm_ib2u` | section 6 | 56 to 121 s a wake |
| `--fit --tie ideal --temp 85 --supplies 0.3 0.35 0.4 0.45 0.5 --seeds 3 4 --rundir fit85_ib1u_ideal` | section 6 | 67 and 79 s a wake, 121 and 123 s a DC fit |
| `--seeds 3 4 --hold --rundir hold --charge 3e-09 --share 0.417` | section 6 | 92 and 93 s a draw |

Every run's header came from `benches/kit.py` as this worktree held it. That file was changed at 17:45,
outside this study and not committed here, so that the header also loads the kit's resistor and capacitor
corner libraries. The offsets of draw 3 at the constants of `model/bench.py`, run again with the header of the
committed `kit.py` (run folder `kitcheck`, 93 CPU-s), equal those of `old_const` in every cell and point.

The check of `check_ib1u` was printed again in its present form by `--collect --offsets refit`. Every drift
run's decision supplies were recomputed afterwards from its own results and constants, and were found as the run
used them.
