#!/usr/bin/env python3
#==========================================================================
# stimulus.py   digital stimulus of the macro benches
#==========================================================================
"""python3 benches/stimulus.py            writes benches/stim/*
python3 benches/stimulus.py --check    fails if a committed file differs from what this script writes

The clock is a PWL source, not a column of the .vec: ngspice stopped ("timestep too small") at clock edges
that came through the dac_bridge (doc/failures.md, simulator notes).
"""
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STIM = HERE / "stim"

PERIOD_NS = 20.0          # 50 MHz
INPUT_DELAY_NS = 1.0      # a controller changes its outputs this long after a CLK rise
SAMPLE_Q_NS = 3.0         # Q is valid 3 ns after the rise that ends a read (architecture, Operation)
WAKE_WAIT_CYCLES = 50     # the system waits 50 cycles (1 us) after SLEEP falls before the first access
WAKE_QUIET_CYCLES = 47    # of which the first 47 with CLK held low by the system (the cells resolve then)
POWERDOWN_NS = 200.0      # defined power-down at the start of every deck, before the first wake
# The skew test (architecture, section 4), which the model reads too: the nominal split a code step, the codes
# of the search, the reads a pass and its kept target, and the design code of the skew bench and of the model's
# tilted wakes. Chosen on mismatch draws 3 to 6 from the model's weighted error curve (doc/model.md, section 5):
# with 8 reads a pass and a 52% target the search ends at codes 20 to 27 there at 18 to 82 ppm, and the design
# code is the largest of them, where the skew bench keeps the fewest cells.
TILT_STEP_MV = 0.4
TILT_CODES = range(1, 64)
TILT_CODE = 27
READS_PER_PASS = 8
KEPT_TARGET_PCT = 52.0
# The controller's power-down count: the flash-cleared minimum power-down time of make pd-sweep with its margin
# of 2, at tt on draws 3 and 4 (doc/pd_sweep.md: 78.2 us); the other corners are not swept yet. The clear bench
# powers down for it, and so does the skew bench between its passes.
POWERDOWN_MIN_NS = 157000.0
SKEW_POWERDOWN_NS = POWERDOWN_MIN_NS
CLEAR_SNAPSHOT_NS = 1000.0     # the clear bench takes the cells this long after the SLEEP fall

EDGE_NS = 0.1             # 100 ps edges, as the dac_bridge gives the other inputs
COLUMNS = ["SLEEP"] + [f"TILT{i}" for i in range(6)] + ["TPOL", "RE", "WE", "A0", "A1", "A2", "A3"] + \
    [f"D{i}" for i in range(16)]


def checkerboard(row):
    """Write data of a checkerboard row: alternating bits, the phase alternating per row."""
    return 0xAAAA if row % 2 == 0 else 0x5555


