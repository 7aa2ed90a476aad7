# Cavrix blocks and their benches

## 1. Blocks

Each block is one subcircuit under `ip/`. Its behaviour in the three states, and the figure of its own bench
that shows its budget (architecture, section 5), are given below. The block benches are design runs under
`benches/blocks/`, run by `make blocks` (`benches/blocks/run.py [DECK ...] [--corner tt]`), which sign-off
does not judge. The figures named here are recorded at the crossing corners in `doc/crossings.md`.

| block | behaviour | budget figures (bench) |
|---|---|---|
| cavrix_header | Awake, the bias leg is on and the starved pull-down holds HG at VSS. In the skew bleed HG sits at VDD and the bias leg stays on, so NBIAS feeds the skew sink. In power-down the bias leg is open and NBIAS is at VSS, so IBIAS carries no current. From power-down NBIAS rises first (about 15 ns), so HG starts to fall only after the bleed has released VVDD. The dead time to VVDD at 10% is 80 to 130 ns, and the 10 to 90% ramp takes about 120 ns at 1 uA and 76 ns at 2 uA. | wake_ns, ramp_ns, i_pd_hdr_na: off current at most 20 nA at ff_hot with VVDD at 0 (power_tb) |
| cavrix_psw | When SLEEP falls, VDDP rises in 21 to 28 ns (90%). PRST is held high until VDDP is sensed above 90.0 to 92.9% of VDD (five corners, 12 mismatch draws), then for about 2 ns more; the comparator is then switched off and a latch holds PRST low. When SLEEP rises, PRST goes high within two gate delays, and the flash clear of section 4 runs before the switch opens. While SLEEP is high VDDP and the bitlines sit at VSS. | vddp_rise_ns (within 100 ns at ss_cold), prst_release_ns, vddp_droop_mv (under 60 mV with 150 uA for 2 ns every 20 ns), i_pd_psw_na (at most 40 nA at ff_hot), the clear's figures of section 4 (power_tb) |
| cavrix_sa | Q = 1 when BL stayed high, that is when the cell's node Q holds 1. Q is held until the next read evaluates, and is 0 while PRST is high. SAE rises 0.3 to 0.5 ns after the rise, with the wordline already low. The isolation gate on VDD leaks 0.48 nA at ff_hot (16 in the macro). | tq_max_ns (Q within 10% of its final level at most 3 ns after the rise at ss_cold), read_errors, kick_mv (column_tb) |
| cavrix_decoder | AQ changes only just after a capturing fall, while WLEN is low. WLEN rises once the predecode has settled, and WLEN and the wordline fall at the next rise. In sleep and reset the clamps (WLCL: PRST high, no clear) hold every wordline at VSS. CLRB low raises every wordline through its nand2_2 driver for the flash clear. Each wordline drives 32 pass gates of 0.15/0.13 um and about 6 fF of wire. | wl_rise_ns (within 2 ns of the fall at ss_cold), wl_fall_ns (about 0.3 ns), glitch_max_mv (under 10% of VDD on an unaddressed wordline) (timing_tb) |
| cavrix_column | Precharge and equaliser from VDDP; the write driver pulls one bitline to VSS while cross-coupled keepers hold the other at VDDP. BLCL (from VDD) opens the precharge and keepers' supply (XMCUT, 8 um) and holds both bitlines at VSS through the flash clear and the power-down. | bl_def_mv (within 50 mV of VDDP before the next fall), driven line under 130 mV (the cell's 3-sigma trip at sf_cold), held dip under 65 mV (column_tb) |
| cavrix_timing | Fall-capture flip-flops for RE, WE and A, latches for D, clock gates, PRE, WEN, SAE and WLEN. | error counts 0, idle_clock_edges 0, hold_margin_ns (timing_tb) |
| cavrix_bleed | Strong NMOS for power-down, after HG is within 0.1 V of VDD; a long-L sink mirrored from IBIAS with a VVDD decap for the skew bleed. | VVDD below 20 mV within 200 ns of power-down (power_tb); node lag and descent rate (power_skew_tb) |
| cavrix_tilt | TILT and TPOL are latched while SLEEP is high and held through the wake. In a tilted wake a binary current DAC (2 uA a step, from NBIAS through a local mirror) drives a current through a 146 ohm poly resistor between VVDD and VVDDR, with an equal sink on the other rail, so VVDDR = VVDD + sign x code x step. The DAC waits until VVDD has passed about 0.1 V and stops about 0.1 V below VDD. A comparator ties VVDDR to VVDD once VVDD is within about 3% of VDD, and a latch keeps the tie closed until SLEEP rises. With TILT = 0 and in power-down the rails are tied. | split at VVDD = 0.2 to 0.8 V, step, range, code-0 and post-tie split, i_pd_tilt_na (tilt_tb) |

