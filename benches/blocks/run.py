#!/usr/bin/env python3
"""Runs the block benches of benches/blocks (design runs, which sign-off does not judge).

    python3 benches/blocks/run.py [DECK ...] [--corner tt] [--rundir build/blocks]

Each deck is a plain ngspice deck without models; benches/design_run.py adds the kit's models at the corner
and the project's cells. power_skew_tb runs on the mismatch draw of seed 1 (its cells need their own offsets).
A deck whose run fails, or that prints a non-zero `*_fails` figure, makes this script exit non-zero.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SEEDED = {"power_skew_tb": 1}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("decks", nargs="*")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rundir", default=str(ROOT / "build" / "blocks"))
    a = ap.parse_args()
    names = a.decks or sorted(p.stem for p in HERE.glob("*.sp"))
    bad = []
    for name in names:
        run = Path(a.rundir) / f"{name}_{a.corner}"
        cmd = [sys.executable, str(ROOT / "benches" / "design_run.py"), str(HERE / f"{name}.sp"), str(run),
               "--corner", a.corner]
        if name in SEEDED:
            cmd += ["--seed", str(SEEDED[name])]
        p = subprocess.run(cmd)
        log = (run / "run.log").read_text() if (run / "run.log").exists() else ""
        fails = [int(float(v)) for v in re.findall(r"^\S*_fails\s*=\s*(\S+)", log, re.M)]
        print(f"{name} {a.corner}: {'ran' if p.returncode == 0 else 'FAILED'}"
              + (f", fails = {sum(fails)}" if fails else "") + f" ({run / 'run.log'})")
        if p.returncode or any(fails):
            bad.append(name)
    if bad:
        sys.exit("failed: " + ", ".join(bad))


if __name__ == "__main__":
    main()
