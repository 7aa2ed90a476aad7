#!/usr/bin/env python3
#==========================================================================
# tb_sweep.py   the recorded T_B sweep at tt
#==========================================================================
"""python3 benches/tb_sweep.py [--rundir build/tb_sweep] [--steps 120 130 ...] [--jobs 3] [--reuse]
                             [--compare SKEW_RUNDIR T_B_US SEED ...] [--tight T_B_US SEED PASS ...]

Kept at T_B: a cell whose state after a wake from T_B is the same with ones and with zeros written
(architecture, Skew test; design review 2, case 2; R17).
"""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import stimulus  # noqa: E402
from benches.post import common, rawfile  # noqa: E402

#--------------------------------------------------------------------------
# Sweep
#--------------------------------------------------------------------------
SEEDS = (1, 2)                          # the skew bench's samples 1 and 2
PASSES = {"ones": 1, "zeros": 0}
TARGET = (60.0, 65.0)                   # kept %, architecture, Budgets
STEPS_US = (142, 146)
VDD = 1.2                               # tt
TIGHT = {"tmax": "50n", "options": "reltol=1e-4 chgtol=1e-16"}   # the tolerance check of a step (R13)


def step_dir(rundir, t_b_us, seed, name, tight=False):
    return rundir / f"tb{t_b_us:g}_seed{seed}_{name}{'_tight' if tight else ''}"


def write_step(run, t_b_us, name, tight=False):
    """The deck and stimulus of one sweep step in its run folder."""
    run.mkdir(parents=True, exist_ok=True)
    seq, marks = stimulus.sweep(t_b_us * 1000.0)
    title = f"sweep step T_B = {t_b_us:g} us"
    (run / "sweep.vec").write_text(seq.write_vec(f"stimulus of {title}"))
    (run / "sweep_clk.inc").write_text(seq.write_clock(f"clock input of {title}", marks["stop_ns"]))
    (run / "sweep_governor.inc").write_text(stimulus.governor(marks, f"step governor of {title}", awake_cap=True,
                                                                    awake_hz=stimulus.SWEEP_AWAKE_HZ))
    phases = stimulus.sweep_control(f"simulator phases of {title}")
    if tight:
        phases = phases.replace(f"option {stimulus.LEVELS['latch']}", f"option {TIGHT['options']}")
    (run / "sweep_phases.inc").write_text(phases)
    (run / "sweep.json").write_text(json.dumps(marks, indent=1) + "\n")
    deck = (ROOT / "benches" / "tb_sweep.sp").read_text()
    deck = deck.replace("STEP/", f"{run}/").replace("PASS", name)
    deck = deck.replace("TSTOP", f"{marks['stop_ns'] + 1.0:.0f}n")
    if tight:
        deck = deck.replace(" 0 500n", f" 0 {TIGHT['tmax']}")
    (run / "step.sp").write_text(deck)
    return marks


def run_step(rundir, t_b_us, seed, name, reuse, tight=False):
    run = step_dir(rundir, t_b_us, seed, name, tight)
    raw = run / "sim" / "sweep.raw"
    marks = write_step(run, t_b_us, name, tight)
    if not (reuse and raw.exists()):
        subprocess.run([sys.executable, str(ROOT / "benches" / "design_run.py"), str(run / "step.sp"),
                        str(run / "sim"), "--corner", "tt", "--seed", str(seed)], check=True)
    return marks, raw


def probe(marks, raw_path):
    """(bits, VVDD at T_B in mV, largest node lag at T_B in mV) of one step."""
    raw = rawfile.read(raw_path)
    t = marks["probe_ns"] * common.NS
    bits, resolved = common.cell_states(raw, t, VDD)
    if not resolved.all():
        raise common.MeasureError(f"{raw_path}: {int((~resolved).sum())} cells unresolved at the probe")
    t_b = (marks["wake_ns"] - 1.0) * common.NS
    vvdd = rawfile.at(raw, "xdut.vvdd", t_b)
    lag = max(max(rawfile.at(raw, q, t_b), rawfile.at(raw, qb, t_b)) - vvdd
              for q, qb in (common.cell_nodes(r, c) for r in range(16) for c in range(16)))
    return bits, vvdd * 1e3, lag * 1e3