## 2. Block benches

Each block bench is a plain deck without models; `benches/design_run.py` adds the kit's models at the corner
and the project's cells. A deck that fails, or that prints a non-zero `*_fails` figure, makes `run.py` exit
non-zero. `power_skew_tb` runs on the mismatch draw of seed 1, because its cells need their own offsets.

**column_tb.** VVDD, VDDP and VDD are ideal and there is no CLK. Edges follow the rises at n x 20 ns and the
falls at n x 20 + 10 ns, with 100 ps edges, and PRST is high from 0 to 3 ns. For each access captured at the
fall of cycle c, PREB rises at the fall, WEN and D follow at the fall + 0.3 ns, and WL is high from the fall +
2 ns to the next rise + 0.05 ns. After a read SAE is high from the next rise + 0.4 ns to the next fall, and PREB
falls at the next rise + 2 ns. The cycles are: 1 read row 0 (holding 1), 3 read row 1 (0), 5 write 0 into row 2,
7 read row 2, 9 write 1 into row 3, 11 read row 3. PRST rises at 252 ns and VDDP is off at 256 ns; the isolation
current is averaged over 390 to 400 ns. Each bitline carries 10 fF and Q 10 fF. The cells of rows 0 to 15 start
by `.ic` at 1 0 1 0 1 0 1 0 0 1 0 1 1 1 0 0.

**power_tb.** The bench starts in power-down (`.ic`, no `uic`). SLEEP falls at 200 ns with BLEED held at 1.
From 700 ns, precharge pulses of 150 uA for 2 ns every 20 ns load VDDP. SLEEP rises at 1400 ns, and the
currents are averaged over 3700 to 3900 ns of power-down. VDD comes through 1 ohm and 1 nH with one 0 V branch
per block, and IBIAS 1 uA from a PMOS mirror (L = 1 um). VVDD carries 16 cells and 420 fF (1.75 fF a cell for
the other 240), VDDP 0.4 pF and 250 kohm for the periphery's leakage, and PRST and PRSTB 50 fF each.

**timing_tb.** VDDP is off from 0 to 30 ns and ramps from 30 to 60 ns inside reset. CLK is 50 MHz from an
sg13g2_buf_4 on the bench's supply, PRST is high from 0 to 100 ns, and inputs change 1 ns after the rise unless
noted. Each wordline carries 10 fF, WL0 and WL15 also 32 pass gates; SAE 40 fF, PREB 60 fF, WEN 30 fF and each DQ
3 fF. The cycles are given below.

| cycles | access |
|---|---|
| 0 to 4 | reset; RE with row 9 in cycle 3 must do nothing |
| 5, 6 | idle while A and D change |
| 7, 8, 9 | read rows 0, 5 and 15 |
| 10, 11 | idle after a read (R5), idle |
| 12, 13 | write row 3 with A5C3, write row 12 with 5A3C (inputs 2 ns before the fall) |
| 14 | idle after a write |
| 15, 16 | read row 3 (inputs 2 ns before the fall: setup), read row 12 (every address bit changes) |
| 17, 18 | read row 6, with the inputs of cycle 18 at the fall + 1 ns (hold); write row 9 with FFFF |
| 19, 20 | read row 10, idle after a read |
| 21 to 23 | idle, quiet |
| 24, 25 | write row 5 with 3C96 and row 10 with C369, each with a hold edge to the next cycle |
| 26, 27 | read row 10 with D changing at the rise + 1 ns and the fall - 2 ns, idle after a read |
| 28 to 30 | idle, quiet |

Its figures are defined as follows. wl_rise_ns and wl_rise50_ns are the wordline at 90% and 50% after the
fall, and wl_fall_ns and wl_fall10_ns at 50% and 10% after the rise. sae_after_wl_ns is SAE through 10% less
the wordline through 10%, which must be positive. preb_after_sae_ns must be at least 1 ns. decode_margin_ns is
WLEN at 10% after the last falling predecode line at 50%. hold_margin_ns is 1 ns less clk_to_gck_ns.
glitch_max_mv must stay under 10% of VDD. The clock-edge counts must be 0 (idle_clock_edges,
after_clock_edges_ad, read_clock_edges_d), except after_clock_edges_rw, which is 2. The e_* energies are from
VDDP per cycle, from 1 ns before a fall to 1 ns before the next.

