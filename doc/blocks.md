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

## 3. Measurement scripts

The idle bench's shares (`benches/post/idle.py`) sum to i_pd_na. i_header_na is the header with the array
behind it, i_bleed_na the bleed, i_psw_logic_na the always-on part of cavrix_psw, i_periphery_na the leakage
through the switch into the gated blocks, i_sa_iso_na the Q isolation gates and i_ibias_na the IBIAS pin. The
startup bench's glitch window (`benches/post/startup.py`) runs from 2 ns after each rise to 2 ns after the next,
in every cycle from the snapshot to the end of the checkerboard reads.

## 4. Flash clear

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