def skew_marks(t_b_us):
    """The skew bench's marks at a given T_B."""
    saved = stimulus.T_B_NS
    stimulus.T_B_NS = t_b_us * 1000.0
    try:
        return stimulus.skew()[1]
    finally:
        stimulus.T_B_NS = saved


def compare(skew_run, t_b_us, seed, table):
    """The sweep step against a skew bench run at the same T_B and seed: cells whose value after each wake
    differs (both probed SWEEP_PROBE_NS after the SLEEP fall), and the kept shares."""
    m = skew_marks(t_b_us)
    raw = rawfile.read(Path(skew_run) / "skew.raw")
    bits = {}
    for k, name in ((1, "ones"), (2, "zeros")):
        t = (m[f"pass{k}_wake_ns"] + stimulus.SWEEP_PROBE_NS) * common.NS
        bits[name], resolved = common.cell_states(raw, t, VDD)
        if not resolved.all():
            raise common.MeasureError(f"{skew_run}: cells unresolved after wake {k + 1}")
    sweep = table[(t_b_us, seed)]
    differ = {n: int(np.sum(bits[n] != sweep["bits"][n])) for n in PASSES}
    kept = bits["ones"] == bits["zeros"]
    return {"run": str(skew_run), "t_b": t_b_us, "seed": seed, "differ": differ,
            "kept_skew": 100.0 * kept.mean(), "kept_sweep": sweep["kept"],
            "mask_differ": int(np.sum(kept != sweep["mask"]))}


#--------------------------------------------------------------------------
# Record
#--------------------------------------------------------------------------
def choose(steps, table):
    """The shortest step whose kept share, averaged over the seeds, lies in the target."""
    for t in steps:
        mean = np.mean([table[(t, s)]["kept"] for s in SEEDS])
        if TARGET[0] <= mean <= TARGET[1]:
            return t, f"chosen T_B = {t:g} us: the shortest step whose mean kept share over the seeds is 60 to 65%"
    mean = {t: np.mean([table[(t, s)]["kept"] for s in SEEDS]) for t in steps}
    t = min(steps, key=lambda x: abs(mean[x] - np.mean(TARGET)))
    return t, f"no step keeps 60 to 65% on the mean of the seeds; closest at T_B = {t:g} us ({mean[t]:.1f}%)"


