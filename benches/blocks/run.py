#!/usr/bin/env python3
# =========================================================================
# run.py   block benches as design runs
# =========================================================================
"""Runs the block benches under benches/blocks as design runs, which sign-off does not judge."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# Each deck is plain ngspice without models; design_run.py adds the kit at the corner and the cells.
# Decks whose identical cells need offsets of their own run on a mismatch draw (none at present).
SEEDED = {}


def main():
    """Runs each deck at the corner; exits non-zero when one fails or prints a non-zero *_fails figure."""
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
