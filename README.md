# Cavrix

Cavrix is a power-gated SRAM start-up fingerprint macro for the secure-boot block of an IHP SG13G2
microcontroller. A 16 x 16 array of 6T cells (sg13_lv MOS, 1.2 V) sits on a gated supply, and the values its
cells take at power-up form a 256-bit device identity. The macro has a defined power-down and wake-up, and a
two-pass skew test (write, slow bleed, wake, read) masks the bits that noise can flip. This repository holds
the transistor netlists, the drawn array, the benches that drive the macro as a system would, the measurement
scripts and the sign-off configurations. The Python error model and the SystemVerilog enrollment controller
are not built yet.

## 1. Design

The blocks are shown below. Only the SLEEP and BLEED logic, the header-gate pull-up, break-before-make, the
wordline clamps and the Q isolation sit on the always-on supply VDD; the periphery runs on the gated rail VDDP.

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

The ports of `cavrix_macro` are listed below.

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| CLK | in | 50 MHz, 50% duty; may stop (held low) |
| IBIAS | in | 1 uA nominal (2 uA at most), sunk by the macro |
| SLEEP | in | 1: array header and periphery switch off, slow bleed on; asynchronous, changed after a CLK rise |
| BLEED | in | with SLEEP = 1: strong bleed on and bias leg off, the power-down; ignored while SLEEP = 0 |
| RE, WE | in | read or write the addressed row this cycle; both high is a write |
| A[3:0], D[15:0] | in | row address and write data, captured at the CLK fall (setup 2 ns, hold 1 ns) |
| Q[15:0] | out | data of the last read, valid 3 ns after the rise that ends it and held until the next read; 0 in sleep |

## 2. Operation

A cycle starts at a CLK rise. In the high phase the wordlines are low, the bitlines precharge to VDDP and the
sense amplifiers reset. RE, WE and A are captured at the fall in flip-flops and held a cycle, and D in latches
that are open only in a write's first half nanosecond after the fall. Once the decode has settled, WLEN raises
the addressed wordline for the low phase. With WE the write driver pulls one bitline to VSS and holds the other
at VDDP. The next rise ends the wordline and, after a read, fires the sense amplifiers, and precharge restarts
only after they have resolved. A read discharges one bitline of each column nearly to VSS before the sense. A
cycle with neither RE nor WE clocks nothing inside.

The macro has three states. It is awake with SLEEP = 0, in the skew bleed with SLEEP = 1 and BLEED = 0, and in
power-down with SLEEP = 1 and BLEED = 1. In power-down the header and the periphery switch are off, the strong
bleed is on, the bias leg is open, the wordlines are clamped to VSS and Q is at 0. The header and the strong
bleed never conduct together. While SLEEP is high a weak clamp holds VDDP at VSS, and the bitlines sit at VSS
with it, so that no bitline feeds a cell whose supply descends.

When SLEEP falls, VDDP rises in 15 to 20 ns while the periphery is held in reset, and the reset is released
once VDDP is sensed above 90% of VDD. The bias leg turns on and the starved inverter pulls the header gate
down at IBIAS/C_HG, which sets the VVDD ramp (about 120 ns from 10 to 90% at 1 uA), and the cells resolve
during the ramp. The system waits 50 cycles (1 us) before the first access, with CLK held low for the first 47.
Each block's behaviour and the figures of its own bench are given in `doc/blocks.md`.

In the skew test the system writes ones to all 16 rows, one row a cycle, sleeps for T_B with BLEED = 0 and CLK
stopped, wakes, waits and reads. It then does the same with zeros. A sink mirrored from IBIAS lowers VVDD at
about 10 mV/us, so every high node follows VVDD down to one common floor, and a cell whose mismatch opposes the
written value falls to its own value. A cell that returns the same value in both passes is kept.