def record(steps, table, verdict, rundir, comparisons=(), tight=()):
    lines = ["# Skew bleed time T_B: the recorded sweep at tt", "",
             "Generated by `make tb-sweep` (benches/tb_sweep.py); do not edit by hand.", "",
             "Each step is a transistor run of the whole macro (schematic, tt, 27 C, 1.2 V) on the mismatch draw of "
             "the skew bench's sample 1 or 2. A step starts in the skew bleed with every cell written, bleeds for "
             "T_B, wakes as the skew bench does and probes the cells 400 ns after the SLEEP fall. A cell is kept "
             "when its value after the wake is the same with ones and with zeros written. Turned 1 is the share "
             "of cells that lost a written one, turned 2 of those that lost a written zero. VVDD (ones pass) and the node lag "
             "(the highest cell node above VVDD, the larger of the two passes) are taken at T_B. Run folder: "
             f"`{rundir.relative_to(ROOT) if rundir.is_relative_to(ROOT) else rundir}`.", "",
             "| T_B (us) | " + " | ".join(f"seed {s} kept % | turned 1 % | turned 2 % | VVDD mV | lag mV"
                                         for s in SEEDS) + " |",
             "|---:|" + "---:|" * (5 * len(SEEDS))]
    for t in steps:
        cells = []
        for s in SEEDS:
            e = table[(t, s)]
            cells += [f"{e['kept']:.1f}", f"{e['turned1']:.1f}", f"{e['turned2']:.1f}", f"{e['vvdd']:.1f}",
                      f"{e['lag']:.1f}"]
        lines.append(f"| {t:g} | " + " | ".join(cells) + " |")
    lines += ["", verdict + ".", ""]
    if comparisons:
        lines += ["The sweep's deck starts in the bleed from a set state, where the skew bench writes the rows and "
                  "enters the bleed from the awake state. The comparison below takes the cells of a skew bench "
                  "run, probed at the same time after each of its two wakes, against the sweep step of the same "
                  "T_B and seed.", "",
                  "| skew run | T_B (us) | seed | cells differing, ones | zeros | kept % skew | kept % sweep "
                  "| mask bits differing |", "|---|---:|---:|---:|---:|---:|---:|---:|"]
        for c in comparisons:
            run = Path(c["run"]).resolve()
            name = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
            lines.append(f"| `{name}` | {c['t_b']:g} | {c['seed']} | {c['differ']['ones']} | "
                         f"{c['differ']['zeros']} | {c['kept_skew']:.1f} | {c['kept_sweep']:.1f} | "
                         f"{c['mask_differ']} |")
        lines.append("")
    for c in tight:
        lines += [f"Tolerance check (R13): the step of {c['t_b']:g} us, seed {c['seed']}, {c['pass']} written, rerun "
                  f"with {TIGHT['options']} and a {TIGHT['tmax']} maximum step throughout: {c['differ']} cells "
                  f"differ after the wake; node lag at T_B {c['lag']:.2f} mV against {c['lag_ref']:.2f} mV.", ""]
    (ROOT / "doc" / "skew_sweep.md").write_text("\n".join(lines))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--rundir", default=str(ROOT / "build" / "tb_sweep"))
    ap.add_argument("--steps", type=float, nargs="*", default=STEPS_US)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--reuse", action="store_true", help="read the raw files of steps already run")
    ap.add_argument("--no-record", action="store_true")
    ap.add_argument("--tight", nargs=3, action="append", default=[], metavar=("T_B_US", "SEED", "PASS"))
    ap.add_argument("--compare", nargs=3, action="append", default=[], metavar=("SKEW_RUNDIR", "T_B_US", "SEED"))
    a = ap.parse_args()
    rundir = Path(a.rundir).resolve()
    steps = sorted(a.steps)
    jobs = [(t, s, n, False) for t in steps for s in SEEDS for n in PASSES]
    jobs += [(float(t), int(s), n, True) for t, s, n in a.tight]
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        done = dict(zip(jobs, pool.map(lambda j: run_step(rundir, *j[:3], a.reuse, j[3]), jobs)))
    table = {}
    for t in steps:
        for s in SEEDS:
            bits, vvdd, lags = {}, None, {}
            for n in PASSES:
                bits[n], v, lags[n] = probe(*done[(t, s, n, False)])
                if n == "ones":
                    vvdd = v
            lag = max(lags.values())
            table[(t, s)] = {"kept": 100.0 * np.mean(bits["ones"] == bits["zeros"]),
                             "turned1": 100.0 * np.mean(bits["ones"] == 0),
                             "turned2": 100.0 * np.mean(bits["zeros"] == 1),
                             "vvdd": vvdd, "lag": lag, "mask": bits["ones"] == bits["zeros"], "bits": bits,
                             "lags": lags}
            print(f"T_B {t:g} us, seed {s}: kept {table[(t, s)]['kept']:.1f}%, VVDD {vvdd:.1f} mV, lag {lag:.1f} mV")
    tight = []
    for t, s, n, _ in (j for j in jobs if j[3]):
        bits, v, g = probe(*done[(t, s, n, True)])
        e = table[(t, s)]
        tight.append({"t_b": t, "seed": s, "pass": n, "differ": int(np.sum(bits != e["bits"][n])),
                      "vvdd": v, "lag": g, "lag_ref": e["lags"][n]})
        print(tight[-1])
    t, verdict = choose(steps, table)
    comparisons = [compare(run, float(t_b), int(seed), table) for run, t_b, seed in a.compare]
    for c in comparisons:
        print(c)
    if not a.no_record:
        record(steps, table, verdict, rundir, comparisons, tight)
    print(verdict)


if __name__ == "__main__":
    try:
        main()
    except common.MeasureError as e:
        sys.exit(f"tb_sweep: void step: {e}")
