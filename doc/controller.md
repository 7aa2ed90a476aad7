# Cavrix enrollment controller

## 1. Design

`rtl/cavrix_enroll.sv` sequences the macro through an enrollment and builds the 256-bit mask. Every enrollment
starts with a power-down of PD_TICKS ticks (SLEEP = BLEED = 1), wakes, waits 50 cycles and reads the fingerprint,
one row a cycle. It then searches the skew bleed time T_B upward from TB_FIRST in steps of TB_STEP ticks. At each
step, pass 1 writes ones to the 16 rows, sleeps with SLEEP = 1 and BLEED = 0 for T_B, wakes, waits 50 cycles
and reads the 16 rows, and pass 2 does the same with zeros. A cell is kept (mask bit 1) when both reads agree,
whichever pass turned it. The search stops at the first step whose kept count reaches KEEP_TARGET, which is the
shortest T_B on the grid, and delivers the mask, the fingerprint, the chosen T_B and the kept count. When no
step up to the last reaches the target, it stops with `fail` set. Every run ends with the macro powered down.

This is the earlier bleed-timed test, and the controller gives no valid mask with the present macro. The macro
has no BLEED input and the controller drives no TILT or TPOL, so each of its passes is a plain wake after a
power-down with its flash clear. Once that power-down outlasts the residue's decay (datasheet, section 3.1),
both passes return the cells' power-up values, nearly every cell is kept and `fail` stays low: the mask masks
almost nothing, and nothing flags it. The tilted wake's search over codes (datasheet, section 3.4) is not built
here yet.

The one-step entry (`step_start`) runs both passes at the T_B given on `step_tb`, with no power-down,
fingerprint or search. It wakes the macro from its idle power-down, and delivers the mask and the kept count of
that T_B. The fingerprint output keeps its last value. A `step_tb` of 0 stops at once with `fail` set.

The macro's CLK is the system clock through the kit's integrated clock gate (`rtl/cavrix_clock_gate.sv`,
sg13g2_lgcp_1 in synthesis), which passes whole cycles only. The clock runs in the access bursts and in the
last 3 cycles of each wake wait. It is held low in every cycle in which SLEEP is high or changes, through the
first 47 cycles of each wake wait, and in the IDLE, ALIGN and EVAL states. Each burst of 16 accesses is followed by
one clocked idle cycle, whose rise ends the last access.

The sleep times are counted on `tick`, a slow input such as a 1 MHz square wave. A sleep starts on a synchronised tick
edge. A counter clocked by the tick itself then counts the T_B or PD_TICKS edges that follow, so the bleed lasts
T_B ticks plus about one clock cycle, whatever the tick's phase. This counter runs with the system clock stopped,
so a co-simulation can stop the clock through the bleed and restart it before T_B ends. The clock domain sees
the count's end through a two-flop synchroniser. While the controller waits on the tick, a watchdog counts clock
cycles between tick edges, and after TICK_TIMEOUT cycles with no edge it stops with `fail` set and the macro
powered down. The tick must stay high and low for at least two clock cycles each.

## 2. Ports

The ports are listed below. All outputs are registered or come from the clock gate, and every register is
reset by `rst_n`.

| port | dir | meaning |
|---|---|---|
| clk | in | 50 MHz system clock |
| rst_n | in | asynchronous reset, released after a clk rise, with the macro powered down in reset |
| tick | in | slow tick that counts the sleep times, high and low for at least two clock cycles each |
| start | in | a rising edge starts a whole enrollment from idle |
| step_start, step_tb[11:0] | in | a rising edge starts the one-step entry at step_tb ticks |
| m_clk | out | CLK of the macro, the gated clk |
| m_sleep, m_re, m_we, m_a[3:0], m_d[15:0] | out | SLEEP, RE, WE, A and D of the macro, changed just after a clk rise |
| m_bleed | out | BLEED of the earlier macro, changed just after a clk rise; the present macro has no such input |
| m_q[15:0] | in | Q of the macro, sampled two clk rises after the rise that starts the read |
| busy | out | a run is under way |
| done | out | the last run has ended, and its results are held |
| fail | out | the last run ended without a result |
| tb_chosen[11:0] | out | the chosen T_B in ticks (0 after a failure) |
| kept[8:0] | out | kept cells at the chosen T_B |
| fingerprint[255:0], mask[255:0] | out | bit 16r + c is row r, column c |

## 3. Parameters