class Sequence:
    """A list of clock cycles and states, turned into d_source events."""

    def __init__(self):
        self.t = 0.0                 # ns, current time
        self.changes = []            # (time_ns, order, column, bit), merged in time order when written
        self.clock = [(0.0, 0)]      # (time_ns, level) of each clock edge
        self.accesses = []           # [rise_ns, row] of every read or write cycle
        self.set(0.0, {c: 0 for c in COLUMNS})
        self.set(0.0, {"SLEEP": 1})

    def set(self, t, changes):
        for col, bit in changes.items():
            self.changes.append((t, len(self.changes), col, bit))

    def tilt(self, t, code, toward):
        """TILT and TPOL for the next wake: toward 1 is a negative split (TPOL = 0), toward 0 a positive one."""
        changes = {f"TILT{i}": (code >> i) & 1 for i in range(6)}
        changes["TPOL"] = 0 if toward else 1
        self.set(t, changes)

    def sleep(self, duration_ns, code=0, toward=0):
        """SLEEP = 1 (after a CLK rise, CLK stopped low) for duration_ns, with the next wake's tilt set at once."""
        self.set(self.t + INPUT_DELAY_NS, {"SLEEP": 1, "RE": 0, "WE": 0})
        self.tilt(self.t + INPUT_DELAY_NS, code, toward)
        self.t += duration_ns

    def cycle(self, re=0, we=0, addr=0, data=0):
        """One CLK cycle starting at a rise at self.t; inputs change INPUT_DELAY_NS after the rise."""
        rise = self.t
        if re or we:
            self.accesses.append([rise, addr, "write" if we else "read"])
        self.clock.append((rise, 1))
        ch = {"RE": re, "WE": we}
        ch.update({f"A{i}": (addr >> i) & 1 for i in range(4)})
        ch.update({f"D{i}": (data >> i) & 1 for i in range(16)})
        self.set(rise + INPUT_DELAY_NS, ch)
        self.clock.append((rise + PERIOD_NS / 2, 0))
        self.t = rise + PERIOD_NS
        return rise

    def wake(self):
        """A CLK rise, SLEEP falls 1 ns after it; CLK then stays low for the rest of WAKE_QUIET_CYCLES (the
        system's clock gate: the array powers up and its cells resolve with no clock edge in the macro), and runs
        for the remaining cycles of the 50-cycle wait. Returns the time of the SLEEP fall."""
        fall = self.t + INPUT_DELAY_NS
        first = self.cycle()
        self.set(fall, {"SLEEP": 0})
        self.t = first + WAKE_QUIET_CYCLES * PERIOD_NS
        for _ in range(WAKE_WAIT_CYCLES - WAKE_QUIET_CYCLES):
            self.cycle()
        return fall

    def read_rows(self):
        """Reads rows 0..15 on consecutive cycles; returns the sample time of each row's Q."""
        samples = []
        for row in range(16):
            rise = self.cycle(re=1, addr=row)
            samples.append(rise + PERIOD_NS + SAMPLE_Q_NS)
        return samples

    def write_rows(self, data_of_row):
        for row in range(16):
            self.cycle(we=1, addr=row, data=data_of_row(row))

    def write_clock(self, title, stop_ns):
        """The PWL source of the clock input CLKI: 100 ps edges, held between them."""
        points = [(0.0, 0)]
        for t, level in self.clock[1:]:
            points.append((t, 1 - level))
            points.append((t + EDGE_NS, level))
        points.append((max(stop_ns, points[-1][0]) + 1.0, points[-1][1]))
        body = " ".join(f"{t:.3f}n {'{vdd}' if level else '0'}" for t, level in points)
        lines = [f"* {title}", "* Generated by benches/stimulus.py; do not edit by hand.",
                 "VCLKI clki 0 PWL(" + body + ")"]
        import textwrap
        wrapped = textwrap.wrap(lines[2], 110, break_on_hyphens=False)
        return "\n".join(lines[:2] + [wrapped[0]] + ["+ " + w for w in wrapped[1:]]) + "\n"

    def write_vec(self, title):
        lines = [f"* {title}", "* Generated by benches/stimulus.py; do not edit by hand.",
                 "* time " + " ".join(COLUMNS)]
        state = {}
        rows = {}
        for t, _, col, bit in sorted(self.changes):
            state[col] = bit
            rows[t] = " ".join(f"{state.get(c, 0)}s" for c in COLUMNS)
        last = None
        for t in sorted(rows):
            if rows[t] != last:
                lines.append(f"{t:.3f}n {rows[t]}")
                last = rows[t]
        return "\n".join(lines) + "\n"


def startup():
    """Power-down, wake, 50 cycles, 16 fingerprint reads (row 15 then an idle cycle, R5), a checkerboard
    written to 16 rows and read back, then power-down from the awake state."""
    s = Sequence()
    s.t = POWERDOWN_NS
    m = {"powerdown_ns": [0.0, POWERDOWN_NS]}
    m["sleep_fall_ns"] = s.wake()
    m["snapshot_ns"] = s.t                      # end of the wake wait, before the first access
    m["fingerprint_q_ns"] = s.read_rows()
    s.cycle()                                   # idle cycle after the read of row 15 (R5)
    m["fingerprint_end_ns"] = s.t               # the cells are checked again here (R7)
    m["energy_window_ns"] = [m["sleep_fall_ns"], m["fingerprint_q_ns"][-1]]
    s.write_rows(checkerboard)
    m["checker_q_ns"] = s.read_rows()
    s.cycle()
    m["checker_end_ns"] = s.t
    m["checker_data"] = [checkerboard(r) for r in range(16)]
    m["powerdown_entry_ns"] = s.t + INPUT_DELAY_NS
    # The flash clear at the entry, under the clear bench's window: a run without it stopped 32 ns after the
    # entry ("timestep too small" at a cell node: tt, sample 2, sign-off of 2026-12-25)
    m["clear_window_ns"] = [m["powerdown_entry_ns"] + x for x in CLEAR_WINDOW_NS]
    s.sleep(300.0)
    m["stop_ns"] = s.t
    m["accesses"] = s.accesses
    return s, m


