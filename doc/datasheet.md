# Cavrix datasheet

Power-gated 16 x 16 SRAM start-up fingerprint macro, IHP SG13G2 (sg13_lv, 1.2 V)

## 1. Description

Cavrix is a power-gated SRAM start-up fingerprint macro for the secure-boot block of an IHP SG13G2
microcontroller. A 16 x 16 array of 6T cells sits on a gated supply, VVDD, and the values its cells take at
power-up form a 256-bit device identity. The macro has a defined power-down and wake-up. A two-pass skew test
(write, slow bleed, wake, read) picks out the cells whose mismatch is large enough that noise, supply and
temperature cannot flip them, and an enrollment controller in SystemVerilog runs it and delivers the 256-bit
mask. A Python error model predicts the error rate of the kept bits over supply and temperature.

The blocks are shown below. Only the SLEEP and BLEED logic, the header-gate pull-up, break-before-make, the
wordline clamps and the Q isolation sit on the always-on supply VDD. The periphery runs on the gated rail
VDDP.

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

 cavrix_enroll (SystemVerilog, on the system's clock): power-down, wake, fingerprint, T_B search, mask
```

Each block's behaviour and the figures of its own bench are given in `doc/blocks.md`.

## 2. Ports

The ports of `cavrix_macro` are listed below. Every input is driven by the system after a CLK rise.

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

## 3. Operation

### 3.1 States

The macro has three states, set by SLEEP and BLEED as the table below gives.

| state | SLEEP | BLEED | header, periphery switch | VVDD | bias leg | use |
|---|---|---|---|---|---|---|
| awake | 0 | any | on | VDD | on | reads and writes |
| skew bleed | 1 | 0 | off | falls at about 10 mV/us to a floor of about 25 mV | on, feeding the slow sink | the skew test |
| power-down | 1 | 1 | off | pulled to VSS by the strong bleed | open | the defined power-down before every wake |

In both sleep states the wordlines are clamped to VSS, Q is at 0, and a weak clamp holds VDDP and the bitlines
at VSS, so that no bitline feeds a cell whose supply descends. The header and the strong bleed never conduct
together. An access during SLEEP does nothing, because the periphery is unpowered and held in reset.

### 3.2 Access cycle

A cycle starts at a CLK rise. In the high phase the wordlines are low, the bitlines precharge to VDDP and the
sense amplifiers reset. RE, WE and A are captured at the fall in flip-flops and held a cycle, and D in latches
that are open only in a write's first half nanosecond after the fall. Once the decode has settled, WLEN raises
the addressed wordline for the low phase. With WE the write driver pulls one bitline to VSS and holds the other
at VDDP. The next rise ends the wordline and, after a read, fires the sense amplifiers. A cycle with neither
RE nor WE clocks nothing inside. The timing of a read is sketched below.

```
          rise           fall            rise           fall
 CLK   ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
 RE, A ___X==== valid ====X_______________X=== next =====X______   setup 2 ns, hold 1 ns about the fall
 WL    ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________     addressed row, low phase only
 BL/BLB‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾     one line discharges, then precharge
 SAE   _____________________________________/‾‾‾‾\______________  0.3 to 0.5 ns after the rise
 Q     ======== last read ========================X== new ========  valid 3 ns after the rise
```

### 3.3 Wake

When SLEEP falls, VDDP rises in 15 to 20 ns while the periphery is held in reset, and the reset is released
once VDDP is sensed above 90% of VDD. The bias leg turns on and the starved inverter pulls the header gate HG
down at IBIAS/C_HG, which sets the VVDD ramp (about 120 ns from 10 to 90% at 1 uA), and the cells resolve
during the ramp. The system waits 50 cycles (1 us) before the first access, with CLK held low for the first
47. The wake of the extracted array at tt is shown below.

![Wake at tt](plots/wake.png)

### 3.4 Skew test and enrollment

Pass 1 writes ones to all 16 rows, one row a cycle, sleeps for T_B with BLEED = 0 and CLK stopped, wakes, waits
50 cycles and reads the 16 rows. Pass 2 does the same with zeros. The slow sink lowers VVDD at about 10 mV/us,
so every high node follows VVDD down to one common floor V_B, and a cell whose mismatch opposes the written
value falls to its own value, which the wake keeps. A cell that returns the same value in both passes is kept
(mask bit 1), whichever pass flipped it. Each enrollment starts with a power-down, then wakes and reads the
fingerprint, and then searches T_B: both passes at each step, stopping at the shortest T_B whose total kept
share reaches the target. The design T_B at tt is 158 us (`benches/stimulus.py`), chosen by the recorded
sweep for 60 to 65% kept on the mean of two mismatch draws (`doc/skew_sweep.md`), as shown below.

![Kept share against T_B](plots/kept_vs_tb.png)

The enrollment controller `rtl/cavrix_enroll.sv` runs this sequence on the system's 50 MHz clock, with the
macro's CLK through the kit's clock gate, held low whenever SLEEP is high and through the first 47 cycles of each
wake wait. T_B and the power-down are counted on a slow tick input (1 us), so the clock can stop during the
bleed. The search steps T_B from 100 to 194 ticks in steps of 2 and stops at the first step that keeps 154
cells (60.2%). When no step reaches it, or when the tick stops, the controller stops with its failure flag and
the macro powered down. A one-step entry runs both passes at a given T_B, with no power-down, fingerprint or
search. Its ports, states and parameters are given in `doc/controller.md`. The power-down that starts each
enrollment is held for PD_TICKS ticks, still a placeholder of 10. The sweep of the minimum power-down time
(`doc/pd_sweep.md`) finds that written data takes up to 92.7 ms to clear at ss_cold, because each stranded high
node decays only through its own leakage, so the power-down is not yet long enough (section 7).

## 4. Electrical characteristics

Each row of the specification is listed below with its limit, its figure at each corner and the run that made
it. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -20 C)
and fs_hot (1.32 V, 85 C), with wcs passives at the cold corners and bcs at the hot ones. Two figures in a cell
are mismatch samples 1 and 2. "Sign-off" is `signoff run signoff/cavrix.toml` in `.ci/run` on a clean clone of
commit 64ac65f (2026-12-25), whose startup, readpath and idle benches are unchanged since. "Skew sim" is
`signoff sim signoff/cavrix.toml skew --corner tt` at T_B = 158 us (2026-12-25 09:00). The source of every
transistor figure is the array's schematic with its extracted wire loads lumped (`ip/cavrix_array_wires.spice`),
not the extraction itself, for the run-time reason of section 7.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | run |
|---|---|---|---|---|---|---|---|
| checkerboard_errors (bits of 256) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | sign-off, startup |
| startup_read_errors (bits of 256) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | sign-off, startup |
| wake_time (ns) | <= 1000 | 245.0, 255.6 | 285.0, 299.7 | 216.8, 224.5 | 260.8, 273.8 | 235.8, 244.5 | sign-off, startup |
| powerdown_current (nA) | <= 300 at ff_hot | | | 44.7, 47.9 | | | sign-off, idle |
| ones_fraction (%) | 40 to 60 at tt | 50.0, 52.3 | | | | | sign-off, startup |
| kept_fraction (%) | >= 50 at tt | 70.3, 58.2 | | | | | skew sim |
| wake_read_energy (pJ) | <= 100 at tt | 37.9, 37.7 | | | | | sign-off, startup |
| masked_error_rate (ppm), worst supply and temperature | <= 100 | **29,759, 30,411** | void: no cell kept | **40,811, 49,373** | **7,334, 14,387** | **35,950, 27,442** | model sim |
| model_agreement (%) | >= 95 at tt | 98.8, 95.7 | | | | | model sim, tt |

The model's rows come from the model bench (section 5) on the array's schematic: "model sim" is `signoff sim
signoff/cavrix.toml model --corner C` with the design T_B of 158 us, at tt on 2026-12-25 10:30 and at the other
corners from 10:46 to 11:00 (run folders kept in `build/model158`). At a corner other than tt the model
searches its own T_B, 62 and 63 us at ff_hot, 168 and 176 us at sf_cold and 97 and 98 us at fs_hot. At ss_cold
the skew bleed turns no cell, so the run voids (R3). The error rate is missed at every corner (section 7).

On the extracted array, `signoff sim signoff/cavrix.toml startup --corner tt` with the array's layout key met
every startup row (2026-12-25, before the lumped loads were added to the schematic runs): wake 220.2 and 224.3
ns, ones 51.2 and 48.4%, energy 36.6 and 36.5 pJ and no wrong bit. The fingerprint map of sample 1 of that run
is shown below.

![Fingerprint map](plots/fingerprint.png)

The enrollment controller's rows are judged once, as no process corner bears on the RTL runs and the flow
times its own slow and fast corners. They are listed below ("ctrl sim" is `signoff sim signoff/cavrix.toml`
of the ctrl, ctrl_reset and ctrl_flow benches, 2026-12-25 10:04 to 10:11).

| row | limit | figure | run |
|---|---|---|---|
| controller_bench_failures | 0 | 0 | ctrl sim, Icarus bench around the macro's behavioural model |
| controller_reset_unknowns | 0 | 0 of 561 output bits | ctrl sim, Icarus reset test |
| controller_route_violations | 0 | 0 (3,910 cells, 631 flip-flops) | ctrl sim, stock OpenROAD flow at 50 MHz |
| controller_slack_slow | >= 0 ns, 5% derate | 0.272 ns (hold; setup 6.925 ns) | as above, sg13g2_stdcell slow, 1.08 V, 125 C |
| controller_slack_fast | >= 0 ns, 5% derate | 0.117 ns (hold; setup 7.527 ns) | as above, sg13g2_stdcell fast, 1.32 V, -40 C |

The project's own rows guard the cases that the design reviews found. They are listed below with the worst run.

| row | limit | worst figure | run |
|---|---|---|---|
| startup_guard_vvdd, startup_guard_qdiff (R6) | < 1 mV before the wake | 0.0044 mV, 0.042 mV (ff_hot 2) | sign-off, startup, ten runs |
| wordline_glitches (R5) | 0 | 0 in each run | as above |
| powerdown_entry (review 2, case 3) | VVDD below 20 mV within 200 ns | 22.0 ns (ss_cold 2) | as above |
| bbm_hg_drop | HG within 100 mV of VDD as the strong bleed turns on | 9.86 mV (fs_hot 1) | as above |
| bbm_wake_lead | strong bleed off before HG falls 0.1 V | 15.3 ns ahead (ff_hot 1) | as above |
| readpath_errors (R16) | 0 bits of 64 | 0, 0 at tt | sign-off, readpath |
| skew_write_errors (R4) | 0 bits | 0, 0 at tt | skew sim |
| skew_guard_vvdd, skew_guard_qdiff (R6) | < 1 mV | 7.0e-05 mV, 2.5e-05 mV (tt 2) | skew sim |
| skew_node_lag (R2, R15) | <= 5 mV | 2.69, 1.41 mV at tt | skew sim |
| model_mask_kept (review 2, case 1) | >= 50% | 78.5, 66.8% at tt | model sim |
| model_kept_agreement (R22) | >= 95% | **95.7, 94.5%** at tt | model sim |

The energy at tt, sample 1 (37.9 pJ) is split by block as follows: timing 13.5, columns 9.4, sense amplifiers
4.7, header and array 4.1, decoder 1.8, IBIAS 1.7, periphery switch 1.6 and Q isolation 1.1 pJ. The timing
block is over the architecture's line for decode and clocks (about 6 pJ), and the whole is under the 50 pJ
target. The power-down current at ff_hot, sample 1 (44.7 nA) is split as follows: periphery switch and its logic 18.9, bleed 8.4,
header 8.3, Q isolation 6.7, periphery 1.2 and IBIAS 1.1 nA. With VDDP clamped to VSS in sleep, the switch's
off current flows through the clamp and counts in its own share.

## 5. Error model

The error model (`model/`, `doc/model.md`) predicts the error rate of the kept bits over supply and
temperature. It takes each cell's start-up offset V_os,i(V,T) from a DC bisection of all 256 cells together to
0.39 mV at the nine points of 1.08, 1.2 and 1.32 V and -20, 27 and 85 C, at the supply where start-up decides,
and the noise sigma_n(T) from `.noise` at the metastable point, checked against kT/C. A cell's enrolled value
is s_i = sign V_os,i(1.2 V, 27 C), and its error probability at a point is p_i = Phi(-s_i V_os,i / sigma_n). The
kept set follows from one bleed transient a pass: a cell reads after the wake as its residual differential at
T_B plus its offset gives. The figure is the worst point's mean of p_i over the kept cells. The figures of tt
are given below (model sim, tt, T_B = 158 us).

| figure | sample 1 | sample 2 |
|---|---|---|
| offset sigma at 1.2 V and 27 C | 20.95 mV | 19.99 mV |
| noise sigma at 27 C (sqrt(kT/C)) | 2.43 mV (2.25) | 2.42 mV (2.24) |
| cells kept, the model's transistor wakes / its rule | 78.5 / 80.5% | 66.8 / 69.9% |
| agreement of the rule's mask with the transistor mask | 95.7% | 94.5% |
| agreement of s_i with the transistor power-up | 98.8% | 95.7% |
| error_ppm at the worst point (1.32 V, -20 C) | 29,759 | 30,411 |

The error rate misses its limit because the skew mask keeps cells of small offset: in the first cut's run at
146 us (sample 1, `doc/model.md`, section 5) the smallest kept |V_os| is 0.59 mV, and 5% of the kept cells lie
below 5.9 mV, against the architecture's target of the drift plus 4.5
noise sigma (about 11 mV), so the kept cells err at about 6,700 ppm already at the enrollment point. On the
transistors, `make model-check` (power-ups of the array at the nine points, tt, mismatch draw 1) changes the
value of 2 of the 147 cells that the transistor mask kept at 146 us at 85 C and of 1 at -20 C, so the miss lies
in the skew test's selection, not in the model alone. The model's signs agree with those power-ups on 93.4 to
99.2% of the cells.

## 6. Layout

The array is drawn by `layout/array.py`, a KLayout script that places the kit's `nmos` and `pmos` PCells of
SG13_dev one at a time (`make layout` writes `build/layout/cavrix_array.gds`). One bitcell of 3.26 x 3.10 um
has two halves that are mirror images in diffusion, poly, contacts and Metal1, with the pass gate and pull-down
sharing the storage-node diffusion. Its wordline is poly strapped in Metal3, its bitlines are Metal2, and each
cell has its own substrate and well tie. The cells are tiled 16 x 16, mirrored in x and y, inside a ring of edge
cells with their wordlines at VSS. An edge cell is the part of a dummy that an edge cell sees within half a
cell, with every device's drain on its source: 164 MOS, which the schematic holds as three merged devices. All
50 ports are labelled on metal. The storage-node crossing in Metal2 alternates its orientation in a
checkerboard (`doc/failures.md`, drawn array), so that the population's ones stay near 50%.

![Array corner](../layout/cavrix_array.png)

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
(0.008 mm^2).

## 7. What is not met

Every unmet or unbuilt item is listed, with its figure and run, in `signoff/pending`, which CI prints. The
main ones are listed below.

- The masked error rate misses 100 ppm by 70 to 490 times at every corner where it has a figure (section 5),
  because the skew test keeps cells of small offset.
- The skew test keeps no cell at ss at the enrollment point, and misses its node lag at sf
  (`doc/skew_corners.md`).
- The startup and skew benches take 23.4 and 44 CPU-min against 8 and 15, which keeps the extracted array out
  of the macro's sign-off and the whole sign-off over 200 CPU-min.
- The drawn cell leans toward one value by 0.4 to 0.6 offset sigma, against 0.1.
- The skew bench is not yet driven by the controller, and the controller's power-down is far shorter than
  the swept minimum (92.7 ms at ss_cold).
