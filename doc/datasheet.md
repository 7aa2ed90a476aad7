# Cavrix datasheet

Power-gated 16 x 16 SRAM start-up fingerprint macro, IHP SG13G2 (sg13_lv, 1.2 V)

## 1. Description

Cavrix is a power-gated SRAM start-up fingerprint macro for the secure-boot block of an IHP SG13G2
microcontroller. A 16 x 16 array of 6T cells sits on a gated supply, VVDD, and the values its cells take at
power-up form a 256-bit device identity. The macro has a defined power-down, which clears the array, and a
wake-up. A two-pass skew test of tilted wakes picks out the cells whose mismatch is large enough that noise,
supply and temperature cannot flip them: the right pull-ups of every cell sit on a rail VVDDR, which
`cavrix_tilt` splits from VVDD by a programmed code through the wake, and a cell that returns its own value
against a tilt toward 1 and toward 0 is kept. An enrollment controller in SystemVerilog is to run the test and
deliver the 256-bit mask; the present one runs the earlier bleed-timed test and gives no valid mask with this
macro (section 3.4). A Python error model predicts the error rate of the kept bits over supply and temperature.

The blocks are shown below. Only the SLEEP logic, the clear sequencer, the header-gate pull-up,
break-before-make, the tilt's code latches, the wordline clamps and the Q isolation sit on the always-on supply
VDD. The periphery runs on the gated rail VDDP.

```
 VDD (always on) ── SLEEP logic, clear sequencer, header-gate pull-up, break-before-make, WL clamps, Q isolation
   │
   ├─ cavrix_header: bias leg (IBIAS) ─ starved inverter ─ HG ─ PMOS header ──┐ VVDD (left pull-ups, wells)
   ├─ cavrix_bleed: strong NMOS, on in power-down ────────────────────────────┤
   ├─ cavrix_tilt: VVDDR = VVDD -+ code x step in a tilted wake, else tied ───┤ VVDDR (right pull-up sources)
   │                                                                          └─ cavrix_array 16x16 6T
   └─ cavrix_psw: PMOS switch, clamp, clear sequencer ─ VDDP (gated rail)       WL[15:0] ▲   BL/BLB[15:0] ▼▲
        cavrix_timing: fall-capture flip-flops, data latches, clock gates, PRE/WEN/SAE/WLEN (on VDDP)
        cavrix_decoder: 2+2 predecode, 16 wordline drivers with the clear input, wordline clamps
        cavrix_column x16: precharge, equaliser, write driver, bitline clear to VSS (on VDDP)
        cavrix_sa x16: StrongARM + NAND latch (on VDDP) ─► isolation (on VDD) ─► Q[15:0], 0 in sleep

 cavrix_enroll (SystemVerilog, on the system's clock): power-down, wake, fingerprint, skew passes, mask
```

Each block's behaviour and the figures of its own bench are given in `doc/blocks.md`.

## 2. Ports

The ports of `cavrix_macro` are listed below. Every input is driven by the system after a CLK rise.

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| CLK | in | 50 MHz, 50% duty; may stop (held low) |
| IBIAS | in | 1 uA nominal (2 uA at most), sunk by the macro |
| SLEEP | in | 1: power-down (header and periphery switch off, strong bleed on, flash clear on entry); asynchronous, changed after a CLK rise |
| TILT[5:0], TPOL | in | tilt code and sign of the next wake: TPOL = 0 tilts toward 1 (VVDDR below VVDD), TPOL = 1 toward 0; latched while SLEEP is high, so a change during a wake acts at the next wake; 0 for a plain wake |
| RE, WE | in | read or write the addressed row this cycle; both high is a write |
| A[3:0], D[15:0] | in | row address and write data, captured at the CLK fall (setup 2 ns, hold 1 ns) |
| Q[15:0] | out | data of the last read, valid 3 ns after the rise that ends it and held until the next read; 0 in sleep |

## 3. Operation

### 3.1 States