The macro ignores BLEED while awake, and an access during SLEEP, because the periphery is unpowered and held in
reset, the wordlines are clamped and Q is held at 0. No block is a feedback amplifier or self-biased: IBIAS
comes from the system, and the StrongARM is a clocked latch reset every cycle, so no stability or start-up
figure applies.

## 3. Benches

Each bench is a plain ngspice deck under `benches/` that includes the macro and drives it as a system would
(`benches/environment.inc`). VDD comes from the system's regulator through 1 ohm and 1 nH, CLK at 50 MHz from
an sg13g2_buf_4 on the bench's own supply, and IBIAS 1 uA from a bench-side PMOS mirror (L = 1 um). Every other
input comes from a `dac_bridge` with 100 ps edges through 2 kohm and 10 fF of wire to its pin, as a
minimum-size kit buffer of the system would drive it (R14), and each Q pin carries 10 fF. The environment is
included after the macro's instance, so the array draws its mismatch first. The stimulus is written by
`benches/stimulus.py`, and a script under `benches/post/` turns each run into figures. A run whose guard trips
(R6), or whose vector or measure is missing, prints no figure and fails. The benches are listed below.

| bench | stimulus | rows fed |
|---|---|---|
| startup | 200 ns of power-down (SLEEP = BLEED = 1, CLK low); SLEEP falls; a 50-cycle wait, CLK held low for its first 47 cycles; all 256 cells snapshot (R7); rows 0 to 15 read, row 15 followed by an idle cycle (R5); a checkerboard (0xAAAA on even rows, 0x5555 on odd) written one row a cycle and read back; CLK stops and SLEEP rises from the awake state (BLEED high throughout), then 300 ns of power-down | checkerboard_errors, startup_read_errors, wake_time, ones_fraction, wake_read_energy, the guards, wordline_glitches, powerdown_entry, bbm_hg_drop, bbm_wake_lead |
| skew | power-down, wake, 50 cycles, the fingerprint taken from the cell nodes; pass 1: ones written one row a cycle and checked at the cell nodes, SLEEP = 1 with BLEED = 0 for T_B = 158 us (CLK low), wake, 50 cycles, 16 reads; pass 2: the same with zeros | kept_fraction, skew_write_errors, the skew guards, skew_node_lag |
| readpath | power-down and wake as above; rows 1, 6, 11 and 14 written with 0x0F0F, 0xF0F0, 0x3CA5 and 0xC35A, read back as 14, 1, 11, 6, then an idle cycle | readpath_errors (with the smallest bitline split at the sense) |
| idle | power-down from t = 0 with CLK low for 2.6 us; the current of the VDD and IBIAS pins averaged over the last 200 ns | powerdown_current, with each block's share |
| array_startup | the array alone (`signoff/cavrix_array.toml`): VVDD ramped over 150 ns through 200 ohm, every cell probed 90 ns later | array_resolved |

The benches use gear integration with reltol 1e-3, chgtol 1e-16 from the start through the first wake and
1e-14 once the clock runs. Tolerances only loosen during a run, because a change to tighter ones amid activity
stopped runs. A step governor in the startup, readpath and skew decks (a sine on a 1 pF capacitor that touches
no node of the macro, `benches/stim/NAME_governor.inc`) holds the time step to about 50 ps while VVDD rises
and to about 22 ps around each write, each sense, each precharge after a write and each entry into sleep.
Without it ngspice stops with "timestep too small" where many cells or latches resolve together
(`doc/failures.md`, simulator notes). The skew bleeds take steps of up to 500 ns.