def skew():
    """Pass 1 from the defined power-down: a wake tilted toward 1 at the design code, 50 cycles and 16 reads.
    Pass 2: power-down from the awake state for SKEW_POWERDOWN_NS with the tilt toward 0 set, a wake, 50 cycles
    and 16 reads, then an idle cycle."""
    s = Sequence()
    s.tilt(0.0, TILT_CODE, toward=1)
    s.t = POWERDOWN_NS
    m = {"powerdown_ns": [0.0, POWERDOWN_NS], "tilt_code": TILT_CODE}
    m["pass1_wake_ns"] = s.wake()
    m["sleep_fall_ns"] = m["pass1_wake_ns"]
    m["pass1_snapshot_ns"] = s.t
    m["pass1_q_ns"] = s.read_rows()
    s.cycle()                                       # its rise ends the read of row 15 (R5)
    m["powerdown_entry_ns"] = s.t + INPUT_DELAY_NS
    m["clear_window_ns"] = [m["powerdown_entry_ns"] + x for x in CLEAR_WINDOW_NS]
    s.sleep(SKEW_POWERDOWN_NS, TILT_CODE, toward=0)
    m["pass2_wake_ns"] = s.wake()
    m["pass2_snapshot_ns"] = s.t
    m["pass2_q_ns"] = s.read_rows()
    s.cycle()
    m["skew_wakes_ns"] = [m["pass2_wake_ns"]]
    m["stop_ns"] = s.t
    m["accesses"] = s.accesses
    return s, m


# Rows and patterns of the readpath bench: every column reads both values, and the four rows differ in every
# address bit pair.
READPATH_ROWS = {1: 0x0F0F, 6: 0xF0F0, 11: 0x3CA5, 14: 0xC35A}


def readpath():
    """Wake, then four rows written with distinct patterns, one a cycle, and read back in another order,
    followed by an idle cycle."""
    s = Sequence()
    s.t = POWERDOWN_NS
    m = {"powerdown_ns": [0.0, POWERDOWN_NS]}
    m["sleep_fall_ns"] = s.wake()
    for row, data in READPATH_ROWS.items():
        s.cycle(we=1, addr=row, data=data)
    order = [14, 1, 11, 6]
    m["read_rows"] = order
    m["read_data"] = [READPATH_ROWS[r] for r in order]
    m["read_sense_ns"] = []
    m["read_q_ns"] = []
    for row in order:
        rise = s.cycle(re=1, addr=row)
        m["read_sense_ns"].append(rise + PERIOD_NS)
        m["read_q_ns"].append(rise + PERIOD_NS + SAMPLE_Q_NS)
    s.cycle()
    m["stop_ns"] = s.t
    m["accesses"] = s.accesses
    return s, m


def idle():
    """Power-down with CLK low for 2.6 us; the current is averaged over the last 200 ns (architecture,
    Budgets)."""
    s = Sequence()
    s.t = 2600.0
    s.set(s.t, {})
    return s, {"average_ns": [2400.0, 2600.0], "stop_ns": 2600.0}