The macro is awake with SLEEP = 0 and in power-down with SLEEP = 1. In power-down the header and the
periphery switch are off, the strong bleed holds VVDD at VSS, the bias leg is open, the wordlines are clamped to
VSS, the bitlines are held at VSS, Q is at 0, and the tilt's resistor joins VVDDR to VVDD. The header and the
strong bleed never conduct together. An access during SLEEP does nothing, because the periphery is unpowered
and held in reset.

Power-down entry clears the array while VDDP is still up. When SLEEP rises the header turns off, the column
clear devices hold both bitlines at VSS with the precharge cut off, and the strong bleed pulls VVDD down. Once
VVDD is below about half VDD and a delay has let it fall below 50 mV, every wordline rises through its own
driver, so each storage node is pulled to VSS through its pass gate. The wordlines then fall over about 20 ns,
and only after that does the periphery switch open and its clamp take over. The sequence ends about 126 ns
after SLEEP rises at tt (175 ns at ss_cold, `benches/blocks/power_tb.sp`, `doc/blocks.md`, section 5). The
wordlines' fall couples every node some tens of mV below VSS, by an amount that differs between q and qb with
the pass gates, and that residue decays through the cells' leakage. The minimum power-down time is therefore
set by the residue: 72 and 78 us at tt on draws 3 and 4 (`doc/pd_sweep.md`), so the controller powers down
for 157 us. The other corners are not swept yet (section 7).

A SLEEP pulse shorter than the clear aborts it. The clear stops at once, the bitlines are released only once
the wordlines are back at VSS, VDDP stays up, and the wake that follows is a normal wake of an array that was
not cleared (`benches/blocks/power_tb.sp`, tt and ff_hot). A system that needs the array cleared must hold
SLEEP high for the controller's power-down count.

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
down at IBIAS/C_HG, which sets the VVDD ramp, and the cells resolve during the ramp. The system waits 50 cycles
(1 us) before the first access, with CLK held low for the first 47.

In a tilted wake (TILT != 0) `cavrix_tilt` drives a current of TILT times 2 uA through a 146 ohm poly resistor
between VVDD and VVDDR, with an equal sink on the other rail, once VVDD has passed about 0.1 V. VVDDR then sits
below VVDD (TPOL = 0) or above it (TPOL = 1) by about 0.38 mV a code at tt through the cells' decision, which
moves every cell's start-up offset by about -1.1 times the split. The DAC stops about 0.1 V below VDD, and a
comparator ties VVDDR to VVDD once VVDD is above 97% of VDD, so reads and writes see one supply. With TILT = 0
the rails are tied throughout.

### 3.4 Skew test and enrollment

Pass 1 wakes from power-down with the tilt toward 1 and reads the 16 rows; pass 2 powers down, wakes with the
tilt toward 0 and reads them again. Each pass is repeated N times in enrollment, and a cell is kept (mask bit
1) when every read of both passes returns the same value. No data is written and no bleed is timed. The tilt
is searched per die: from the largest code down, both passes at each code, to the first code whose kept share
reaches the target. N = 8 and the target of 52% were chosen from the model's weighted error curve on draws 3 to
6 (`doc/model.md`, section 5), where the search ends at codes 20 to 28. A search that reaches the target at its
first code, or at none, ends with the failure flag. The skew bench runs both passes once at the design code 27
(`benches/stimulus.py`, `doc/model.md`, section 3).

The enrollment controller `rtl/cavrix_enroll.sv` still runs the earlier bleed-timed test, with a placeholder
power-down of 10 ticks. The macro has no BLEED input and the controller drives no TILT or TPOL, so with this
macro each of its passes is a plain wake after a power-down with its flash clear. Once that power-down outlasts
the residue's decay (section 3.1), both passes return the cells' power-up values, nearly every cell is kept and
`fail` stays low: the mask masks almost nothing, and nothing flags it. Its move to the tilted wake, the search
over codes and the swept power-down count are listed in section 7.

## 4. Electrical characteristics

