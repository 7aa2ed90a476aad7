#!/usr/bin/env python3
"""tolerance.py   startup figures at the bench's tolerances against tight ones

    python3 benches/tolerance.py [--corner tt] [--seed 1] [--jobs 2]

Runs the startup bench twice as a design run (benches/design_run.py): as committed, and as a copy whose
tolerance phases are replaced by one tight level held over the whole run. The fingerprint and the error counts
must be equal, the wake time and the energy within 1% (architecture, section 7). Exits non-zero on a miss or
on a run that fails.
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Tight level and comparison
# ---------------------------------------------------------------------------
TIGHT = "option reltol=1e-4 chgtol=1e-16"
EQUAL = ["read_errors", "rw_errors", "ones_pct"]
WITHIN_1PCT = ["wake_ns", "energy_pj"]


def tight_deck(work):
    """A copy of the startup deck with its tolerance phases replaced by the tight level."""
    deck = (ROOT / "benches" / "startup.sp").read_text()
    phases = ".include benches/stim/startup_phases.inc"
    if phases not in deck:
        sys.exit("tolerance: the startup deck no longer includes its phases file")
    path = work / "startup_tight.sp"
    path.write_text(deck.replace(phases, f"{TIGHT}\nrun"))
    return path


def run(deck, rundir, corner, seed):
    """A design run and its post step; the post step's output."""
    subprocess.run([sys.executable, str(ROOT / "benches" / "design_run.py"), str(deck), str(rundir),
                    "--corner", corner, "--seed", str(seed)], check=True)
    vdd = {"ss_cold": "1.08", "sf_cold": "1.08", "ff_hot": "1.32", "fs_hot": "1.32"}.get(corner, "1.2")
    post = subprocess.run([sys.executable, "-m", "benches.post.startup"], cwd=ROOT, check=True,
                          capture_output=True, text=True,
                          env={**__import__("os").environ, "SIGNOFF_DIR": str(rundir), "SIGNOFF_VDD": vdd})
    (rundir / "post.log").write_text(post.stdout)
    return post.stdout


def figures(text):
    values = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)", text, re.M)}
    finger = re.search(r"^fingerprint: ([0-9a-f ]+)", text, re.M)
    if not finger:
        sys.exit("tolerance: no fingerprint line in a post step's output")
    return values, finger.group(1).strip()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args()
    work = ROOT / "build" / "tolerance" / f"{a.corner}_seed{a.seed}"
    work.mkdir(parents=True, exist_ok=True)
    decks = {"bench": ROOT / "benches" / "startup.sp", "tight": tight_deck(work)}
    with ThreadPoolExecutor(2) as pool:
        jobs = {k: pool.submit(run, d, work / k, a.corner, a.seed) for k, d in decks.items()}
        out = {k: figures(j.result()) for k, j in jobs.items()}
    (bench, finger_b), (tight, finger_t) = out["bench"], out["tight"]
    misses = []
    if finger_b != finger_t:
        misses.append("fingerprint differs")
    for name in EQUAL:
        if bench[name] != tight[name]:
            misses.append(f"{name} {bench[name]:g} against {tight[name]:g}")
    for name in WITHIN_1PCT:
        change = abs(bench[name] - tight[name]) / abs(tight[name]) * 100.0
        print(f"{name} = {bench[name]:.4g} (tight {tight[name]:.4g}, {change:.2f}%)")
        if change > 1.0:
            misses.append(f"{name} moves {change:.2f}%")
    print(f"fingerprint {'equal' if finger_b == finger_t else 'differs'}: {finger_b}")
    for name in EQUAL:
        print(f"{name} = {bench[name]:g} (tight {tight[name]:g})")
    if misses:
        sys.exit(f"tolerance, {a.corner} seed {a.seed}: " + "; ".join(misses))
    print(f"tolerance, {a.corner} seed {a.seed}: no figure moved")


if __name__ == "__main__":
    main()
