#!/usr/bin/env python3
#==========================================================================
# cost.py   simulation cost of a bench, phase by phase
#==========================================================================
"""python3 benches/cost.py BENCH [--corner tt] [--seed 1] [--rundir DIR]

Copies the deck and its phase commands to build/cost/BENCH, with a stop and an `rusage` after each phase of
the bench, runs it as a design run (benches/design_run.py) in DIR (build/cost/BENCH/run by default), and
prints each phase's time points, iterations and ngspice analysis time. The stops fall on the bench's own marks
and change no tolerance, so the run's raw file serves the bench's post step as a design run's does.
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Phase ends (ns) of each bench: power-down, wake, wake wait, clock restart, accesses; the tolerance change
# of benches/stim/BENCH_phases.inc is added to them.
PHASE_ENDS = {
    "startup": [201.0, 500.0, 1200.0, 1540.0, 2200.0],
    "readpath": [201.0, 500.0, 1200.0, 1290.0],
}
USAGE = "rusage totiter tranpoints accept rejected time"
PERIOD_NS = 20.0
WAKE_NS = 300.0           # a wake's phase: from the SLEEP fall until VVDD is up and the cells have resolved
RESTART_NS = 65.0         # the clock restart: the last cycles of the wake wait


def skew_phase_ends():
    """Phase ends (ns) of the skew bench from its marks: each pass's tilted wake, wake wait, clock restart and
    reads; the power-down between the passes ends at the second wake."""
    m = json.loads((ROOT / "benches" / "stim" / "skew.json").read_text())
    ends = []
    for name in ("pass1", "pass2"):
        wake, snapshot = m[f"{name}_wake_ns"], m[f"{name}_snapshot_ns"]
        ends += [wake, wake + WAKE_NS, snapshot - RESTART_NS, snapshot, m[f"{name}_q_ns"][-1]]
    return sorted(ends)


PHASE_ENDS["skew"] = skew_phase_ends()


def instrumented_phases(bench):
    """The deck's phase commands with a stop and an rusage at each phase end."""
    source = (ROOT / "benches" / "stim" / f"{bench}_phases.inc").read_text()
    levels = re.findall(r"^option (.*)$", source, re.M)
    change = float(re.search(r"time > ([0-9.]+)n", source).group(1))
    lines = [f"option {levels[0]}"]
    for k, t in enumerate(sorted(set(PHASE_ENDS[bench] + [change]))):
        lines += [f"stop when time > {t:.3f}n", "resume" if k else "run", f"echo phase_end = {t}", USAGE,
                  "delete all"]
        if t == change:
            lines.append(f"option {levels[1]}")
    lines += ["resume", "echo phase_end = end", USAGE]
    return "\n".join(lines) + "\n"


def phase_table(log):
    """[(end, points, iterations, seconds)] from the cumulative rusage lines after each phase."""
    rows = []
    for block in log.split("phase_end = ")[1:]:
        end = block.split()[0]
        iters = int(re.search(r"Total iterations = (\d+)", block).group(1))
        points = int(re.search(r"Transient timepoints = (\d+)", block).group(1))
        seconds = float(re.search(r"Total analysis time \(seconds\) = (\S+)", block).group(1))
        rows.append((end, points, iters, seconds))
    return rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=sorted(PHASE_ENDS))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--rundir")
    a = ap.parse_args()
    work = Path(a.rundir).resolve() / "cost" if a.rundir else ROOT / "build" / "cost" / a.bench
    work.mkdir(parents=True, exist_ok=True)
    (work / "phases.inc").write_text(instrumented_phases(a.bench))
    deck = (ROOT / "benches" / f"{a.bench}.sp").read_text()
    deck = deck.replace(f".include benches/stim/{a.bench}_phases.inc", f".include {work / 'phases.inc'}")
    (work / f"{a.bench}.sp").write_text(deck)
    run = Path(a.rundir) if a.rundir else work / "run"
    subprocess.run([sys.executable, str(ROOT / "benches" / "design_run.py"), str(work / f"{a.bench}.sp"),
                    str(run), "--corner", a.corner, "--seed", str(a.seed)], check=True)
    rows = phase_table((run / "run.log").read_text(errors="replace"))
    expected = len(re.findall(r"^echo phase_end", instrumented_phases(a.bench), re.M))
    if len(rows) != expected:
        sys.exit(f"cost: {len(rows)} phases in {run / 'run.log'}, expected {expected}")
    start, p0, i0, s0 = "0", 0, 0, 0.0
    print(f"{a.bench}, {a.corner}, seed {a.seed}: phase (ns), time points, iterations, analysis time (s)")
    for end, points, iters, seconds in rows:
        print(f"{start:>7} to {end:>7}  {points - p0:7d}  {iters - i0:7d}  {seconds - s0:8.1f}")
        start, p0, i0, s0 = end, points, iters, seconds
    print(f"{'whole run':>18}  {p0:7d}  {i0:7d}  {s0:8.1f}")


if __name__ == "__main__":
    main()