Each row of the specification is listed below with its limit, its figure at each corner and the run that made
it. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -20 C)
and fs_hot (1.32 V, 85 C), with wcs passives at the cold corners and bcs at the hot ones. Two figures in a cell
are mismatch samples 1 and 2. "Sign-off" is `signoff run signoff/cavrix.toml` in `.ci/run` on a clean clone of
commit 7aea123 (2026-12-25 22:04 to 23:46), which ended SIGNOFF FAIL (README, section 4). "None" marks a run
that stopped and gave no figure. The source of every transistor figure is the array's schematic with its
extracted wire loads lumped (`ip/cavrix_array_wires.spice`), not the extraction itself.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | run |
|---|---|---|---|---|---|---|---|
| checkerboard_errors (bits of 256) | 0 | 0, none | 0, 0 | 0, 0 | 0, 0 | 0, 0 | sign-off, startup |
| startup_read_errors (bits of 256) | 0 | 0, none | 0, 0 | 0, 0 | 0, 0 | 0, 0 | sign-off, startup |
| wake_time (ns) | <= 1000 | 225.9, none | 256.8, 289.1 | 203.9, 219.4 | 236.2, 263.8 | 221.1, 238.5 | sign-off, startup |
| powerdown_current (nA) | <= 300 at ff_hot | | | 120.6, 121.0 (TILT = 0) | | | sign-off, idle |
| ones_fraction (%) | 40 to 60 at tt | 50.4, none | | | | | sign-off, startup |
| kept_fraction (%) | >= 50 at tt | 60.9, 57.8 | | | | | sign-off, skew |
| wake_read_energy (pJ) | <= 100 at tt | 38.9, none | | | | | sign-off, startup |
| masked_error_rate (ppm), worst supply and temperature | <= 100 | 47.4, **229.7** | 25.1, **117.5** | 17.5, **184.7** | 0.74, 2.5 | **275.3**, none (void) | sign-off, model |
| model_agreement (%) | >= 95 at tt | 97.7, 97.3 | | | | | sign-off, model |

The startup bench at tt on sample 2 stopped in its flash clear; with the governor window added since,
`signoff sim signoff/cavrix.toml startup --corner tt` gave every startup row met on both samples: no wrong bit, wake 225.9 and 247.6 ns, ones 50.4 and 52.3%, 38.9 and 38.8 pJ (2026-12-25 23:41 to 2026-12-26 00:10). The model at fs_hot on sample 2
voided with "singular matrix" in its wake tilted toward 1 (`doc/failures.md`, error model). The error rate
misses at four of the ten points (section 7).

On the extracted array, `signoff sim signoff/cavrix.toml startup --corner tt` with the array's layout key met
every startup row (2026-12-25, before the lumped loads were added to the schematic runs): wake 220.2 and 224.3
ns, ones 51.2 and 48.4%, energy 36.6 and 36.5 pJ and no wrong bit. The fingerprint map of sample 1 of that run
is shown below.

![Fingerprint map](plots/fingerprint.png)

The enrollment controller's rows are judged once, as no process corner bears on the RTL runs and the flow
times its own slow and fast corners. The sign-off above gave the same figures as the earlier runs below ("ctrl sim" is `signoff sim signoff/cavrix.toml`
of the ctrl, ctrl_reset and ctrl_flow benches, 2026-12-25 10:04 to 10:11).

| row | limit | figure | run |
|---|---|---|---|
| controller_bench_failures | 0 | 0 | ctrl sim, Icarus bench around a behavioural model of the earlier macro, with BLEED |
| controller_reset_unknowns | 0 | 0 of 561 output bits | ctrl sim, Icarus reset test |
| controller_route_violations | 0 | 0 (3,910 cells, 631 flip-flops) | ctrl sim, stock OpenROAD flow at 50 MHz |
| controller_slack_slow | >= 0 ns, 5% derate | 0.272 ns (hold; setup 6.925 ns) | as above, sg13g2_stdcell slow, 1.08 V, 125 C |
| controller_slack_fast | >= 0 ns, 5% derate | 0.117 ns (hold; setup 7.527 ns) | as above, sg13g2_stdcell fast, 1.32 V, -40 C |