def pd_sweep(pd_ns, wake=False):
    """Awake at t = 0 with CLK low: SLEEP rises and, with wake, falls pd_ns later 1 ns after a CLK rise; the
    cells are taken CLEAR_SNAPSHOT_NS after the fall (make pd-sweep, the clear bench's sequence)."""
    s = Sequence()
    s.set(0.0, {"SLEEP": 0})
    m = {"powerdown_entry_ns": INPUT_DELAY_NS, "powerdown_ns": pd_ns, "accesses": [],
         "clear_window_ns": [INPUT_DELAY_NS + x for x in CLEAR_WINDOW_NS]}
    s.sleep(pd_ns, 0, toward=1)
    if wake:
        fall = s.t + INPUT_DELAY_NS
        s.cycle()
        s.set(fall, {"SLEEP": 0})
        m["sleep_fall_ns"] = fall
        m["snapshot_ns"] = fall + CLEAR_SNAPSHOT_NS
        m["stop_ns"] = m["snapshot_ns"] + 1.0
    else:
        m["stop_ns"] = s.t
    return s, m


def clear():
    """Awake at t = 0 by .ic with CLK low and a checkerboard stored: SLEEP rises, stays high for
    POWERDOWN_MIN_NS and falls 1 ns after a CLK rise; CLK stays low until the cells are taken
    CLEAR_SNAPSHOT_NS after the SLEEP fall. The reference run of the deck holds SLEEP high from t = 0."""
    s = Sequence()
    s.set(0.0, {"SLEEP": 0})
    m = {"powerdown_entry_ns": INPUT_DELAY_NS, "powerdown_ns": POWERDOWN_MIN_NS,
         "clear_window_ns": [INPUT_DELAY_NS + x for x in CLEAR_WINDOW_NS]}
    s.sleep(POWERDOWN_MIN_NS, 0, toward=1)     # TILT = 0, TPOL = 0: a plain wake
    fall = s.t + INPUT_DELAY_NS
    s.cycle()
    s.set(fall, {"SLEEP": 0})
    m["sleep_fall_ns"] = fall
    m["snapshot_ns"] = fall + CLEAR_SNAPSHOT_NS
    m["stop_ns"] = m["snapshot_ns"] + 1.0
    m["stored"] = [checkerboard(r) for r in range(16)]
    m["accesses"] = s.accesses
    return s, m


BENCHES = {"startup": startup, "skew": skew, "readpath": readpath, "idle": idle, "clear": clear}


# Simulator tolerance levels of the decks' phases (doc/failures.md, simulator notes). Newton diverges when a
# step is long against the regeneration time of the latches or cells resolving in it, and the kit's OSDI models
# then restart every shorter step from the diverged point, so the run stops. The step governor bounds the step
# where many cells or sense amplifiers resolve at once; a tight charge tolerance keeps it short through the
# first wake's periphery power-up. The tolerances only ever loosen during a run: tightening them amid a run
# stopped it (2195 ns, tt and ff_hot).
LEVELS = {
    "latch": "reltol=1e-3 chgtol=1e-14",      # from the first clock edge to the end
    "array": "reltol=1e-3 chgtol=1e-16",      # the defined power-down and the first wake
}


def phases(marks):
    """[(start_ns, end_ns, level)] covering the run: 'array' from the start (the defined power-down) over the
    first wake until 5 ns before the clock restarts, 'latch' from there to the end."""
    first_clock = marks["sleep_fall_ns"] - INPUT_DELAY_NS + WAKE_QUIET_CYCLES * PERIOD_NS
    return [(0.0, first_clock - 5.0, "array"), (first_clock - 5.0, marks["stop_ns"], "latch")]


def control(marks, title):
    """The control commands that run a deck's transient phase by phase (.include'd in its .control block)."""
    lines = [f"* {title}", "* Generated by benches/stimulus.py; do not edit by hand.",
             "* Each phase: its tolerances, then run or resume to its end (the last one to the end of .tran)."]
    ph = phases(marks)
    for k, (a, b, level) in enumerate(ph):
        if k:
            lines.append("delete all")
        lines.append(f"option {LEVELS[level]}")
        if k < len(ph) - 1:
            lines.append(f"stop when time > {b:.3f}n")
        lines.append("run" if k == 0 else "resume")
    return "\n".join(lines) + "\n"