These settings were shown not to move the startup figures against one tight level held over the whole run
(reltol 1e-4, chgtol 1e-16), by `python3 benches/tolerance.py --corner C` at tt and ss_cold on mismatch draw 1,
on the netlist of commit 03c9b92 (the array's schematic with its first wire estimates). The results are given
below. The fingerprint and every error count were equal at both corners.

| corner | fingerprint | wake_ns, bench and tight | energy_pj, bench and tight |
|---|---|---|---|
| tt | equal, `29f2 0ad8 1b65 ... 7132` | 224.309, 224.318 (0.004%) | 34.079, 33.924 (0.46%) |
| ss_cold | equal, `29d2 2ad8 3b65 ... 7572` | 255.632, 255.639 (0.003%) | 26.092, 26.035 (0.22%) |

The tight runs took about 110 CPU-min each, with other runs sharing the machine. The skew bleeds' long steps
were shown the same way on the T_B sweep's deck, which bleeds and wakes with the skew bench's steps and
tolerances: the 158 us step of mismatch draw 1, rerun with reltol 1e-4, chgtol 1e-16 and steps of at most 50 ns
throughout, gave the same value in every cell after the wake on both passes, and node lags of 1.90 and 2.08 mV
against 1.89 and 2.08 mV (`benches/tb_sweep.py --tight`, 2026-12-25, recorded in `doc/skew_sweep.md`; 880 s of
analysis time each against 280).

## 4. Results

Every figure below comes from a transistor run of the whole macro with the kit's PSP models. "Sign-off" is
`signoff run signoff/cavrix.toml` in `.ci/run` on a clean clone of commit 64ac65f (2026-12-25, 05:51 to 07:07),
with eight runs sharing the eight cores of this machine. It runs the startup bench at the five corners on
mismatch samples 1 and 2, the skew and readpath benches at tt and the idle bench at ff_hot on both samples, and
the read-path fault. Of its 25 spec items 16 passed. Of the nine that failed, seven are the model's and the
controller's rows, listed in `signoff/pending`, and two are kept_fraction and skew_node_lag, which the lumped
extracted loads moved (`doc/failures.md`, skew test), so that run ended SIGNOFF FAIL. The sweep run again on
the present netlist chose T_B = 158 us (`doc/skew_sweep.md`), and at that T_B `signoff sim signoff/cavrix.toml
skew --corner tt` (2026-12-25 09:00, "skew sim" below) met both rows on samples 1 and 2. The macro's benches simulate the array's schematic, with the wire loads of its extraction
lumped to VSS (`cavrix_array_wires`). On the extraction itself, `signoff sim signoff/cavrix.toml startup
--corner tt` with the array's layout key met every startup row (2026-12-25, before the lumped loads were added):
wake 220.2 and 224.3 ns, ones 51.2 and 48.4%, energy 36.6 and 36.5 pJ, no wrong bit, largest wordline glitch
17.0 mV. The model and the controller are not built, so their rows stand in `signoff/pending`. The
specification's rows are listed below.

| row | limit | figure | run | state |
|---|---|---|---|---|
| checkerboard_errors | 0 wrong bits at 50 MHz, every corner | 0 in each of the 10 runs | sign-off: startup, five corners, samples 1 and 2 | met on the schematic with lumped extracted loads |
| startup_read_errors | 0 wrong bits, every corner | 0 in each of the 10 runs (no cell changed after the snapshot, none unresolved) | as above | met on the schematic |
| wake_time | <= 1000 ns, every corner | tt 245.0, 255.6; ss_cold 285.0, 299.7; ff_hot 216.8, 224.5; sf_cold 260.8, 273.8; fs_hot 235.8, 244.5 | as above | met (design target 600 at ss_cold) |
| powerdown_current | <= 300 nA at ff_hot | ff_hot 44.7, 47.9 | sign-off: idle, ff_hot, samples 1 and 2 | met (design target 150) |
| ones_fraction | 40 to 60% at tt | tt 50.0, 52.3 | sign-off: startup, tt, samples 1 and 2 | met on the schematic |
| kept_fraction | >= 50% at tt | tt 70.3, 58.2 (T_B = 158 us) | skew sim: tt, samples 1 and 2 | met on the schematic (50.8 and 32.8% at T_B = 146 us in sign-off) |
| wake_read_energy | <= 100 pJ at tt | tt 37.9, 37.7 | sign-off: startup, tt | met (design target 50) |
| masked_error_rate | <= 100 ppm, worst V and T | none | the model is not built | open |
| model_agreement | >= 95% at tt | none | the model is not built | open |
| controller rows (5) | bench, reset, route, slack | none | the controller is not built | open |

The project's own rows (`signoff/cavrix.toml`) are listed below, each with its worst run.

| row | limit | worst figure | run |
|---|---|---|---|
| startup_guard_vvdd, startup_guard_qdiff (R6) | < 1 mV before the wake | 0.00439 mV (ff_hot 2); 0.0416 mV (ff_hot 2) | sign-off: startup, ten runs; met |
| wordline_glitches (R5) | 0 | 0 in each run | as above; met |
| powerdown_entry (design review 2, case 3) | VVDD below 20 mV within 200 ns | 22 ns (ss_cold 2) | as above; met |
| bbm_hg_drop | HG within 100 mV of VDD as the strong bleed turns on | 9.86 mV (fs_hot 1) below VDD | as above; met |
| bbm_wake_lead | strong bleed off before HG falls 0.1 V | 15.3 ns (ff_hot 1) ahead | as above; met |
| readpath_errors (R16) | 0 wrong bits of 64 | tt 0, 0 | sign-off: readpath, tt, samples 1 and 2; met |
| skew_write_errors (R4) | 0 bits | tt 0, 0 | skew sim: tt, samples 1 and 2 (T_B = 158 us); met |
| skew_guard_vvdd, skew_guard_qdiff (R6) | < 1 mV | 7.0e-05 mV (tt 2); 2.53e-05 mV (tt 2) | as above; met |
| skew_node_lag (R2, R15) | <= 5 mV | tt 2.69, 1.41 mV at floors of 24.5 and 25.9 mV | as above; met (10.99 and 9.08 mV at T_B = 146 us in sign-off) |

The planted read-path fault (`tests/faults/sa_swapped_bitlines.patch`, BL and BLB swapped at one sense
amplifier) is caught: readpath_errors fails on it in sign-off. The layout fault is caught by LVS (section 6).

The energy at tt, sample 1 (37.9 pJ) is split by block as follows: timing 13.5, columns 9.4, sense amplifiers
4.7, header and array 4.1, decoder 1.8, IBIAS 1.7, periphery switch 1.6 and Q isolation 1.1 pJ. The timing block
is still over the architecture's line for decode and clocks (about 6 pJ), and the whole is under the 50 pJ
target. The power-down current at ff_hot, sample 1 (44.7 nA) is split as follows: periphery switch and its
logic 18.9, bleed 8.4, header 8.3, Q isolation 6.7, periphery 1.2 and IBIAS 1.1 nA. With VDDP clamped to VSS
in sleep, the switch's off current flows through the clamp and counts in its own share. The fingerprint of tt,
sample 1 (rows 0 to 15, bit c is column c) is the same as the first cut's:
`29f2 0ad8 1b65 9a0c 6eeb 2557 2f1e 90f5 8547 6ddc 9659 d40e bb30 9dc0 9b3b 7132`.

## 5. Run times

Simulation cost is a budget of its own (architecture, section 6). The per-phase figures come from design runs
at tt, seed 1, with a stop and `rusage` after each phase, the procedure of `benches/cost.py` (`make cost`). The
startup and readpath tables come from the runs of 2026-12-24, on the netlist before the inputs' source
impedance and the array's lumped wire loads, with eight or nine runs sharing the eight cores. The skew table
comes from the run of 2026-12-25 at T_B = 149 us, before its last governor windows, with ten to twelve runs
sharing the cores. The CPU time in all is the operating system's, and the phase times are ngspice's analysis
time.

The startup bench at tt, seed 1, took 23.4 CPU-min in all (target 8).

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

The readpath bench at tt, seed 1, took 8.1 CPU-min in all (target 3).

| phase | ns | time points | iterations | analysis time (s) |
|---|---|---|---|---|
| power-down, wake, wake wait, clock restart | 0 to 1200 | 4,993 | 12,991 | 321 |
| four writes | 1200 to 1290 | 1,554 | 5,759 | 130 |
| four reads | 1290 to 1385 | 1,036 | 4,259 | 95 |
| whole run | | 7,583 | 23,009 | 547 |

The skew bench at tt, seed 1, took 39.9 CPU-min in all (target 15). With its last governor windows it took
about 42 CPU-min a run in `signoff sim signoff/cavrix.toml skew --corner tt` at T_B = 146 us, and 44 CPU-min
at 158 us (the skew sim of section 4, both samples at once with six other runs on the cores).

| phase | time points | iterations | analysis time (s) |
|---|---|---|---|
| power-down | 240 | 578 | 13 |
| first wake | 3,662 | 9,742 | 270 |
| wake wait, clock restart | 965 | 2,341 | 68 |
| pass 1: 16 writes and an idle cycle | 5,768 | 21,408 | 546 |
| bleed 1 (149 us) | 437 | 1,496 | 35 |
| wake 2 | 5,166 | 13,658 | 254 |
| wake wait, clock restart | 973 | 2,447 | 55 |
| 16 reads | 3,716 | 15,455 | 318 |
| pass 2: 16 writes and an idle cycle | 5,754 | 21,467 | 416 |
| bleed 2 (149 us) | 451 | 1,465 | 26 |
| wake 3 | 5,167 | 13,529 | 267 |
| wake wait, clock restart | 966 | 2,333 | 53 |
| 16 reads, an idle cycle | 3,888 | 16,234 | 359 |
| whole run (20% of steps rejected) | 37,153 | 122,153 | 2,680 |

A clocked cycle takes about 1,000 to 1,200 iterations against the architecture's 300, because the step
governor holds the step to about 22 ps over some 1.3 to 2.4 ns of each access, where Newton failed without it.
The bleeds cost little, about 1,500 iterations for 149 us. `make sim` is one startup run at tt, seed 1, the
23.4 CPU-min above, against its 15-minute target.

In the sign-off of section 4 the startup runs took 24 to 28 min of wall time each, with eight runs sharing the eight cores,
the skew runs 42 min, the readpath runs 8 min and the idle runs under a minute. The spec check took 68 min and
the read-path fault 7 min. `.ci/run` took 75 min of wall time and 354 CPU-min in all, against the target of 200
CPU-min, so it does not fit CI's 120 minutes on a 2-core machine. Its `make test` stopped at the first
configuration's verdict, so `signoff run signoff/cavrix_array.toml` (5 min, SIGNOFF PASS) and pytest (53 passed)
were run on the same clean clone after it.

Each bench's `minutes` in `signoff/` is a time-out at about twice its slowest run above: startup 60 (28 min,
ss_cold), skew 90 (44 min at T_B = 158 us), readpath 16 (8 min), idle 1 (under a minute) and array_startup 4 (91 to 107 s in the
array configuration's run of 2026-12-25).

## 6. Layout

The array is drawn by `layout/array.py`, a KLayout script that places the kit's `nmos` and `pmos` PCells of
SG13_dev one at a time (`make layout` writes `build/layout/cavrix_array.gds`). One bitcell of 3.26 x 3.10 um
has two halves that are mirror images in diffusion, poly, contacts and Metal1, with the pass gate and pull-down
sharing the storage-node diffusion. Its wordline is poly strapped in Metal3, its bitlines are Metal2, and each
cell has its own substrate and well tie. The cells are tiled 16 x 16, mirrored in x and y, inside a ring of edge
cells with their wordlines at VSS. An edge cell is the part of a dummy that an edge cell sees within half a
cell, with every device's drain on its source: 164 MOS, which the schematic holds as three merged devices. All
50 ports are labelled on metal. The storage-node crossing in Metal2 alternates its orientation in a
checkerboard (section 4 and `doc/failures.md`, drawn array).

![Array corner](layout/cavrix_array.png)

The figures below come from `signoff run signoff/cavrix_array.toml` and `make layout-rules`, on the clean clone
of commit 64ac65f (2026-12-25).

| figure | value |
|---|---|
| DRC (kit's KLayout deck) | 0 violations |
| LVS (Magic and netgen) | 1,539 devices and 50 ports match |
| extracted wiring (C only) | 927 fF in all: bitline 14.1 fF, wordline 22.7 fF, VVDD 176 fF |
| array_resolved (VVDD ramped over 150 ns through 200 ohm, smallest split 90 ns later) | 99.991% (worst of tt, ss_cold and ff_hot on samples 1 and 2) |
| LU.b (N+ outside a well within 20 um of a substrate tie) | farthest N+ 1.79 um from a tie (144 ties) |
| wide-metal spacing (Metal1 to TopMetal2) | no violation |
| bitcell | 3.26 x 3.10 um, 10.1 um^2 |
| 256 active cells | 2,587 um^2 |
| array with its edge ring | 55.42 x 52.40 um, 2,904 um^2 |
| array with its straps | 58.22 x 52.40 um, 3,051 um^2 |

The macro is not drawn. From the device and standard-cell areas it is estimated at about 8,000 um^2
(0.008 mm^2). The planted layout fault (`tests/faults/layout_missing_via.patch`, the Via1 from one cell's QB
wire to the gate it drives removed) is caught by LVS.

## 7. How to run it

    make sim       # one startup run at tt, seed 1 (a design run): the fingerprint and figures
    make test      # build, `signoff run` on every configuration in signoff/, the pending list, then pytest

`.ci/run` installs what these use and runs `make test`. The other targets are design runs that sign-off does
not judge, and each writes its record under `doc/`. They are listed below.

| target | does | record |
|---|---|---|
| `make layout`, `make layout-rules` | draws the array; measures LU.b and the wide-metal spacing on it | section 6 |
| `make tb-sweep` | the T_B sweep at tt, both passes at each step | `doc/skew_sweep.md` |
| `make skew-corners` | the skew bleed and wake at 27 C and 1.2 V on each process corner (R18) | `doc/skew_corners.md` |
| `make crossings` | each block's shortest bench at ss_cold and at ff, 85 C, 1.08 V | `doc/crossings.md` |
| `make blocks` | the block benches under `benches/blocks/` | `doc/blocks.md` |
| `make cost` | time points, iterations and time of each phase of the startup and readpath benches | section 5 |
| `python3 benches/tolerance.py --corner C` | the startup bench against a tight-tolerance run | section 3 |

## 8. What it needs

- ngspice 45 (with its XSPICE code models and OSDI), run on one thread;
- the IHP SG13G2 kit (`ihp-sg13g2` under `$PDK_ROOT`): the sg13_lv PSP models, the sg13g2_stdcell SPICE and
  the KLayout PCells and rule decks;
- KLayout, Magic and Netgen;
- Python 3 with numpy, pytest and the klayout module;
- `signoff`, the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off.
  `signoff/cavrix_array.toml` ends `SIGNOFF PASS`. The sign-off of `signoff/cavrix.toml` in section 4 ended
  `SIGNOFF FAIL` on two rows that `signoff/pending` lists since, beside every other unmet or unbuilt item.

## 9. Documents

`doc/design_review.rst` holds the review findings with the test or run that covers each, `doc/failures.md` the
design failures with their cause and fix, `doc/blocks.md` each block's behaviour and its bench,
`doc/crossings.md` the crossing runs, and `doc/skew_sweep.md` and `doc/skew_corners.md` the skew test's sweep
and corner runs.