The parameters and their defaults are listed below. PD_TICKS is a placeholder: the sweep of the minimum
power-down time (design review 2, case 5) is not built.

| parameter | default | meaning |
|---|---|---|
| PD_TICKS | 10 | power-down before the fingerprint, in ticks |
| TB_FIRST, TB_STEP, TB_STEPS | 100, 2, 48 | the T_B grid, in ticks: 100 to 194 us at a 1 us tick (the recorded sweep at tt chose 158 us) |
| KEEP_TARGET | 154 | kept cells that end the search (60.2% of 256) |
| WAKE_CYCLES, WAKE_QUIET | 50, 47 | the wake wait before the first access, and its cycles with CLK held low |
| TICK_TIMEOUT | 1024 | clock cycles with no tick edge before the run fails |
| TB_BITS | 12 | width of the tick counts |

## 4. States

The states are listed below with the macro's state in each.

| state | macro | CLK | leaves on |
|---|---|---|---|
| IDLE | power-down | low | `start` or `step_start` |
| PD_ALIGN | power-down | low | a tick edge |
| PD_WAIT | power-down | low | PD_TICKS tick edges |
| WAKE | awake | low for 47 cycles, then 3 clocked | 50 cycles |
| READ | awake | clocked | 16 reads and an idle cycle |
| WRITE | awake | clocked | 16 writes and an idle cycle |
| ALIGN | awake | low | a tick edge |
| BLEED | skew bleed | low | T_B tick edges |
| EVAL | awake | low | one cycle: the next step, or the end |

A lost tick in PD_ALIGN, PD_WAIT, ALIGN or BLEED ends the run in IDLE with `fail` set.

## 5. Verification

`make ctrl` runs `tb/cavrix_enroll_tb.sv` in Icarus around a behavioural macro (`tb/cavrix_macro_model.sv`).
It models the earlier macro, with a BLEED input and no tilt, so the bench does not show the controller working
with the present macro (section 1).
Each model cell has a start-up value and a flip floor for each written value. After a skew bleed longer than
its floor for the value it holds, a cell reads its start-up value. After a power-down of at least 5 us, every
cell reads its start-up value, and after a shorter one it keeps its data. The model counts as a violation a CLK
edge while SLEEP is high, a CLK rise in the first 47 cycles of a wake wait, an input change within 2 ns before or
1 ns after a CLK fall, an access less than 1 us after the wake, a sleep before a rise ends the last access, and
BLEED falling in sleep. Q goes unknown 0.3 ns after the rise that ends a read and is valid at 3 ns. The
controller's outputs reach the model 1 ns after the clk rise. The floors are whole ticks plus half a tick, and
the tick's edges lie off the clock grid, so each expected result is exact. The cases are drawn from a fixed seed,
and the bench prints `failures = N`. Its cases are listed below.

| case | cells | checks |
|---|---|---|
| drawn | floors of 60 to 160 ticks | mask, fingerprint, T_B, kept count, power-down length, each bleed within 100 ns of its T_B, the access counts, the final power-down |
| one step | as drawn, at 131 ticks | mask, kept count, two bleeds alone, no power-down before the wake, the fingerprint unchanged |
| one step at zero | | the failure flag |
| at the target | 153 cells kept up to step 4, 154 at step 5 | the search stops at step 5 (the target is reached, not exceeded) |
| first step | floors of 0 to 130 ticks | the search stops at the first step |
| never | 153 cells at most | the failure flag after all 48 steps, no T_B |
| no tick | | the failure flag within TICK_TIMEOUT + 16 cycles, the macro powered down |
| lost tick | ticks stop 20 us into the first bleed | as no tick, from the last tick edge |

`make ctrl-reset` runs `tb/cavrix_enroll_reset_tb.sv`. It holds every other input unknown through the reset,
releases it, runs an enrollment with a short timer setting, resets again in its midst and runs the one-step
entry. It checks all 561 output bits a quarter period after every clock edge, and prints the count of bits
found unknown at any check as `unknown_outputs = N`.

The planted logic fault `tests/faults/ctrl_mask_compare.patch` inverts the mask compare.

## 6. Flow