The project's own rows guard the cases that the design reviews found. They are listed below with the worst
figure of the sign-off above.

| row | limit | worst figure | run |
|---|---|---|---|
| startup_guard_vvdd, startup_guard_qdiff (R6) | < 1 mV before the wake | 0.0119 mV, 0.0052 mV (ff_hot 1) | sign-off, startup, nine runs |
| wordline_glitches (R5) | 0 | 0 in each of nine runs | as above |
| powerdown_entry (review 2, case 3) | VVDD below 20 mV within 200 ns | 23.9 ns (ss_cold 1) | as above |
| bbm_hg_drop | HG within 100 mV of VDD as the strong bleed turns on | 9.12 mV (fs_hot 2) | as above |
| bbm_wake_lead | strong bleed off before HG falls 0.1 V | 10.9 ns ahead (ff_hot 1) | as above |
| readpath_errors (R16) | 0 bits of 64 | 0, 0 at tt | sign-off, readpath |
| skew_read_errors | 0 bits | 0, 0 at tt | sign-off, skew |
| skew_split (R27) | <= 10% | **11.8**, 7.7% at tt | sign-off, skew |
| skew_guard_vvdd, skew_guard_qdiff, skew_pass2_guard_qdiff (R6, R28) | < 1 mV | 0.00023, 0.0000091, 0.074 mV | sign-off, skew |
| model_mask_kept (review 2, case 1) | >= 50% | 61.3, 57.8% at tt | sign-off, model |
| model_kept_agreement (R32) | >= 95% | 97.7, 96.1% at tt | sign-off, model |
| clear_stored_cells (R28) | 0 cells | 0 at tt, ff_hot and fs_hot; **4, 6** at sf_cold; none, **7** at ss_cold | sign-off, clear |

The energy at tt, sample 1 (38.9 pJ, sign-off) is split by block as follows: timing 13.5, columns 10.0, sense
amplifiers 4.7, header and array 4.4, decoder 1.9, periphery switch 1.7, IBIAS 1.6 and Q isolation 1.1 pJ.
The timing block is over the architecture's line for decode and clocks (about 6 pJ), and the whole is under
the 50 pJ target. The power-down current at ff_hot, sample 1 (120.6 nA, sign-off) comes from the idle bench,
which holds TILT and TPOL at 0. At TILT = 0 it is split as follows: tilt 71.2, periphery switch and its logic
28.0, Q isolation 8.3, header 7.0, bleed 4.1, IBIAS 1.3 and periphery 0.7 nA. The tilt block is far over its
10 nA budget (section 7). A system that sets the next wake's code holds it on TILT through the power-down
(section 2), and a code held there raises the tilt block's share; that case has not been simulated. With
VDDP clamped to VSS in sleep, the switch's off current flows through the clamp and counts in its own share.

## 5. Error model

The error model (`model/`, `doc/model.md`) predicts the error rate of the kept bits over supply and
temperature on the tilted-wake test that the macro runs. It takes each cell's start-up offset V_os,i(V,T) from a
DC bisection of all 256 cells together to 0.39 mV at the nine points of 1.08, 1.2 and 1.32 V and -20, 27 and
85 C, at the supply where start-up decides; each cell's tilt gain k_i from the same bisection with VVDDR split
by +-10 mV; and the noise sigma_n(T) from `.noise` at the metastable point, checked against kT/C. A cell's
enrolled value is s_i = sign V_os,i(1.2 V, 27 C). Each read of a pass at split x returns s_i with probability
Phi(s_i (V_os,i - k_i x) / sigma_n), a cell is kept when all 8 reads of both passes agree, and its error
probability at a point is p_i = Phi(-s_i V_os,i / sigma_n). The search of section 3.4 runs on the expected kept
share, and the figure is the worst point's weighted mean sum(P_i p_i) / sum(P_i) at the die's searched code.
The splits a code step come from two tilted transistor wakes of the array with its header, bleed and tilt at
the design code.

