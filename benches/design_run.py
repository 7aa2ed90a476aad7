#!/usr/bin/env python3
# =========================================================================
# design_run.py   design runs of the benches outside sign-off
# =========================================================================
"""Design runs: a deck with the kit's models at a corner, run by ngspice on one thread."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import kit  # noqa: E402

# Sign-off never uses this script: signoff supplies its own models, cells, seeds and corners.
ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cavrix_bitcell", "cavrix_array", "cavrix_array_wires", "cavrix_straps", "cavrix_header",
         "cavrix_bleed", "cavrix_tilt", "cavrix_psw", "cavrix_column", "cavrix_sa", "cavrix_timing", "cavrix_decoder"]


def assemble(deck, corner, seed, tstop=None, options=()):
    """Text of run.sp: the kit header at the corner, the project's cells, then the deck with its paths resolved."""
    head, _ = kit.header(kit.KIT, corner, seed)
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    out = [title] + head + [f".include {ROOT}/ip/{c}.spice" for c in CELLS]
    for line in body:
        if line.lower().startswith(".include ") and not line.split()[1].startswith("/"):
            line = f".include {ROOT}/{line.split()[1]}"
        if tstop and line.lower().startswith(".tran"):
            f = line.split()
            f[2] = tstop
            line = " ".join(f)
        if options and line.lower().startswith(".control"):
            out += [f".option {o}" for o in options]
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    """Writes RUNDIR/run.sp and .spiceinit, runs ngspice there and exits non-zero on a failed run."""
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("rundir")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int)
    ap.add_argument("--tstop")
    ap.add_argument("--option", action="append", default=[])
    a = ap.parse_args()
    run = Path(a.rundir)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(kit.spiceinit(kit.KIT))
    (run / "run.sp").write_text(assemble(a.deck, a.corner, a.seed, a.tstop, a.option))
    with open(run / "run.log", "w") as log:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text()
    if p.returncode or re.search(r"^Error|too small|aborted", text, re.M | re.I):
        sys.exit(f"ngspice failed in {run} (see run.log)")


if __name__ == "__main__":
    main()
