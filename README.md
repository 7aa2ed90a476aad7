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
   ├─ cavrix_header: bias leg (IBIAS) ─ starved inverter ─ HG ─ PMOS header ──┐
   ├─ cavrix_bleed: strong NMOS (power-down) + slow sink mirrored from IBIAS ─┤ VVDD ─ cavrix_array 16x16 6T
   └─ cavrix_psw: PMOS switch, clamp to VSS in sleep ─ VDDP (gated rail)      │   WL[15:0] ▲   BL/BLB[15:0] ▼▲
        cavrix_timing: fall-capture flip-flops, data latches, clock gates, PRE/WEN/SAE/WLEN (on VDDP)
        cavrix_decoder: 2+2 predecode, 16 wordline drivers, wordline clamps ──┘
        cavrix_column x16: precharge, equaliser, write driver on both bitlines (on VDDP)
        cavrix_sa x16: StrongARM + NAND latch (on VDDP) ─► isolation (on VDD) ─► Q[15:0], 0 in sleep
```

## Results

Every figure comes from a transistor run of the whole macro (3,047 sg13_lv devices, the kit's PSP models, the
schematic: no layout is drawn yet). "Sign-off" is `signoff run signoff/cavrix.toml` on 2026-12-24, with eight
runs sharing the eight cores of this machine. It runs the startup bench at the five corners on mismatch
samples 1 and 2, the readpath bench at tt and the idle bench at ff_hot on both samples, and the read-path fault.
The skew bench times out, and the model and controller are not built, so those rows stand in
`signoff/pending`. That run ended SIGNOFF FAIL on two items of the configuration, both mended since without a
new simulation: the fault's row was still in the pending list though the fault was caught, and signoff took
the startup guard figure of 0.0044 mV for one printed without its unit prefix (the startup and skew benches
now declare their guards `as_printed`). `.ci/run` on a clean clone of the committed state (2026-12-25) then
ended SIGNOFF OPEN with the same figures, the fault caught and pytest passed. The skew figures come from
design runs of the first cut (`benches/design_run.py benches/skew.sp DIR --corner tt --seed N`, the same
models, corner and mismatch draw as signoff's sample N), made before the column, timing and periphery-switch
rework and not rerun since.

The specification's rows are listed below with their figures.

| row | limit | figure | run | state |
|---|---|---|---|---|
| checkerboard_errors | 0 wrong bits at 50 MHz, every corner | 0 in each of the ten runs | sign-off: startup, five corners, samples 1 and 2 | met on the schematic; extracted array not drawn yet |
| startup_read_errors | 0 wrong bits, every corner | 0 in each of the ten runs (no cell changed after the snapshot, none unresolved) | as above | met on the schematic |
| wake_time | <= 1000 ns, every corner | tt 224.3, 206.1; ss_cold 255.6, 231.7; ff_hot 202.3, 187.8; sf_cold 234.5, 212.4; fs_hot 219.4, 204.1 | as above | met (design target 600 at ss_cold) |
| powerdown_current | <= 300 nA at ff_hot | 43.8, 46.8 | sign-off: idle, ff_hot, samples 1 and 2 | met (design target 150) |
| ones_fraction | 40 to 60% at tt | 50.0, 52.3 | sign-off: startup, tt, samples 1 and 2 | met on the schematic |
| kept_fraction | >= 50% at tt | 71.5, 73.0 (T_B = 149 us) | skew design runs of the first cut, tt, seeds 1 and 2 | open: sign-off's skew runs time out; design target 60 to 65% missed (`doc/failures.md`, skew test) |
| masked_error_rate | <= 100 ppm, worst V and T | none | the model is not built | open |
| wake_read_energy | <= 100 pJ at tt | 34.1, 33.9 (26.0 to 47.6 at the other corners) | sign-off: startup | met (design target 50) |
| model_agreement | >= 95% at tt | none | the model is not built | open |
| controller rows (5) | bench, reset, route, slack | none | the controller is not built | open |

The project's own rows (`signoff/cavrix.toml`) are listed below, each with the worst run.

| row | limit | figure | run |
|---|---|---|---|
| startup_guard_vvdd, startup_guard_qdiff (R6) | < 1 mV before the wake | 0.0044 mV (ff_hot 2); 0.047 mV (ff_hot 2) | sign-off: startup, ten runs; met |
| wordline_glitches (R5) | 0 | 0 in each run (largest unaddressed wordline 5.2 mV, ff_hot 2) | as above; met |
| powerdown_entry (design review 2, case 3) | VVDD below 20 mV within 200 ns | 21.6 ns (ss_cold 2); 15.6, 16.1 ns at tt | as above; met |
| bbm_hg_drop | HG within 100 mV of VDD as the strong bleed turns on | 9.2 mV below VDD (fs_hot 2) | as above; met |
| bbm_wake_lead | strong bleed off before HG falls 0.1 V | 13.1 ns ahead (ff_hot 2) | as above; met |
| readpath_errors (R16) | 0 wrong bits of 64 | 0, 0 (smallest bitline split at the sense 1172.5, 1171.1 mV) | sign-off: readpath, tt, samples 1 and 2; met |
| skew_write_errors (R4) | 0 bits | 0, 0 | skew design runs of the first cut; open (time-out) |
| skew_guard_vvdd, skew_guard_qdiff (R6) | < 1 mV | 0.00006, 0.00007 mV; 0.0002, 0.0003 mV | as above; open (time-out) |
| skew_node_lag (R2) | <= 5 mV | 21.6, 24.6 mV at a floor of 25.2, 25.0 mV | as above; **not met** on the first cut |

The planted read-path fault (`tests/faults/sa_swapped_bitlines.patch`, BL and BLB swapped at one sense
amplifier) is caught: readpath_errors fails on it in sign-off.

Energy at tt, sample 1 (34.1 pJ) by block: timing 13.5, columns 6.2, sense amplifiers 4.7, header and array
3.9, IBIAS 1.7, periphery switch 1.6, decoder 1.5, Q isolation 1.1 pJ. The timing block is still over the
architecture's line for decode and clocks (about 6 pJ), with the whole under the 50 pJ target. Power-down
current at ff_hot, sample 1 (43.8 nA) by block: periphery switch and its logic 18.9, header 9.4, Q isolation
7.5, bleed 6.4, periphery 1.2, IBIAS 0.4 nA. With VDDP clamped to VSS in sleep, the periphery switch's off
current flows through the clamp and counts in its own share. The fingerprint of tt, sample 1 (rows 0 to 15,
bit c is column c), the same as the first cut's:
`29f2 0ad8 1b65 9a0c 6eeb 2557 2f1e 90f5 8547 6ddc 9659 d40e bb30 9dc0 9b3b 7132`.

### Run times

Simulation cost (R11; targets in the architecture, section 6). The per-phase figures come from design runs at
tt, seed 1, of the startup and readpath decks with a stop and `rusage` after each phase, the procedure of
`benches/cost.py` (`make -j2 cost`). The tables give the runs of 2026-12-24, with eight or nine runs sharing the
eight cores; the CPU time in all is the operating system's, the phase times are ngspice's analysis time.
`make -j2 cost` on 2026-12-25, beside a CI run (ten runs on eight cores), gave the same time points and
iterations in every phase, with analysis times of 1,624 s (startup) and 530 s (readpath).

The startup bench at tt, seed 1: 23.4 CPU-min in all (target 8).

| phase | ns | time points | iterations | analysis time (s) |
|---|---|---|---|---|
| power-down | 0 to 201 | 445 | 996 | 19 |
| wake (VVDD rises, cells resolve) | 201 to 500 | 3,654 | 9,735 | 200 |
| wake wait, CLK held low | 500 to 1135 | 638 | 1,371 | 27 |
| clock restarts | 1135 to 1200 | 256 | 889 | 16 |
| fingerprint: 16 reads and an idle cycle | 1200 to 1540 | 4,086 | 16,724 | 314 |
| checkerboard: 16 writes, 16 reads, an idle cycle | 1540 to 2200 | 9,941 | 38,472 | 741 |
| power-down entry | 2200 to 2500 | 1,636 | 4,260 | 89 |
| whole run (22% of steps rejected) | | 20,656 | 72,447 | 1,405 |

The readpath bench at tt, seed 1: 8.1 CPU-min in all (target 3).

| phase | ns | time points | iterations | analysis time (s) |
|---|---|---|---|---|
| power-down, wake, wake wait, clock restart | 0 to 1200 | 4,993 | 12,991 | 321 |
| four writes | 1200 to 1290 | 1,554 | 5,759 | 130 |
| four reads | 1290 to 1385 | 1,036 | 4,259 | 95 |
| whole run | | 7,583 | 23,009 | 547 |

A clocked cycle takes about 1,000 to 1,200 iterations against the architecture's 300: the step governor holds
the step to about 22 ps over some 1.3 to 2.4 ns of each access, where Newton failed without it. In sign-off, the
idle runs took 20 s, the startup runs took 26 to 30 min of wall time each, the readpath runs about
10 min, and the skew runs stop at their 15-minute time-out. The whole sign-off took 55 min of wall time
for the spec check and 8 min for the fault. The CI run above took 57 min of wall time and 324 CPU-min in all
(`time make test`), against the target of 200 CPU-min for the sign-off.

## Benches

Each bench is a plain ngspice deck under `benches/` that includes the macro and drives it as a system would
(`benches/environment.inc`: VDD through 1 ohm and 1 nH, CLK at 50 MHz from an sg13g2_buf_4, IBIAS 1 uA from a
bench-side mirror, the other inputs with 100 ps edges). The stimulus is written by `benches/stimulus.py`, and a
script under `benches/post/` turns each run into figures. A run whose guard trips (R6) or whose vector or
measure is missing prints no figure and fails. The benches are listed below.

| bench | stimulus | rows fed |
|---|---|---|
| startup | 200 ns of power-down (SLEEP = BLEED = 1, CLK low); SLEEP falls; a 50-cycle wait, CLK held low for its first 47 cycles; all 256 cells snapshot (R7); rows 0 to 15 read, row 15 followed by an idle cycle (R5); a checkerboard (0xAAAA on even rows, 0x5555 on odd) written one row a cycle and read back; CLK stops and SLEEP rises from the awake state (BLEED high throughout), then 300 ns of power-down | checkerboard_errors, startup_read_errors, wake_time, ones_fraction, wake_read_energy, the guards, wordline_glitches, powerdown_entry, bbm_hg_drop, bbm_wake_lead |
| readpath | power-down and wake as above; rows 1, 6, 11 and 14 written with 0x0F0F, 0xF0F0, 0x3CA5 and 0xC35A, read back as 14, 1, 11, 6, then an idle cycle | readpath_errors (with the smallest bitline split at the sense) |
| skew | power-down, wake, 50 cycles, 16 fingerprint reads; pass 1: ones written one row a cycle and read back, SLEEP = 1 with BLEED = 0 for T_B (CLK low), wake, 50 cycles, 16 reads; pass 2: the same with zeros | kept_fraction, skew_write_errors, the skew guards, skew_node_lag |
| idle | power-down from t = 0 with CLK low for 2.6 us; the current of the VDD and IBIAS pins averaged over the last 200 ns | powerdown_current, with each block's share |

## How to run it

    make sim     # one startup run at tt, seed 1 (a design run, about 25 min): the fingerprint and figures
    make test    # build, `signoff run` on every configuration in signoff/, the pending list, then pytest

`.ci/run` installs what these use and runs `make test`. Other targets: `make tb-sweep` (the recorded sweep that
chose the skew bleed time T_B, written to `doc/skew_sweep.md`) and `make blocks` (the block benches under
`benches/blocks/`, design runs that sign-off does not judge).

## What it needs

- ngspice 45 (with its XSPICE code models and OSDI), run on one thread;
- the IHP SG13G2 kit (`ihp-sg13g2` under `$PDK_ROOT`): the sg13_lv PSP models and the sg13g2_stdcell SPICE;
- Python 3 with numpy and pytest;
- `signoff`, the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off; today's verdict
  is `SIGNOFF OPEN`, with every unmet or unbuilt item in `signoff/pending`.

## Design notes

- **Operation.** Inputs RE, WE, A[3:0] are captured at the CLK fall (setup 2 ns, hold 1 ns) by flip-flops and
  held a cycle; D[15:0] by latches that are open only in a write's first half nanosecond after the fall and
  then hold until the next write. The addressed wordline is high for the low phase; the next rise ends it
  and, after a read, fires the sense amplifiers; Q is valid 3 ns after that rise and held until the next read.
  A read discharges one bitline of each column nearly to VSS before the sense (the smallest split at the
  sense was 1.17 V in the readpath runs of sign-off). States: awake (SLEEP = 0),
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
- **Simulator settings.** The benches use gear integration with reltol 1e-3, chgtol 1e-16 from the start through
  the first wake and 1e-14 once the clock runs. A step governor in the startup, readpath and skew decks (a sine on
  a 1 pF capacitor that touches no node of the macro, `benches/stim/NAME_governor.inc`) holds the time step to
  about 50 ps while VVDD rises and to about 22 ps around each write, each sense, each precharge after a write and
  the power-down entry. Without it ngspice stops with "timestep too small" where many cells or latches resolve
  together: a step long against their regeneration makes Newton diverge, and the kit's OSDI models then restart
  every shorter step from the diverged point (`doc/failures.md`, simulator notes). During the first 47 cycles of
  the 50-cycle wake wait the system holds CLK low, so that the wake has no clock edges.

More: `doc/design_review.rst` (the review findings and what closes each), `doc/failures.md` (design failures, cause
and fix), `doc/skew_sweep.md` (the T_B sweep).