# Step governor (doc/failures.md, simulator notes): a sine on a 1 pF capacitor that touches no node of the
# macro; its truncation error bounds the time step to about 0.087 / frequency while it is switched on.
GOVERNOR_ARRAY_HZ = 1.74e9              # ~50 ps while VVDD passes 15 to 92% of VDD (wakes, power-down)
VVDD_WINDOW = (0.15, 0.92)               # that window, in parts of VDD, for a plain wake
TILTED_VVDD_WINDOW = (0.07, 0.92)        # a tilted wake: from below the DAC's turn-on at about 0.1 V (the skew
#                                          bench's wake toward 0 stopped there, at 0.116 V: tt, seeds 3 and 4,
#                                          99 ns after the SLEEP fall)
GOVERNOR_TIE_HZ = 4.35e8                 # ~200 ps in a tilted wake from VVDD at 92% of VDD while the DAC is on
#                                          (the tilt block's EN), and while its NMOS tie's gate TIEA rises: the
#                                          tie closes at 97 to 99% of VDD (doc/blocks.md); the window ends with
#                                          the DAC, so that it does not run on through the awake time
GOVERNOR_ACCESS_HZ = 3.9e9               # ~22 ps over the windows below
RISE_WINDOW_NS = (0.15, 1.4)             # after the rise that ends an access: the sense amplifiers fire after
#                                          a read, the precharge restores the written bitline after a write
#                                          (a run stopped there: ss_cold, seed 2, 1861.1 ns)
WRITE_WINDOW_NS = (0.8, 3.2)             # after a write's capturing fall: the wordline rises, the cells flip
ENTRY_WINDOW_NS = (-0.5, 25.0)           # SLEEP rising from the awake state, through the strong bleed
GOVERNOR_CLEAR_HZ = 4.35e8              # ~200 ps over the flash clear (clear_window_ns): the wordlines rise,
#                                          fall, and VDDP decays through the periphery's latches (a run stopped
#                                          as the wordlines rose after 4 ns steps: tt, seed 3, 33.5 ns)
CLEAR_WINDOW_NS = (20.0, 450.0)          # after the power-down entry: the clear at every corner, and VDDP's decay
GOVERNOR_AWAKE_HZ = 160e6                # under 1 ns while SLEEP is low, the cap of the startup deck's .tran
WAKE_WINDOW_NS = (0.5, 30.0)             # after a SLEEP fall at clocked tolerances: VDDP rises and the
#                                          periphery's latches power up under reset (a run at clocked tolerances
#                                          stopped there: tt, seed 1, 13 ns after the SLEEP fall)


def vvdd_band(lo, hi, hz):
    """A governor term on while SLEEP is low and VVDD lies between lo and hi parts of VDD. It acts only while
    SLEEP is low, so that the power-down's fall of VVDD does not switch it on."""
    return (f"0.25*(tanh((v(xdut.vvdd)-{lo:g}*{{vdd}})/0.01)-tanh((v(xdut.vvdd)-{hi:g}*{{vdd}})/0.01))"
            "*(1-tanh((v(sleep)-0.5*{vdd})/0.05))"
            f"*sin({6.283185 * hz:.6g}*time)")


def tie_band(hz):
    """A governor term over the tilt block's tie: VVDD above 92% of VDD with the DAC on (EN high), and TIEA
    between 10 and 90% of VDD."""
    return ("(0.125*(1+tanh((v(xdut.xtlt.en)-0.5*{vdd})/0.05))*(1+tanh((v(xdut.vvdd)-0.92*{vdd})/0.01))"
            " + 0.25*(tanh((v(xdut.xtlt.tiea)-0.1*{vdd})/0.02)-tanh((v(xdut.xtlt.tiea)-0.9*{vdd})/0.02)))"
            f"*sin({6.283185 * hz:.6g}*time)")


