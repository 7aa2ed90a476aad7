#!/usr/bin/env python3
"""Design runs of the Cavrix benches outside sign-off: the T_B sweep and quick looks while designing.

    python3 benches/design_run.py DECK RUNDIR [--corner tt] [--seed N] [--tstop 400n] [--option 'reltol=1e-3']

Writes RUNDIR/run.sp: the kit's models at the corner (benches/kit.py; with mismatch when --seed is given), the
project's cells (ip/*.spice), then the deck with $ROOT set to the project; runs ngspice there on one thread.
Sign-off never uses this script: signoff supplies its own models, cells, seeds and corners.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import kit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cavrix_bitcell", "cavrix_array", "cavrix_array_wires", "cavrix_straps", "cavrix_header",
         "cavrix_bleed", "cavrix_psw", "cavrix_column", "cavrix_sa", "cavrix_timing", "cavrix_decoder"]


def assemble(deck, corner, seed, tstop=None, options=()):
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
