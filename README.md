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

RESULTS_TABLE

## How to run it

    make sim     # the startup bench at tt (both mismatch samples): the 256-bit fingerprint in hex and the figures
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
  and the sense amplifiers, fired by the held RE, then show the written data on Q.
- **No feedback amplifier, nothing self-biased.** The bias current IBIAS comes from the system through a
  bench-side mirror, so no block needs a start-up circuit; the StrongARM is a clocked latch, reset every cycle,
  not a linear feedback amplifier, so there is no loop whose stability could be shown.
- **Simulator settings.** The benches use gear integration and, while the cells resolve (each wake, each skew
  bleed), tight tolerances (reltol 1e-4, chgtol 1e-16): with looser ones ngspice stops with "timestep too
  small" as many cells resolve together on VVDD (`docs/failures.md`). During the first 25 cycles of the
  50-cycle wake wait the system holds CLK low, so that this costly phase has no clock edges.

More: `docs/review.md` (the review findings and what closes each), `docs/failures.md` (design failures, cause
and fix), `docs/skew_sweep.md` (the T_B sweep).