`make ctrl-flow` runs `flow/run.py`, which takes the RTL through the kit's stock OpenROAD flow (platform
ihp-sg13g2, sg13g2_stdcell) at 50 MHz on two threads, from a clean work folder `build/flow`, with the settings of
`flow/config.mk` and the constraints of `flow/constraint.sdc`. The flow repairs at the slow and fast corners
(CORNERS = slow fast) with a hold margin of 0.1 ns, and the SDC derates every delay by 5% (late 1.05, early
0.95). The macro's CLK is a generated clock on `m_clk`. Its inputs are held to the CLK fall with a setup of 2 ns
and a hold of 1 ns, and Q arrives 0.3 to 3 ns after the CLK rise. The system's inputs and outputs get 4 ns of the
clock cycle. The tick is a clock of its own, asynchronous to the system clock. After the flow, the routed
design is timed with its extracted parasitics at each corner, with that corner's Liberty alone loaded
(`flow/slack.tcl`). The script prints the detailed router's remaining violations and, at each corner, the worst
of the setup and hold slack.

## 7. Results

The figures below come from the make targets' runs of 2026-12-25 on the RTL of commit d0a92ad, with other
runs sharing the machine. `signoff sim signoff/cavrix.toml ctrl`, `ctrl_reset` and `ctrl_flow` on commit cb8f14a,
which holds the same RTL and flow (2026-12-25, 10:04 to 10:11), gave the same figures and met each row.

| row | limit | figure | run |
|---|---|---|---|
| controller_bench_failures (`ctrl.failures`) | 0 | 0 | `make ctrl`, `build/ctrl`: 8.6 s of wall and CPU time |
| controller_reset_unknowns (`ctrl_reset.unknown_outputs`) | 0 | 0 of 561 output bits at 2,098 checks | `make ctrl-reset`, `build/ctrl`: 1.0 s |
| controller_route_violations (`ctrl_flow.route_violations`) | 0 | 0 | `make ctrl-flow`, `build/flow`: 365 s of wall time, 609 s of CPU time |
| controller_slack_slow (`ctrl_flow.slack_slow_ns`) | >= 0 ns | 0.272 ns, hold (setup 6.925 ns) | as above |
| controller_slack_fast (`ctrl_flow.slack_fast_ns`) | >= 0 ns | 0.117 ns, hold (setup 7.527 ns) | as above |

The bench's cases gave the results below (`make ctrl`, `build/ctrl`).

| case | result |
|---|---|
| drawn | T_B 120 ticks at step 10, 156 cells kept |
| one step at 131 ticks | 182 cells kept |
| one step at zero | failure flag |
| at the target | T_B 110 ticks at step 5, 154 cells kept |
| first step | T_B 100 ticks at step 0, 203 cells kept |
| never | failure flag after 48 steps |
| no tick | failure flag 1,027 cycles after the request |
| lost tick | failure flag 20.56 us (1,028 cycles) after the last tick edge |

With the planted fault applied to a copy, the bench printed `failures = 36` and `signoff sim` of the copy
missed controller_bench_failures. The whole fault check of `signoff run` was not run, because it first runs
every bench of the configuration.

`make ctrl-gates` runs both benches on the routed netlist of that flow run (`6_final.v`) with the kit's
Verilog cell models, without delays, as a design run that sign-off does not judge. The reset test ran there
with the controller's default timer settings, which the netlist holds. The bench printed the same case
results and `failures = 0`, and the reset test `unknown_outputs = 0` (`build/ctrl_gates`, 74 s of wall and CPU
time).

The routed block is listed below (`build/flow`, the flow's final report).

| figure | value |
|---|---|
| die | 191,196 um^2 (about 437 um square) |
| standard cells | 3,910, 67,692 um^2 with the clock tree, 42% of the core |
| flip-flops | 631 (sg13g2_dfrbpq_1), one sg13g2_lgcp_1 clock gate |
| worst setup path at the slow corner | D to the macro's CLK fall, 6.93 ns |
| the clock gate's enable at the slow corner | setup 12.12 ns, hold 1.17 ns (the gate's Liberty check) |
| worst hold paths | the synchronisers and the read-sample registers, 0.27 ns slow and 0.12 ns fast |

## 8. Open items

- The sweep of the minimum power-down time is not built, so PD_TICKS is a placeholder (design review 2, case 5).
- The skew bench does not yet drive the macro through the one-step entry under `d_cosim` (R23). To add no time
  points during the bleed, that bench can stop the system clock once SLEEP has risen and restart it before T_B
  ends.
- The search's T_B grid and target are the defaults above. The model must use the same rule and grid (design
  review 2, case 2).
- An asynchronous reset while the macro's clock is high ends that clock pulse with SLEEP already high.