def governor(marks, title, scale=None, awake_cap=False, tilted=False):
    """The step governor of a deck: on while VVDD crosses between the rails, and over each access window.
    scale, a deck parameter, multiplies the windows (the clear bench's reference run has none). With
    awake_cap, also a cap of about 0.16 / GOVERNOR_AWAKE_HZ whenever SLEEP is low, so that only a long
    power-down takes the long steps that the deck's .tran allows. With tilted, the VVDD window of a tilted
    wake, and a coarser one over the tie."""
    lines = [f"* {title}", "* Generated by benches/stimulus.py; do not edit by hand."]
    expression = vvdd_band(*(TILTED_VVDD_WINDOW if tilted else VVDD_WINDOW), GOVERNOR_ARRAY_HZ)
    if tilted:
        expression += " + " + tie_band(GOVERNOR_TIE_HZ)
    if awake_cap:
        expression += (" + 0.5*(1-tanh((v(sleep)-0.5*{vdd})/0.05))"
                       f"*sin({6.283185 * GOVERNOR_AWAKE_HZ:.6g}*time)")
    windows = []
    for rise, _, kind in marks["accesses"]:
        spans = [tuple(rise + PERIOD_NS + x for x in RISE_WINDOW_NS)]
        if kind == "write":
            spans.insert(0, tuple(rise + PERIOD_NS / 2 + x for x in WRITE_WINDOW_NS))
        for a, b in spans:
            windows.append(f"tanh((time-{a:.3f}n)/0.05n)-tanh((time-{b:.3f}n)/0.05n)")
    if "powerdown_entry_ns" in marks:
        a, b = (marks["powerdown_entry_ns"] + x for x in ENTRY_WINDOW_NS)
        windows.append(f"tanh((time-{a:.3f}n)/0.05n)-tanh((time-{b:.3f}n)/0.05n)")
    for fall in marks.get("skew_wakes_ns", []):
        a, b = (fall + x for x in WAKE_WINDOW_NS)
        windows.append(f"tanh((time-{a:.3f}n)/0.05n)-tanh((time-{b:.3f}n)/0.05n)")
    lines.append(f"BGOV gov 0 V = {expression}")
    if windows:
        lines.append(f"+ + {'{' + scale + '}*' if scale else ''}0.5*(")
        lines += [f"+   {'+ ' if k else ''}{w}" for k, w in enumerate(windows)]
        lines.append(f"+ )*sin({6.283185 * GOVERNOR_ACCESS_HZ:.6g}*time)")
    if "clear_window_ns" in marks:
        a, b = marks["clear_window_ns"]
        lines.append(f"+ + {'{' + scale + '}*' if scale else ''}0.5*(tanh((time-{a:.3f}n)/0.05n)-tanh((time-{b:.3f}n)/0.05n))"
                     f"*sin({6.283185 * GOVERNOR_CLEAR_HZ:.6g}*time)")
    lines.append("CGOV gov 0 1p")
    return "\n".join(lines) + "\n"


def probes():
    """The .save lines of the array's storage nodes and the wordlines (benches/stim/save_array.inc)."""
    lines = ["* Storage nodes of all 256 cells and the 16 wordlines, saved by the startup and skew benches.",
             "* Generated by benches/stimulus.py; do not edit by hand."]
    for r in range(16):
        nodes = " ".join(f"v(xdut.xarr.xr{r}c{c}_q) v(xdut.xarr.xr{r}c{c}_qb)" for c in range(16))
        lines.append(f".save {nodes}")
    lines.append(".save " + " ".join(f"v(xdut.wl{r})" for r in range(16)))
    return "\n".join(lines) + "\n"


