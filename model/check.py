#!/usr/bin/env python3
# =========================================================================
# check.py   the model's start-up values against transistor power-ups
# =========================================================================
"""python3 -m model.check [--rundir build/model_check] [--seed 3]   (make model-check; a design run at tt)

Power-ups at the nine points against the model's start-up values, and tilted power-ups at three codes against
the noiseless keep rule |V_os,i| > k_i t."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import kit  # noqa: E402
from benches.post import rawfile  # noqa: E402
from model import bench, decks  # noqa: E402
from benches import stimulus  # noqa: E402
from model.error_model import ModelError, agreement, kept, kept_rule  # noqa: E402

CELLS = ["cavrix_array", "cavrix_array_wires", "cavrix_header", "cavrix_bleed", "cavrix_tilt"]   # as the bench lists them
CODES = (stimulus.TILT_CODE - 8, stimulus.TILT_CODE, stimulus.TILT_CODE + 8)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--rundir", default=str(ROOT / "build" / "model_check"))
    ap.add_argument("--seed", type=int, default=3)
    a = ap.parse_args()
    top = Path(a.rundir).resolve() / f"tt_seed{a.seed}"
    top.mkdir(parents=True, exist_ok=True)
    head, _ = kit.header(kit.KIT, "tt", a.seed)
    header, netlist = top / "header.spice", top / "cells.spice"
    header.write_text("\n".join(head) + "\n")
    netlist.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))

    # The model's offsets and a transistor power-up at each point
    points = bench.points()
    with ThreadPoolExecutor(max_workers=bench.PROCESSES) as pool:
        offset_job = pool.submit(bench.offset_run, top, header, netlist)
        wakes = [pool.submit(bench.wake_run, top, header, netlist, f"powerup{k}", vdd=v, temp=t)
                 for k, (v, _, _, t) in enumerate(points)]
        tilts = {(code, toward): pool.submit(bench.wake_run, top, header, netlist, f"tilt{code}_{toward}", code, toward)
                 for code in CODES for toward in (1, 0)}
        run, _ = offset_job.result()
        offsets, _, gain = bench.offsets_from(run)
        reads = []
        for k, job in enumerate(wakes):
            out = job.result()
            raw = rawfile.read(out[0] / f"powerup{k}.raw")
            reads.append(bench.cell_read(raw, (out[2] + decks.PROBE_NS) * 1e-9, points[k][0]))
        tilted, split = {}, {}
        for (code, toward), job in tilts.items():
            out = job.result()
            raw = rawfile.read(out[0] / f"tilt{code}_{toward}.raw")
            tilted[code, toward] = bench.cell_read(raw, (out[2] + decks.PROBE_NS) * 1e-9, bench.ENROLL[0])
            split[code, toward] = float(np.median(bench.split_at_decision(raw, out[2], out[3])))
    enroll = [(p[0], p[3]) for p in points].index(bench.ENROLL)
    model_bits = (offsets > 0).astype(int)
    print("| point | transistor cells changed from 1.2 V, 27 C | model cells changed | model against "
          "transistor % |")
    print("|---|---|---|---|")
    for k, (v, _, _, t) in enumerate(points):
        print(f"| {v} V, {t} C | {int(np.sum(reads[k] != reads[enroll]))} | "
              f"{int(np.sum(model_bits[k] != model_bits[enroll]))} | {agreement(model_bits[k], reads[k]):.1f} |")
    print()
    print("| code | split toward 1, toward 0 (mV) | transistor kept % | rule kept % | rule against transistor % |")
    print("|---|---|---|---|---|")
    for code in CODES:
        mask = kept(tilted[code, 1], tilted[code, 0])
        rule = kept_rule(offsets[enroll], gain, split[code, 1], split[code, 0])
        print(f"| {code} | {1e3 * split[code, 1]:.2f}, {1e3 * split[code, 0]:.2f} | {100 * mask.mean():.1f} | "
              f"{100 * rule.mean():.1f} | {agreement(rule, mask):.1f} |")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, rawfile.RawError, kit.KitError, OSError, ValueError) as e:
        sys.exit(f"model check: void run: {e}")