**tilt_tb.** The bench runs the header, the bleed and the tilt block on VDD through 1 ohm and 1 nH, with one
0 V branch per block, and IBIAS 1 uA from a PMOS mirror (L = 1 um). The array is lumped as 0.7 pF on VVDD
besides the bleed's 2 pF, and 0.32 pF on VVDDR, which draws the 2.1 to 2.5 uA that the whole array's right
pull-ups and wire drew while VVDD passed 0.2 to 0.8 V (array with its wire loads, header and bleed, VVDDR tied
through a 0 V branch, tt and ff_hot, seed 3). SLEEP, TILT[5:0] and TPOL reach their pins through 2 kohm and
10 fF. Ten wakes of 1.2 us follow each other, each with 300 ns of power-down first: code 0, then codes 1, 8, 24
and 63 toward 0 (TPOL = 1) and toward 1, then code 24 toward 0 with the inputs changed to 63 toward 1 at 150 ns
and to 8 toward 1 at 550 ns after the SLEEP fall. The run ends with 2.6 us of power-down, and the block's VDD
current is averaged over its last 200 ns. step_mv is the code-63 split at VVDD = 0.4 V, from toward 0 to toward
1, over 126, and each split error is taken against sign x code x step_mv. The split after the tie is averaged
over the last 100 ns of each wake, and dead_vvdd_mv is VVDD 60 ns after the SLEEP fall. tilt_fails counts the
split errors over 10%, a code-0 split over 0.5 mV anywhere in its wake, a split after the tie over 0.5 mV, a tie
below 95% of VDD, a step over 0.5 mV, a range under 20 mV and a power-down current over 10 nA.

## 3. Measurement scripts

The idle bench's shares (`benches/post/idle.py`) sum to i_pd_na. i_header_na is the header with the array
behind it, i_bleed_na the bleed, i_psw_logic_na the always-on part of cavrix_psw, i_periphery_na the leakage
through the switch into the gated blocks, i_sa_iso_na the Q isolation gates and i_ibias_na the IBIAS pin. The
startup bench's glitch window (`benches/post/startup.py`) runs from 2 ns after each rise to 2 ns after the next,
in every cycle from the snapshot to the end of the checkerboard reads.

## 4. Tilt rail figures

The split is held to the budgets of the architecture, section 5. The figures below come from the schematic in
`benches/blocks/tilt_tb.sp` (section 2), run on 2026-12-25 by `python3 benches/blocks/run.py tilt_tb --corner C
--rundir /work/runs/tilt/final` at each corner, without mismatch, in about 300 s of analysis time each. Every
run printed tilt_fails = 15. The split error is the largest over VVDD = 0.2, 0.4, 0.6 and 0.8 V.

| figure | budget | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| step_mv | <= 0.5 | 0.381 | 0.334 | 0.395 | yes |
| range_p_mv, range_n_mv | >= 20 | 24.9, 23.1 | 21.2, 20.9 | 26.2, 23.6 | yes |
| split error, code 63 toward 0, toward 1 (%) | <= 10 | 5.8, 18.8 | 5.1, 8.0 | 6.0, 30.2 | no |
| split error, code 24 toward 0, toward 1 (%) | <= 10 | 3.2, 12.6 | 7.0, 14.3 | 3.4, 13.3 | no |
| split error, code 8 toward 0, toward 1 (%) | <= 10 | 16.3, 27.4 | 21.0, 30.5 | 12.9, 28.0 | no |
| split error, code 1 toward 0, toward 1 (%) | <= 10 | 159, 159 | 175, 167 | 148, 162 | no |
| split_c0_max_mv, whole code-0 wake | < 0.5 | 0.362 | 0.340 | 0.362 | yes |
| largest split after the tie (mV) | < 0.5 | 0.00004 | 0.000003 | 0.001 | yes |
| tie, VVDD in % of VDD | >= 95 | 97.2 to 98.1 | 97.7 to 98.7 | 96.9 to 97.6 | yes |
| i_pd_tilt_na | <= 10 at ff_hot | 2.1 | 0.45 | 59.3 | no |
| VVDD 60 ns after the SLEEP fall, code 0 and tilted (mV) | no net current | 30; 46 to 89 | 18; 52 to 76 | 59; 87 to 94 | no |
| wake_ns, code 0, 24 and 63 toward 0 | (macro: <= 600 at ss_cold) | 240, 252, 339 | 274, 294, 418 | 215, 224, 277 | |

