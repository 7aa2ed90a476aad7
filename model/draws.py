#!/usr/bin/env python3
# =========================================================================
# draws.py   the model on design draws, and its weighted curve
# =========================================================================
"""python3 -m model.draws [--corner tt] [--seeds 3 4 5 6] [--rundir build/model_draws] [--jobs 2] [--reuse]

Design runs of the model bench on mismatch draws that sign-off does not judge (make model-draws). Each draw's
figures, then the weighted curve over tilt codes and reads a pass from the saved offsets, gains and noise."""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import kit, stimulus  # noqa: E402
from model.check import CELLS  # noqa: E402
from model.error_model import enrolled_value, error_rate, keep_probability  # noqa: E402

READS = (1, 2, 4, 8)                 # reads a pass on the curve


def run_draw(top, corner, seed, reuse):
    """One model bench run in its folder; returns its printed lines."""
    run = top / f"{corner}_seed{seed}"
    log = run / "model.log"
    if reuse and log.exists() and (run / "model.npz").exists():
        return log.read_text().splitlines()
    run.mkdir(parents=True, exist_ok=True)
    head, vdd = kit.header(kit.KIT, corner, seed)
    (run / "header.spice").write_text("\n".join(head) + "\n")
    (run / "cells.spice").write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(run / "header.spice"),
               SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd))
    p = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    return (p.stdout + p.stderr).splitlines()


def curve(npz):
    """Expected kept share (%) and weighted error (ppm) at every code and reads a pass, from one draw."""
    d = np.load(npz)
    offsets, gain, sigma_n, enroll = d["offsets"], d["gain"], d["sigma_n"], int(d["enroll"])
    s = enrolled_value(offsets[enroll])
    step = d["step"]
    rows = []
    for reads in READS:
        for code in stimulus.TILT_CODES:
            w = keep_probability(offsets[enroll], gain, *(code * step), sigma_n[enroll], reads)
            rows.append((reads, code, 100.0 * w.mean(), 1e6 * error_rate(offsets, s, sigma_n, w)[1]))
    return rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seeds", type=int, nargs="+", default=[3, 4, 5, 6])
    ap.add_argument("--rundir", default=str(ROOT / "build" / "model_draws"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args()
    if set(a.seeds) & {1, 2}:
        sys.exit("model draws: seeds 1 and 2 are the draws that sign-off judges; design on others")
    top = Path(a.rundir).resolve()
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        out = dict(zip(a.seeds, pool.map(lambda s: run_draw(top, a.corner, s, a.reuse), a.seeds)))
    void = []
    for seed, lines in out.items():
        print(f"== {a.corner} seed {seed}")
        print("\n".join(lines))
        if any(line.startswith("void run") for line in lines) or not lines:
            void.append(seed)
    curves = {s: curve(top / f"{a.corner}_seed{s}" / "model.npz") for s in a.seeds if s not in void}
    if curves:
        print("\n| reads a pass | code | " + " | ".join(f"seed {s} kept %, ppm" for s in curves) + " |")
        print("|---|---|" + "---|" * len(curves))
        for k, (reads, code, _, _) in enumerate(next(iter(curves.values()))):
            print(f"| {reads} | {code} | " + " | ".join(f"{c[k][2]:.1f}, {c[k][3]:.0f}" for c in curves.values()) + " |")
    if void:
        sys.exit(f"model draws: void runs at seeds {void}")


if __name__ == "__main__":
    main()
