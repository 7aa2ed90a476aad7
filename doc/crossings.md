# Cavrix crossings record

## 1. The crossings

Sign-off pairs each process corner with one end of supply and temperature, and runs only the macro benches.
The crossings run each block's shortest bench once, before the corners count as closed, at two points of
`benches/kit.py`: `ss_cold` (ss, -20 C, 1.08 V) and `ff_hot_low` (ff, 85 C, 1.08 V). The second is a pair that
sign-off leaves out, fast and hot at the low supply. The runs are design runs of the schematic
(`benches/design_run.py`), which sign-off does not judge. They are made by

    make -j2 -k crossings

which runs the block benches (`benches/blocks/run.py --corner CORNER`) and the readpath bench on mismatch draw
1 with its measurement script at both points, two ngspice runs at a time. The record below was made on
2026-12-25 from the netlists and benches of commit a4bdf9b of branch `style`. It took 14.3 min of wall time
and 25.4 CPU-min in all, with other runs sharing the machine.

The bitcell, the sense amplifier and the decoder have no bench of their own, so the readpath bench stands for
them. The column bench also holds one sense amplifier and 16 bitcells, and the timing bench holds the decoder,
so their figures are given beside it at no further cost.

## 2. Passive crossings

The passives against the transistors (ss MOS with the kit's bcs resistors and capacitors, ff MOS with wcs)
reduce to the MOS corners for this netlist, because the design uses no kit resistor or capacitor. The evidence
is listed below.

- The blocks under `ip/` hold 161 hand-written MOS, all `sg13_lv_nmos` or `sg13_lv_pmos`, and 86 instances of
  `sg13g2_stdcell` cells.
- The kit's `sg13g2_stdcell.spice` holds 924 MOS (462 `sg13_lv_nmos`, 462 `sg13_lv_pmos`) and no other element.
- The only other elements under `ip/` are 49 ideal capacitors in `cavrix_array_wires` (the wire estimates of
  6 fF a bitline and wordline and 30 fF on VVDD) and 8 zero-volt current monitors in `cavrix_straps`.
- No file under `ip/` or `benches/` names a kit resistor or capacitor model or loads `cornerRES.lib` or
  `cornerCAP.lib`. The design runs load only `cornerMOSlv.lib`, and the bench's own resistors and capacitors
  are ideal.

The sections `res_bcs`, `res_wcs`, `cap_bcs` and `cap_wcs` therefore bind no device. The `ss_cold` and
`ff_hot_low` runs below stand for those crossings, and nothing was run twice for them.

## 3. Results

Each block's figures are held to its budget in the architecture, section 5 (the power-down shares to section
6). A budget given there at one corner is applied at both crossings. Every figure comes from the schematic.
The block benches run without mismatch, except `power_skew_tb` (draw 1), and the readpath bench runs on draw 1.
All run folders lie under `build/crossings/` of the worktree, and every run is of 2026-12-25. The figures are
listed below.