The split errors that miss come from two causes. The right pull-ups' charging current, about 3 uA while VVDD
rises, flows through the 146 ohm resistor and lowers VVDDR by 0.15 to 0.6 mV, growing with VVDD, whatever the
code. This is most of a step, so codes 1 and 8 miss by far, while at code 24 toward 0 it is inside 10%. Toward
1 the same drop adds to the split, and the sink's current grows with its drain voltage, so the split toward 1
runs 10 to 14% large at 0.8 V at code 24. At code 63 toward 1 the sink is short of headroom at VVDD = 0.2 V.
The load is the lumped estimate above, so the skew bench must confirm the split at the decision on the array,
where the cells' regeneration drew up to 8.8 uA (tt, seed 3).

In the bad-input wake the block keeps the code and sign latched at the SLEEP fall: the split follows code 24
toward 0 (9.18, 9.32, 9.14 and 8.85 mV at tt) while the pins change to 63 toward 1 and to 8 toward 1, and the
tie closes at 97.3% of VDD as in the plain code-24 wake. After the tie the split is under 0.001 mV at every
corner, because the tie latch holds the DAC off until SLEEP rises.

VVDDR is one node in the schematic. The drawn rail must keep it common to the cells within 0.3 mV. The DAC's
current enters and leaves VVDDR at the resistor's tap, so none of it runs along the rail, and only the right
pull-ups' charging current does (2.5 uA on average, 8.8 uA at the peak). With the tap at the centre of the
array and at most 30 ohm from it to the farthest cell, the drop is under 0.13 mV for a current spread along
the rail.

## 5. Flash clear

The clear sequencer is part of `cavrix_psw`, on VDD. When SLEEP rises the header turns off, the strong bleed
pulls VVDD down, and BLCL holds both bitlines of every column at VSS with the precharge and keepers cut off.
Once VVDD is below about half VDD (GO), a first delay lets VVDD fall below 50 mV. CLRB then falls and every
wordline rises through its own driver from VDDP, so that every storage node is pulled to its bitline at VSS. A
second delay ends the pulse. CLRB rises through a long PMOS, so that the wordlines fall over about 20 ns, and a
third delay opens the periphery switch (PSLP) once CLRB is near VDDP and every wordline at VSS. The three delays
are long PMOS charging PMOS capacitors, so they track one another over the corners, and each falls within 1 ns
when SLEEP falls. In power-down CLRB sits at VSS with VDDP, so that no driver's gate is biased, and the
wordline clamps (WLCL) and BLCL are on.

The figures of `benches/blocks/power_tb.sp` (ideal loads of 0.2 pF on CLRB and 0.4 pF on BLCL) are given below,
in ns after SLEEP rises. The tt and ff_hot columns come from the runs of 2026-12-25 on the committed netlist
(`/work/runs/clear/blk7`, `blk8`), the ss_cold column from the run before CLRB's wake pull-up and the bitline
release on CLRB were added, which do not act at the entry (`blk3`).

| figure | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| GO (VVDD below the NOR's trip) | 12.7 | 18.6 | 10.2 |
| VVDD when the wordlines rise (mV) | 0.018 | 0.013 | 0.028 |
| wordlines up (CLRB at half VDD) | 33.8 | 46.8 | 27.2 |
| CLRB back at half VDD | 74.9 | 98.9 | 62.3 |
| periphery switch opens, after CLRB at 90% | 25.4 | 44.9 | 12.3 |
| VDDP at 90% after the SLEEP fall | 23.4 | 27.8 | 21.4 |

A SLEEP pulse shorter than the clear aborts it (power_tb, SLEEP high for 50 ns, falling while the wordlines are
high; tt and ff_hot, the same runs). CLRB is back at half VDDP 2.8 and 0.5 ns after the SLEEP fall, so the
wordlines fall at once. The bitlines are released 7.4 and 3.9 ns after the fall, once CLRB is near VDDP. VDDP
stays up (it dips to 1.18 and 1.30 V), PRST is released after 8.7 and 7.2 ns, and VVDD is within 5% of VDD
222 and 199 ns after the fall, as in a plain wake. The array is not cleared then: the wake that follows is a
normal wake from whatever the cells hold.

The clear's power-down current at ff_hot, in the share of `cavrix_psw` (i_psw_logic_na), is given in
`doc/failures.md` (flash clear) with the idle runs that measured it. The storage nodes do not end at VSS: the
wordlines' fall leaves a residue of some mV that the cells amplify (`doc/failures.md`, flash clear), so the
clear alone does not yet shorten the minimum power-down time (`doc/pd_sweep.md`).

