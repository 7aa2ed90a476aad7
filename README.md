# Cavrix

Cavrix is a power-gated SRAM start-up fingerprint macro for the secure-boot block of an IHP SG13G2
microcontroller: a 16 x 16 array of 6T cells (sg13_lv MOS, 1.2 V) whose power-up values form a 256-bit device
identity, with a defined power-down and wake-up, and a two-pass skew test (write, slow bleed, wake, read) that
masks the bits that noise can flip. This repository holds the transistor netlists, the benches that drive the
macro as a system would, the measurement scripts and the sign-off configuration. The Python error model and the
SystemVerilog enrollment controller are later work (architecture, Issues 2 and 3); the drawn array too.

```
 VDD (always on) ── SLEEP/BLEED logic, header-gate pull-up, break-before-make, WL clamps, Q isolation
   │
   ├─ cavrix_header: bias leg (IBIAS) ─ starved inverter ─ HG ─ PMOS header ─┐
   ├─ cavrix_bleed: strong NMOS (power-down) + slow sink mirrored from IBIAS ─┤ VVDD ─ cavrix_array 16x16 6T
   └─ cavrix_psw: PMOS switch (L = 0.26 um) ─ VDDP (gated periphery rail)     │   WL[15:0] ▲   BL/BLB[15:0] ▼▲
        cavrix_timing: fall-capture flip-flops, clock gates, PRE/WEN/SAE/WLEN (on VDDP)
        cavrix_decoder: 2+2 predecode, 16 wordline drivers, wordline clamps ──┘
        cavrix_column x16: precharge, equaliser, write driver on both bitlines (on VDDP)
        cavrix_sa x16: StrongARM + NAND latch (on VDDP) ─► isolation (on VDD) ─► Q[15:0], 0 in sleep
```

## Results

Every figure comes from a transistor run of the whole macro (3,421 sg13_lv devices, the kit's PSP models, the
schematic: no layout is drawn yet) on two mismatch draws, seeds 1 and 2. Sign-off judges only the idle bench
today: the startup and skew benches run far longer than their time-outs, the architecture's budgets, so their
rows fail in `signoff run` by time-out and stand in `signoff/pending` with the figures below. Those figures come
from design runs on 2026-12-24: `benches/design_run.py BENCH DIR --corner C --seed N`, which builds the deck from
the same kit models, corner settings (process, VDD, temperature) and mismatch draw as signoff's sample N (the
idle bench gave the same figures both ways), then the bench's own post step (`python3 -m benches.post.startup`
with the corner's VDD). "tt 1" is the run at tt with seed 1; "ten runs" are the five corners on both seeds.

| row | limit | figure | run | state |
|---|---|---|---|---|
| checkerboard_errors | 0 wrong bits at 50 MHz, every corner | 0 in each of the ten runs | startup: ten runs | met on the schematic; extracted array not drawn yet |
| startup_read_errors | 0 wrong bits, every corner | 0 in each of the ten runs (no cell changed after the snapshot, none unresolved) | startup: ten runs | as above |
| wake_time | <= 1000 ns, every corner | tt 231.8, 202.6; ss_cold 265.6, 227.4; ff_hot 208.0, 185.1; sf_cold 243.5, 208.5; fs_hot 225.8, 201.0 | startup: ten runs | met (design target 600 at ss_cold) |
| powerdown_current | <= 300 nA at ff_hot | 45.4, 48.1 | idle: `signoff sim signoff/cavrix.toml idle --corner ff_hot` (samples 1, 2) | met (design target 150); judged by `signoff run` |
| ones_fraction | 40 to 60% at tt | 50.0, 52.3 | startup: tt 1, tt 2 | met; extracted array not drawn yet |
| kept_fraction | >= 50% at tt | 71.5, 73.0 (T_B = 149 us) | skew: tt 1, tt 2 | met on the schematic; the design target 60 to 65% is missed (`docs/failures.md`, skew test) |
| masked_error_rate | <= 100 ppm, worst V and T | none | the model is not built | open |
| wake_read_energy | <= 100 pJ at tt | 33.2, 33.2 (25.5 to 46.7 at the other corners) | startup: ten runs | met (design target 50) |
| model_agreement | >= 95% at tt | none | the model is not built | open |
| controller rows (5) | bench, reset, route, slack | none | the controller is not built | open |

The project's own rows (`signoff/cavrix.toml`), from the same ten startup runs (worst of the ten, with its run):

| row | limit | figure |
|---|---|---|
| startup_guard_vvdd, startup_guard_qdiff (R6) | < 1 mV before the wake | 0.0049 mV (ff_hot 2); 0.27 mV (ff_hot 2) |
| wordline_glitches (R5) | 0 | 0 in each run (largest unaddressed wordline 6.7 mV, ff_hot 1) |
| powerdown_entry (design review 2, case 3) | VVDD below 20 mV within 200 ns | 21.6 ns (ss_cold 2); 15.6, 16.1 ns at tt |
| bbm_hg_drop | HG within 100 mV of VDD as the strong bleed turns on | 9.2 mV below VDD (fs_hot 2) |
| bbm_wake_lead | strong bleed off before HG falls 0.1 V | 12.9 ns ahead (ff_hot 2) |
| skew rows (write_errors, guards, node_lag) | 0 bits; < 1 mV; <= 5 mV | write_errors 0, 0 (R4); guards 0.00006, 0.00007 mV and 0.0002, 0.0003 mV; node_lag 21.6, 24.6 mV at a floor of 25.2, 25.0 mV: **not met** (skew: tt 1, tt 2) |