# The awake state of the clear bench: always-on nodes, periphery and cells, CLK low, no access pending, the
# bitlines precharged. Every node of the environment's defined power-down (.ic) is listed, so that the
# reference run returns to exactly that state.
AWAKE = {
    "vsup_l": "vdd", "vb": "vdd", "xdut.hg": "0", "xdut.nbias": "0", "xdut.vvdd": "vdd", "xdut.vvddr": "vdd",
    "xdut.vddp": "vdd", "xdut.xhdr.sleepb": "vdd", "xdut.xhdr.nst": "0",
    # cavrix_bleed: comparator off, strong bleed off
    "xdut.xbld.pdb": "vdd", "xdut.xbld.en": "0", "xdut.xbld.en1": "0", "xdut.xbld.sbg": "0", "xdut.xbld.sg1": "0",
    "xdut.xbld.lx": "vdd", "xdut.xbld.lx1": "vdd", "xdut.xbld.hgs": "0", "xdut.xbld.db": "vdd",
    "xdut.xbld.qa": "vdd", "xdut.xbld.qb": "0", "xdut.xbld.rsh": "vdd",
    # cavrix_psw: switch on, reset released and latched, comparator off, clear sequencer idle
    "xdut.xpsw.swb": "vdd", "xdut.xpsw.swg": "0", "xdut.xpsw.db": "vdd", "xdut.xpsw.vus": "0",
    "xdut.xpsw.vd1": "vdd", "xdut.xpsw.vud": "0", "xdut.xpsw.en": "0", "xdut.xpsw.vupl": "vdd",
    "xdut.xpsw.ly": "0", "xdut.xpsw.ly1": "vdd", "xdut.prst": "0", "xdut.prstb": "vdd", "xdut.xpsw.qa": "vdd",
    "xdut.xpsw.qb": "0", "xdut.xpsw.rsv": "vdd", "xdut.xpsw.pdb": "vdd", "xdut.xpsw.go": "0",
    "xdut.xpsw.s1n": "vdd", "xdut.xpsw.s1": "0", "xdut.xpsw.t1b": "vdd", "xdut.xpsw.t1": "0",
    "xdut.xpsw.s2n": "vdd", "xdut.xpsw.s2": "0", "xdut.xpsw.t2b": "vdd", "xdut.xpsw.t2": "0",
    "xdut.xpsw.s3n": "vdd", "xdut.xpsw.s3": "0", "xdut.xpsw.pslpb": "vdd", "xdut.xpsw.pslp": "0",
    "xdut.clrb": "vdd", "xdut.xpsw.wlon": "0", "xdut.xpsw.wo1": "vdd", "xdut.wlcl": "0", "xdut.xpsw.clrbn": "0",
    "xdut.xpsw.blclb": "vdd", "xdut.blcl": "0",
    # cavrix_timing: flip-flops and latches at 0, clock gates closed, precharge on
    "xdut.wlen": "0", "xdut.preb": "0", "xdut.wen": "0", "xdut.sae": "0", "xdut.xtim.req": "0",
    "xdut.xtim.weq": "0", "xdut.xtim.enrw": "0", "xdut.xtim.enlrw": "0", "xdut.xtim.gckrw": "0",
    "xdut.xtim.gcka": "0", "xdut.xtim.pren": "vdd", "xdut.xtim.ena": "0", "xdut.xtim.gckdb": "vdd",
}
AWAKE.update({f"xdut.xtim.gcka{i}": "0" for i in range(1, 6)})
AWAKE.update({f"xdut.aq{i}": "0" for i in range(4)})
for i in range(16):
    AWAKE.update({f"xdut.dq{i}": "0", f"xdut.wl{i}": "0", f"xdut.xdec.wlb{i}": "vdd",
                  f"xdut.bl{i}": "vdd", f"xdut.blb{i}": "vdd", f"xdut.xcol{i}.vcol": "vdd",
                  f"xdut.xcol{i}.db": "vdd", f"xdut.xcol{i}.sink": "0",
                  f"xdut.xsa{i}.o": "vdd", f"xdut.xsa{i}.ob": "vdd", f"xdut.xsa{i}.dl": "vdd",
                  f"xdut.xsa{i}.dr": "vdd", f"xdut.xsa{i}.qi": "0", f"xdut.xsa{i}.qib": "vdd", f"q{i}": "0"})


def awake_state(word_of_row):
    """{node: value} of the awake macro with word_of_row(r) stored in row r (bit c in column c)."""
    state = dict(AWAKE)
    for r in range(16):
        for c in range(16):
            bit = (word_of_row(r) >> c) & 1
            state[f"xdut.xarr.xr{r}c{c}_q"] = "vdd" if bit else "0"
            state[f"xdut.xarr.xr{r}c{c}_qb"] = "0" if bit else "vdd"
    return state