| block | bench | corner | figure | budget | met | run folder (all 2026-12-25) |
|---|---|---|---|---|---|---|
| cavrix_bitcell | readpath | ss_cold | 0 wrong bits of 64; smallest bitline split at the sense 1059.5 mV | 0 wrong bits | met | readpath_ss_cold_seed1 |
| cavrix_bitcell | readpath | ff_hot_low | 0 wrong bits of 64; smallest split 1054.2 mV | 0 wrong bits | met | readpath_ff_hot_low_seed1 |
| cavrix_bitcell | column_tb | ss_cold | both writes flip the cell; largest dip of an unaccessed cell 0.014 mV; read bump 117.6 mV | writable and read stable (no mismatch in this bench) | met | blocks/column_tb_ss_cold |
| cavrix_bitcell | column_tb | ff_hot_low | both writes flip the cell; dip 0.017 mV; read bump 168.2 mV | as above | met | blocks/column_tb_ff_hot_low |
| cavrix_sa | readpath | ss_cold, ff_hot_low | 0 wrong bits at both | 0 wrong bits | met | readpath_CORNER_seed1 |
| cavrix_sa | column_tb | ss_cold | Q valid 2.02 ns after the rise; 0 read errors | <= 3 ns | met | blocks/column_tb_ss_cold |
| cavrix_sa | column_tb | ff_hot_low | Q valid 1.53 ns after the rise; 0 read errors | <= 3 ns | met | blocks/column_tb_ff_hot_low |
| cavrix_column | column_tb | ss_cold | bitlines 0.05 mV below VDDP at the next fall; driven line 45.4 mV, held line dip 49.1 mV | 50 mV; 130 mV; 65 mV | met | blocks/column_tb_ss_cold |
| cavrix_column | column_tb | ff_hot_low | bitlines 0.07 mV below VDDP; driven line 61.9 mV, held line dip 36.8 mV | 50 mV; 130 mV; 65 mV | met | blocks/column_tb_ff_hot_low |
| cavrix_decoder | readpath | ss_cold, ff_hot_low | 0 wrong bits at both | 0 wrong bits | met | readpath_CORNER_seed1 |
| cavrix_decoder | timing_tb | ss_cold | wordline at 90% 1.64 ns after the fall; largest glitch 1.3 mV | <= 2 ns; < 108 mV (10% of VDD) | met | blocks/timing_tb_ss_cold |
| cavrix_decoder | timing_tb | ff_hot_low | wordline at 90% 1.13 ns after the fall; largest glitch 2.1 mV | <= 2 ns; < 108 mV | met | blocks/timing_tb_ff_hot_low |
| cavrix_timing | timing_tb | ss_cold | 0 capture errors; 0 clock edges in idle cycles; hold margin 0.31 ns; every error count 0 | setup 2 ns, hold 1 ns; clocks only on access cycles | met | blocks/timing_tb_ss_cold |
| cavrix_timing | timing_tb | ff_hot_low | 0 capture errors; 0 idle clock edges; hold margin 0.58 ns; every error count 0 | as above | met | blocks/timing_tb_ff_hot_low |
| cavrix_header | power_tb | ss_cold | wake 260.9 ns; ramp 121.8 ns; off current 0.004 nA | <= 600 ns; >= 50 ns; <= 20 nA | met | blocks/power_tb_ss_cold |
| cavrix_header | power_tb | ff_hot_low | wake 207.8 ns; ramp 116.7 ns; off current 8.2 nA | <= 600 ns; >= 50 ns; <= 20 nA | met | blocks/power_tb_ff_hot_low |
| cavrix_header | readpath | ss_cold, ff_hot_low | VVDD 11.9 and 12.0 mV below its level before the first access, largest over the four writes and four reads (read from the run's saved VVDD) | < 20 mV while accessing | met | readpath_CORNER_seed1 |
| cavrix_bleed | power_tb | ss_cold | VVDD below 20 mV 22.5 ns after power-down; HG 7.7 mV below VDD at strong-bleed turn-on; bleed off 19.7 ns before HG falls | <= 200 ns; < 100 mV; > 0 | met | blocks/power_tb_ss_cold |
| cavrix_bleed | power_tb | ff_hot_low | 18.5 ns; 5.8 mV; 16.4 ns; off current 6.1 nA | <= 200 ns; < 100 mV; > 0; <= 20 nA | met | blocks/power_tb_ff_hot_low |
| cavrix_bleed | power_skew_tb | ss_cold | high nodes above VVDD by 3.4 to 14.5 mV at 0.3 V, 31.2 to 60.8 mV at 0.2 V, 56.4 to 91.2 mV at 0.15 V; descent 8.7 to 14.4 mV/us | within 5 mV of VVDD at V_B | **not met** | blocks/power_skew_tb_ss_cold |
| cavrix_bleed | power_skew_tb | ff_hot_low | high nodes within 2.7 mV of VVDD down to 0.15 V; descent 72 to 85 mV/us below 0.6 V (185 above) | within 5 mV at V_B; about 10 mV/us | lag met; descent **not met** | blocks/power_skew_tb_ff_hot_low |
| cavrix_psw | power_tb | ss_cold | VDDP at 90% 19.0 ns after the SLEEP fall; droop 28.3 mV under precharge; off current 0.02 nA | <= 100 ns; < 60 mV; <= 40 nA | met | blocks/power_tb_ss_cold |
| cavrix_psw | power_tb | ff_hot_low | 18.2 ns; droop 27.5 mV; off current 18.0 nA | <= 100 ns; < 60 mV; <= 40 nA | met | blocks/power_tb_ff_hot_low |

The readpath runs also printed their guard figures, all far below 1 mV: VVDD 0.000002 and 0.0044 mV, the
largest |q - qb| 0.00009 and 0.049 mV (ss_cold, ff_hot_low). The three power blocks drew 0.03 nA at ss_cold
and 32.7 nA at ff_hot_low in power-down (power_tb).

## 4. What is not met

Every block works at both crossings, and every budget that its bench measures is met, except the skew bleed.
The skew bleed misses at both points. At ss_cold the high nodes stop following VVDD below about 0.3 V, and
these runs do not show why. At ff_hot_low VVDD descends about seven times faster than the 10 mV/us of the slow
sink, as design review R18 found at ff_hot and fs_hot, where the array's leakage outweighs the sink.
Enrollment, and with it the skew test, runs at 27 C and 1.2 V only (architecture, section 4), so neither point
is one where the skew test must work. The cases stay as rows above and belong to the corner study of the skew
test, with r2-skew-corners in `signoff/pending`. No block was mended, and no bench was rerun at the sign-off
corners.

No block bench measures the header's VVDD drop while accessing. The figure above was read from the VVDD
that the readpath runs save, and no measurement script prints it yet.