Energy at tt 1 (33.2 pJ) by block: timing 13.8, columns 5.2, StrongARMs 4.7, header and array 3.9, IBIAS 1.6,
periphery switch 1.6, decoder 1.4, Q isolation 1.1 pJ. The timing block is well over the architecture's line for
decode and clocks (about 6 pJ), with the whole still under the 50 pJ target. Power-down current at ff_hot,
sample 1 (45.4 nA) by block: periphery 13.1, header 9.4, periphery-switch logic 8.4, Q isolation 7.7, bleed
6.4, IBIAS 0.4 nA. The fingerprint of tt 1 (rows 0 to 15, bit c is column c):
`29f2 0ad8 1b65 9a0c 6eeb 2557 2f1e 90f5 8547 6ddc 9659 d40e bb30 9dc0 9b3b 7132`.

**Run times** (R11; budgets at tt on one thread: startup 5 min, skew 15, idle 3; the whole CI 220 CPU-minutes).
Measured as wall time with seven or eight runs sharing the eight cores of this machine: startup 32.9 and 35.0 min
at tt, 32.8 to 40.4 min at the other corners; skew 1 h 58 min and 1 h 57 min at tt (two bleeds of 149 us and 112
access cycles); idle 19 s for both samples side by side (`signoff sim`). The device load is 21 ms per Newton
iteration (`docs/failures.md`, simulator notes), and a startup run needs about 20,000 time points. Sign-off's 20
startup runs (ten for the rows, ten for the planted fault) would take some 700 CPU-minutes, so the benches keep
their budgets as time-outs, which bound sign-off's bench runs to 136 CPU-minutes (20 startup runs of 5 min, 2 skew
runs of 15, 2 idle runs of 3).

## How to run it

    make sim     # the startup bench at tt on seeds 1 and 2 (design runs, about 40 min): fingerprints and figures
    make test    # build, `signoff run` on every configuration in signoff/, the pending list, then pytest

`.ci/run` installs what these use and runs `make test`. Other targets: `make tb-sweep` (the recorded sweep that
chose the skew bleed time T_B, written to `docs/skew_sweep.md`) and `make blocks` (the block benches under
`benches/blocks/`, design runs that sign-off does not judge).

## What it needs

- ngspice 45 (with its XSPICE code models and OSDI), run on one thread;
- the IHP SG13G2 kit (`ihp-sg13g2` under `$PDK_ROOT`): the sg13_lv PSP models and the sg13g2_stdcell SPICE;
- Python 3 with numpy and pytest;
- `signoff`, the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off; today's verdict
  is `SIGNOFF OPEN`, with every unmet or unbuilt item in `signoff/pending`.

## Design notes

- **Operation.** Inputs RE, WE, A[3:0], D[15:0] are captured at the CLK fall (setup 2 ns, hold 1 ns) and held
  a cycle; the addressed wordline is high for the low phase; the next rise ends it and, after a read, fires the
  sense amplifiers; Q is valid 3 ns after that rise and held until the next read. States: awake (SLEEP = 0),
  skew bleed (SLEEP = 1, BLEED = 0), power-down (SLEEP = 1, BLEED = 1: header and periphery switch off, strong
  bleed on, bias leg open, wordlines clamped, Q at 0). Header and strong bleed never conduct together.
- **Bad input.** The macro ignores BLEED while awake (the startup bench holds BLEED high throughout its awake
  time), and an access during SLEEP: the periphery is unpowered and held in reset, the wordlines are clamped and
  Q is held at 0 (and the system stops CLK there). A cycle with RE and WE both high is a write: the row takes D,
  and the sense amplifiers, fired by the held RE, then show the written data on Q. The last two follow from the
  logic of `cavrix_timing` and `cavrix_psw`; no bench drives them yet.
- **No feedback amplifier, nothing self-biased.** The bias current IBIAS comes from the system through a
  bench-side mirror, so no block needs a start-up circuit; the StrongARM is a clocked latch, reset every cycle,
  not a linear feedback amplifier, so there is no loop whose stability could be shown.
- **Simulator settings.** The benches use gear integration with tight tolerances (reltol 1e-4, chgtol
  1e-16) from the start through each wake, over each skew bleed and over the startup bench's power-down entry,
  and chgtol 1e-15 for the clocked operation: with looser ones ngspice stops with "timestep too small" as many
  cells or latches resolve together on a shared rail (`docs/failures.md`). During the first 47 cycles of the
  50-cycle wake wait the system holds CLK low, so that this costly phase has no clock edges.

More: `docs/review.md` (the review findings and what closes each), `docs/failures.md` (design failures, cause
and fix), `docs/skew_sweep.md` (the T_B sweep).