The figures of tt on the judged samples come from `signoff sim signoff/cavrix.toml model --corner tt`
(2026-12-25 21:19 to 21:40); those of every corner are in section 4, and the design draws 3 to 6 in
`doc/model.md`, section 6.

| figure | sample 1 | sample 2 |
|---|---|---|
| offset sigma at 1.2 V and 27 C (mV) | 19.48 | 18.83 |
| noise sigma at 27 C, sqrt(kT/C) (mV) | 2.40 (2.25) | 2.40 (2.25) |
| drift sigma over the nine points (mV) | 2.92 | 3.10 |
| split of the two tilted wakes at code 27, toward 1 and 0 (mV) | -10.21, 9.45 | -10.26, 9.84 |
| searched code, expected kept share (%) | 25, 52.2 | 21, 52.3 |
| transistor mask at code 27 (%) | 61.3 | 57.8 |
| kept_agree_pct, rule against transistor mask (%) | 97.7 | 96.1 |
| agree_pct, s_i against a transistor power-up (%) | 97.7 | 97.3 |
| error_ppm at the worst point | 47.4 (1.08 V, 85 C) | **229.7** (1.2 V, 85 C) |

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
of commit 64ac65f (2026-12-25). The drawn array has no split rail yet: every pull-up's source is on the VVDD
rail, while the schematic has put the right pull-ups on VVDDR since the tilted wake (section 3.3). The
configuration's run of 2026-12-25 20:35 on the present tree passes DRC and fails LVS on the missing VVDDR port,
so the extraction, array_resolved and the layout fault are not judged (section 7).

| figure | value |
|---|---|
| DRC (kit's KLayout deck) | 0 violations |
| LVS (Magic and netgen) | 1,539 devices and 50 ports matched at 64ac65f; fails since the schematic's split rail: no VVDDR drawn |
| extracted wiring (C only) | 927 fF in all: bitline 14.1 fF, wordline 22.7 fF, VVDD 176 fF |
| array_resolved (VVDD ramped over 150 ns through 200 ohm, smallest split 90 ns later) | 99.991% at 64ac65f (worst of tt, ss_cold and ff_hot on samples 1 and 2); not judged since, as the extraction stops at the missing VVDDR port |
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

- The masked error rate misses 100 ppm at some corners (section 4). On the design draws 3 to 6 it holds at tt
  (12 to 75 ppm) and misses at ss_cold on three draws of four and at ff_hot on one, where the offsets drift
  over supply and temperature by about 0.13 of their sigma against the 0.1 that the test assumes.
- The split of the tilted wake misses its 10% on some dies: a code step gives 0.33 to 0.45 mV in the array on
  draws 3 to 6, against 0.4. The cause is not isolated; the DAC's bias mirrors, which run in weak inversion,
  are the suspect. Its spread over the array and its error at low codes also miss their budgets.
- The flash clear leaves a residue that decays through leakage: the count of 157 us clears every cell at tt,
  but at ss_cold 9 cells of draw 3 keep their stored value.
- The tilt block draws 59 to 73 nA in power-down at ff_hot with TILT = 0, against its 10 nA budget; the macro's
  300 nA is met.
- The startup, clear, skew and model benches take 28.5, 19 to 24, 37 to 38 and 10 to 15 CPU-min against 8, 3,
  8 and 8, which keeps the extracted array out of the macro's sign-off and the whole sign-off over its
  300 CPU-min.
- The drawn array has no split rail yet, so its LVS fails; its cell leans toward one value by 0.4 to 0.6
  offset sigma, against 0.1. The point-symmetric cell with the split rail is the fix.
- The enrollment controller still runs the bleed-timed test with a power-down of 10 ticks, and the skew bench
  is not yet driven by it.