def powerdown_ic():
    """{node: value} of the defined power-down, the .ic of benches/environment.inc."""
    text = (HERE / "environment.inc").read_text()
    block = re.search(r"^\.ic .*?(?=^[^+]|\Z)", text, re.M | re.S)
    if not block:
        sys.exit("benches/environment.inc: no .ic")
    return {n: v.strip("{}") for n, v in re.findall(r"v\(([^)]+)\)=(\S+)", block.group(0))}


def clear_ic(marks, title, word_of_row=checkerboard):
    """The clear bench's .ic, awake when the deck's parameter cleared is 1 and the defined power-down when it
    is 0, and the reference run's SLEEP driver, held high until the SLEEP fall."""
    down = powerdown_ic()
    awake = awake_state(word_of_row)
    missing = sorted(set(down) - set(awake))
    if missing:
        sys.exit("benches/stimulus.py: no awake value for " + ", ".join(missing))
    lines = [f"* {title}", "* Generated by benches/stimulus.py; do not edit by hand."]
    entries = [f"v({n})={{cleared ? {a} : {down.get(n, '0')}}}" for n, a in awake.items()]
    for k in range(0, len(entries), 4):
        lines.append((".ic " if k == 0 else "+ ") + " ".join(entries[k:k + 4]))
    fall = marks["sleep_fall_ns"]
    lines += ["* Reference run: the system's SLEEP driver held high from t = 0 (the deck opens RIN_SLEEP)",
              f"VSLEEPREF  sleep_ref  0      PWL(0 {{vdd}} {fall:.3f}n {{vdd}} {fall + EDGE_NS:.3f}n 0)",
              "RSLEEPREF  sleep_ref  sleep  {cleared ? 1e12 : 2k}"]
    return "\n".join(lines) + "\n"


def clear_phases(title):
    """The clear bench's run: one tolerance level, no stop. A stop and resume, even where nothing moves, left
    Newton at NaN ("timestep too small" at 201.1, 601.1 and 1401.1 ns; tt, seed 3; doc/failures.md), so the
    post step takes each phase's time points from the raw file instead."""
    return "\n".join([f"* {title}", "* Generated by benches/stimulus.py; do not edit by hand.",
                      f"option {LEVELS['array']}", "run", "rusage totiter tranpoints accept rejected time"]) + "\n"


def main(argv):
    check = "--check" in argv
    STIM.mkdir(exist_ok=True)
    stale = []
    for name, make in BENCHES.items():
        seq, marks = make()
        deck = name
        outputs = {
            STIM / f"{name}.vec": seq.write_vec(f"stimulus of benches/{name}.sp"),
            STIM / f"{name}_clk.inc": seq.write_clock(f"clock input of benches/{name}.sp", marks["stop_ns"]),
            STIM / f"{name}.json": json.dumps(marks, indent=1) + "\n",
        }
        if name == "clear":
            outputs[STIM / "clear_phases.inc"] = clear_phases("simulator phases of benches/clear.sp")
            outputs[STIM / "clear_governor.inc"] = governor(marks, "step governor of benches/clear.sp", "cleared",
                                                            awake_cap=True)
            outputs[STIM / "clear_ic.inc"] = clear_ic(marks, "awake and reference states of benches/clear.sp")
        elif "sleep_fall_ns" in marks:
            outputs[STIM / f"{name}_phases.inc"] = control(marks, f"simulator phases of benches/{deck}.sp ({name})")
        if name in ("startup", "readpath", "skew"):
            outputs[STIM / f"{name}_governor.inc"] = governor(marks, f"step governor of benches/{deck}.sp",
                                                              awake_cap=name == "skew", tilted=name == "skew")
        for path, text in outputs.items():
            if check:
                if not path.exists() or path.read_text() != text:
                    stale.append(path.name)
            else:
                path.write_text(text)
    path = STIM / "save_array.inc"
    if check:
        if not path.exists() or path.read_text() != probes():
            stale.append(path.name)
    else:
        path.write_text(probes())
    if stale:
        sys.exit("out of date (run python3 benches/stimulus.py): " + ", ".join(stale))


if __name__ == "__main__":
    main(sys.argv[1:])
