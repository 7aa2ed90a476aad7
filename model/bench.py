#!/usr/bin/env python3
# =========================================================================
# bench.py   the model bench: simulations, figures, checks
# =========================================================================
"""python3 -m model.bench   (a signoff command bench: SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, ...)"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import stimulus  # noqa: E402
from benches.post import rawfile  # noqa: E402
from model import decks  # noqa: E402
from model.error_model import (ModelError, agreement, drift_sigma, enrolled_value, error_rate,  # noqa: E402
                               keep_probability, kept, kept_rule, ktc_sigma, noise_sigma, search_code,
                               startup_offset, tilt_gain)

#--------------------------------------------------------------------------
# Operating points and constants
#--------------------------------------------------------------------------
SUPPLIES = (1.08, 1.2, 1.32)
TEMPS = (-20, 27, 85)
ENROLL = (1.2, 27)                  # enrollment: s_i and the tilt gain
# Start-up decides while VVDD rises through the cells' decision supply, with each storage node charging at
# the ramp's pace. The decision supply of each point is where the bisection deck, its sources at 0 V and a
# charging sink on each node, puts the nodes' median common mode at CM_SHARE of VVDD: cells at 85 C decide at
# a lower VVDD, cells at -20 C at a higher one. The sink scales with the supply, whose ramp runs in a fixed
# time. Both constants were fitted on transistor wakes of draws 3 to 6 at tt, which sign-off does not judge
# (doc/drift.md, section 3): 0.50 V at 1.2 V and 27 C, 96.9 to 99.6% of cells agreeing with the wake there.
CM_SHARE = 0.417
CHARGE_A = 3.0e-9                   # at 1.2 V
DECIDE_FRACTIONS = tuple(round(0.1 + 0.05 * k, 2) for k in range(15))   # 0.1 to 0.8 of the supply
RESOLUTION_V = 0.5e-3               # bisection and operating point checks (R9)
KTC_BOUNDS = (0.5, 10.0)            # sigma_n within these multiples of sqrt(kT/C) (R9)
GAIN_SPLIT_V = 10e-3                # step 2: VVDDR split by +-10 mV, about the design code's split
KEPT_MIN_PCT = 50.0                 # design review 2, case 1: the transistor mask at tt
KEPT_FLOOR_PCT = 10.0               # R3: a kept set under 10% fails the run
PROCESSES = int(os.environ.get("CAVRIX_MODEL_PROCESSES", "1"))     # ngspice processes at once
FAIL = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|no convergence|aborted|"
                  r"no such vector|not available or has zero length|can't find", re.I | re.M)


def points(decision=None):
    """(supply, decision supply, charging current, temperature) of the nine points, supply fastest; the
    decision supplies as given (None before they are found)."""
    base = [(v, CHARGE_A * v / 1.2, t) for t in TEMPS for v in SUPPLIES]
    decision = [None] * len(base) if decision is None else decision
    return [(v, d, i, t) for (v, i, t), d in zip(base, decision)]


def decision_supply(run):
    """The VVDD of each point where the median common mode of the storage nodes is CM_SHARE of VVDD,
    interpolated between the fractions searched; a point where none brackets it fails."""
    out = []
    for k, (vdd, _, _, _) in enumerate(points()):
        share = []
        for j, f in enumerate(DECIDE_FRACTIONS):
            cm = rawfile.vector(rawfile.read(run / f"cm{k}_{j}.raw"), "cm")
            share.append(float(np.median(cm)) / (f * vdd))
        share = np.array(share)
        above = np.nonzero(share >= CM_SHARE)[0]
        if not len(above) or above[0] == 0:
            raise ModelError(f"point {k}: no decision supply between {DECIDE_FRACTIONS[0]:g} and "
                             f"{DECIDE_FRACTIONS[-1]:g} of the supply gives a common mode of {CM_SHARE:g} VVDD")
        j = above[0]
        f0, f1 = DECIDE_FRACTIONS[j - 1], DECIDE_FRACTIONS[j]
        f = f0 + (CM_SHARE - share[j - 1]) * (f1 - f0) / (share[j] - share[j - 1])
        out.append(round(f * vdd, 4))
    return out


def env(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run this bench through signoff")
    return value


#--------------------------------------------------------------------------
# Simulation
#--------------------------------------------------------------------------
def ngspice(run, deck):
    """Runs one deck in its folder; returns (wall s, CPU s). A failed or erring run raises ModelError."""
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi_lines())
    start = time.time()
    with open(run / "run.log", "w") as log:
        p = subprocess.Popen(["ngspice", "-b", deck], cwd=run, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    wall, cpu = time.time() - start, usage.ru_utime + usage.ru_stime
    text = (run / "run.log").read_text(errors="replace")
    bad = FAIL.search(text)
    if p.returncode or bad:
        raise ModelError(f"ngspice failed in {run}: " + (bad.group(0) if bad else f"exit {p.returncode}"))
    return wall, cpu


def osdi_lines():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return "".join(f"osdi {root}/{n}\n" for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


def offset_run(top, header, netlist):
    """The decision supply of each point, then the bisection there: two runs of one deck."""
    times = []
    for name in ("decision", "offset"):
        run = top / name
        run.mkdir(parents=True, exist_ok=True)
        decks.fill("offset.sp", run, header, netlist)
        (run / "sources.inc").write_text(decks.offset_sources())
        control = (decks.common_mode_control(points(), DECIDE_FRACTIONS) if name == "decision" else
                   decks.offset_control(*offset_points(decision_supply(top / "decision"))))
        (run / "offset_control.inc").write_text(control)
        times.append(ngspice(run, "offset.sp"))
    return run, tuple(map(sum, zip(*times)))


def offset_points(decision):
    """The nine points, then the enrollment point with VVDDR split by +GAIN_SPLIT_V and -GAIN_SPLIT_V
    (step 2): (points, splits)."""
    nine = points(decision)
    enroll = nine[enroll_index()]
    return nine + [enroll, enroll], [0.0] * len(nine) + [GAIN_SPLIT_V, -GAIN_SPLIT_V]


def enroll_index():
    return [(p[0], p[3]) for p in points()].index(ENROLL)


def noise_points():
    """Indices of the points where .noise runs: sigma_n(T) at the enrollment supply."""
    return [k for k, p in enumerate(points()) if p[0] == ENROLL[0]]


def noise_run(top, header, netlist, balances):
    run = top / "noise"
    run.mkdir(parents=True, exist_ok=True)
    r, c = decks.NOISE_CELLS[0]
    decks.fill("noise.sp", run, header, netlist, probe_q=decks.node(r, c, "q"), probe_qb=decks.node(r, c, "qb"))
    (run / "sources.inc").write_text(decks.offset_sources(inductor=True))
    found = points(decision_supply(top / "decision"))
    (run / "noise_control.inc").write_text(decks.noise_control([found[k] for k in noise_points()],
                                                               [balances[k] for k in noise_points()]))
    return run, ngspice(run, "noise.sp")


def wake_run(top, header, netlist, name, code=0, toward=1, vdd=None, temp=ENROLL[1]):
    """A transistor power-up of the array with its header, bleed and tilt from the defined power-down: plain
    (code 0) at the corner's supply or at vdd, or tilted at the enrollment point."""
    run = top / name
    run.mkdir(parents=True, exist_ok=True)
    fall = decks.POWERDOWN_NS + 1.0
    stop = fall + decks.PROBE_NS
    vsupply = ENROLL[0] if code else (vdd or supply())
    decks.fill("wake.sp", run, header, netlist, vsupply=vsupply, temp=temp, tstop=f"{stop + 1.0:.1f}n",
               raw=f"{name}.raw")
    (run / "pins.inc").write_text(decks.pins(fall, code, toward))
    (run / "start.inc").write_text(decks.start())
    return run, ngspice(run, "wake.sp"), fall, stop


def supply():
    return float(env("SIGNOFF_VDD"))


#--------------------------------------------------------------------------
# Results
#--------------------------------------------------------------------------
def cell_diff(raw, t):
    """q - qb of every cell at time t (s)."""
    return np.array([rawfile.at(raw, decks.node(r, c, "q"), t) - rawfile.at(raw, decks.node(r, c, "qb"), t)
                     for r, c in decks.CELLS])


def cell_read(raw, t, vdd):
    """Bits of the cells at time t; every cell must be resolved (|q - qb| above half the supply)."""
    d = cell_diff(raw, t)
    if np.any(np.abs(d) < 0.5 * vdd):
        raise ModelError(f"{int(np.sum(np.abs(d) < 0.5 * vdd))} cells unresolved at {t * 1e9:.1f} ns")
    return (d > 0).astype(int)


def offsets_from(run):
    """V_os,i at the nine points [point, cell], the balance points that .noise holds, and the tilt gain k_i
    from the two split points."""
    out, balances = [], []
    for k in range(len(points()) + 2):
        raw = rawfile.read(run / f"offset{k}.raw")
        if int(round(rawfile.vector(raw, "ops")[0])) != 2 + decks.STEPS:
            raise ModelError(f"point {k}: {raw['ops'][0]:g} of {2 + decks.STEPS} operating points solved")
        if rawfile.vector(raw, "checks")[0] > RESOLUTION_V:
            raise ModelError(f"point {k}: V(q) - V(qb) misses its source by {raw['checks'][0] * 1e3:.3f} mV (R9)")
        out.append(startup_offset(rawfile.vector(raw, "lo"), rawfile.vector(raw, "hi"), rawfile.vector(raw, "ilo"), rawfile.vector(raw, "ihi"), RESOLUTION_V))
        balances.append(0.5 * (rawfile.vector(raw, "lo") + rawfile.vector(raw, "hi")))
    gain = tilt_gain(out[-2], out[-1], GAIN_SPLIT_V)
    return np.array(out[:-2]), balances[:-2], gain


def noise_from(run):
    """sigma_n(T) and sqrt(kT/C) at each of the nine points (V), from the runs at the enrollment supply; a
    missing or unchecked result raises ModelError."""
    sigma, bound = [], []
    for k, (_, _, _, temp) in enumerate(points()[i] for i in noise_points()):
        miss = rawfile.vector(rawfile.read(run / f"noise{k}_op.raw"), "miss")[0]
        if miss > RESOLUTION_V:
            raise ModelError(f"noise point {k}: the balance point misses by {miss * 1e3:.3f} mV (R9)")
        totals = [rawfile.vector(rawfile.read(run / f"noise{k}_cell{j}.raw"), "onoise_total")[0]
                  for j in range(len(decks.NOISE_CELLS))]
        z = log_value(run / "run.log", f"zdiff_{k}")
        if not z > 0:
            raise ModelError(f"noise point {k}: no impedance at the probed cell")
        c_diff = 1.0 / (2 * np.pi * decks.C_PROBE_HZ * z)
        sigma.append(noise_sigma(totals))
        bound.append(ktc_sigma(c_diff, temp))
        ratio = sigma[-1] / bound[-1]
        if not KTC_BOUNDS[0] <= ratio <= KTC_BOUNDS[1]:
            raise ModelError(f"noise point {k}: sigma_n is {ratio:.2f} x sqrt(kT/C), outside {KTC_BOUNDS} (R9)")
    by_temp = {points()[i][3]: (sn, b) for i, sn, b in zip(noise_points(), sigma, bound)}
    return (np.array([by_temp[p[3]][0] for p in points()]), np.array([by_temp[p[3]][1] for p in points()]))


def log_value(log, name):
    """A value that the deck echoed as `name = value` into its log."""
    if not log.exists():
        raise ModelError(f"{log}: no log")
    found = re.findall(rf"^{name} = (\S+)\s*$", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise ModelError(f"{log}: {len(found)} lines '{name} = value'")
    return float(found[0])


def split_at_decision(raw, fall_ns, stop_ns):
    """VVDDR - VVDD (V) at each cell's decision, when its |q - qb| first exceeds DECIDED_V after the SLEEP
    fall, as the skew bench measures it."""
    time = raw["time"]
    inside = (time >= fall_ns * 1e-9) & (time <= stop_ns * 1e-9)
    split = (rawfile.vector(raw, "vvddr") - rawfile.vector(raw, "vvdd"))[inside]
    out = []
    for r, c in decks.CELLS:
        d = np.abs(rawfile.vector(raw, decks.node(r, c, "q")) - rawfile.vector(raw, decks.node(r, c, "qb")))[inside]
        k = np.nonzero(d > DECIDED_V)[0]
        if not len(k):
            raise ModelError(f"cell r{r}c{c} never decided in the tilted wake")
        out.append(split[k[0]])
    return np.array(out)


DECIDED_V = 0.1                     # as benches/post/skew.py


#--------------------------------------------------------------------------
# Bench
#--------------------------------------------------------------------------
def measure():
    top = Path(env("SIGNOFF_DIR"))
    header, netlist = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    typical = env("SIGNOFF_CORNER") == "tt"
    code, reads = stimulus.TILT_CODE, stimulus.READS_PER_PASS
    notes, phases = [], PHASES
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        # the two tilted power-ups of the skew test at the design code, at the enrollment point on the corner's
        # process: the split that the tilt block makes in the array; at tt also a plain power-up (step 6)
        jobs = {"offset": pool.submit(offset_run, top, header, netlist),
                "tilt_one": pool.submit(wake_run, top, header, netlist, "tilt_one", code, 1),
                "tilt_zero": pool.submit(wake_run, top, header, netlist, "tilt_zero", code, 0)}
        if typical:
            jobs["powerup"] = pool.submit(wake_run, top, header, netlist, "powerup")
        run, phases["offset"] = jobs["offset"].result()
        offsets, balances, gain = offsets_from(run)
        noise_job = pool.submit(noise_run, top, header, netlist, balances)
        runs = {}
        for name in [n for n in jobs if n != "offset"]:
            runs[name] = jobs[name].result()
            phases[name] = runs[name][1]
        run, phases["noise"] = noise_job.result()
    sigma_n, ktc = noise_from(run)

    # The split at the cells' decision in each tilted wake at the design code; every other code's split
    # follows in proportion (a code step of each pass)
    enroll = enroll_index()
    v_enroll, s = offsets[enroll], enrolled_value(offsets[enroll])
    raws = {n: rawfile.read(runs[n][0] / f"{n}.raw") for n in runs}
    probe = {n: (runs[n][2] + decks.PROBE_NS) * 1e-9 for n in runs}
    split = {n: float(np.median(split_at_decision(raws[n], runs[n][2], runs[n][3]))) for n in ("tilt_one", "tilt_zero")}
    figures = {"split_one_mv": 1e3 * split["tilt_one"], "split_zero_mv": 1e3 * split["tilt_zero"]}
    step = np.array([split["tilt_one"], split["tilt_zero"]]) / code
    np.savez(top / "model.npz", offsets=offsets, gain=gain, sigma_n=sigma_n, enroll=enroll, step=step)

    # The transistor mask of the two tilted wakes, against the noiseless rule |V_os,i| > k_i t (R32)
    mask = kept(cell_read(raws["tilt_one"], probe["tilt_one"], ENROLL[0]),
                cell_read(raws["tilt_zero"], probe["tilt_zero"], ENROLL[0]))
    figures["kept_pct"] = 100.0 * float(mask.mean())
    figures["kept_agree_pct"] = agreement(kept_rule(v_enroll, gain, split["tilt_one"], split["tilt_zero"]), mask)
    if typical:
        powerup = cell_read(raws["powerup"], probe["powerup"], supply())
        figures["agree_pct"] = agreement((s > 0).astype(int), powerup)

    # Steps 4 and 5: the controller's search on the expected kept share with N reads a pass, and the
    # weighted error at the die's own code; the same at the design code for comparison
    def weight_at(c):
        return keep_probability(v_enroll, gain, *(c * step), sigma_n[enroll], reads)

    found, share, ok = search_code(stimulus.TILT_CODES, lambda c: 100.0 * weight_at(c).mean(),
                                   stimulus.KEPT_TARGET_PCT)
    figures["search_code"] = found
    figures["kept_model_pct"] = share
    figures["design_kept_model_pct"] = 100.0 * float(weight_at(code).mean())
    figures["design_error_ppm"] = 1e6 * error_rate(offsets, s, sigma_n, weight_at(code))[1]
    weight = weight_at(found)
    if not ok:
        notes.append(f"note: the search reaches {stimulus.KEPT_TARGET_PCT:g}% at its first code or at none "
                     f"(code {found}, {share:.1f}%): the controller ends with its failure flag, so the die is "
                     "not enrolled and no error rate is given")
        weight = None
    elif share < KEPT_FLOOR_PCT:
        raise ModelError(f"{share:.1f}% of cells expected kept, under {KEPT_FLOOR_PCT:g}% (R3)")
    # Design review 2, case 1: no error rate on a transistor mask under 50% at tt. The run still prints
    # kept_pct, which the row model_mask_kept judges, and the figures that do not depend on it.
    if typical and figures["kept_pct"] < KEPT_MIN_PCT:
        notes.append(f"note: the transistor skew mask keeps {figures['kept_pct']:.1f}% at code {code}, "
                     f"under {KEPT_MIN_PCT:g}% (design review 2, case 1): no error rate")
        weight = None
    if weight is not None:
        means, worst = error_rate(offsets, s, sigma_n, weight)
        figures["error_ppm"] = 1e6 * worst
        worst_point = points()[int(np.argmax(means))]
        figures["worst_vdd"] = worst_point[0]
        figures["worst_temp"] = worst_point[3]
    figures["tilt_code"] = code
    figures["tilt_gain"] = float(np.median(gain))
    figures["tilt_gain_spread_pct"] = 100.0 * float(np.std(gain) / np.median(gain))
    figures["offset_sigma_mv"] = 1e3 * float(np.std(v_enroll))
    figures["drift_sigma_mv"] = 1e3 * drift_sigma(offsets, enroll)
    figures["noise_sigma_mv"] = 1e3 * float(sigma_n[enroll])
    figures["ktc_sigma_mv"] = 1e3 * float(ktc[enroll])
    for name, (wall, cpu) in phases.items():
        figures[f"cpu_s_{name}"] = cpu
        notes.append(f"phase {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")
    figures["cpu_min"] = sum(cpu for _, cpu in phases.values()) / 60.0
    return figures, notes


PHASES = {}                          # name: (wall s, CPU s) of each finished simulation


def main():
    """Prints `name = value` only when every simulation ran and every check held; else exits 1, with the
    time of the simulations that finished."""
    try:
        figures, notes = measure()
    except (ModelError, rawfile.RawError, KeyError, ValueError, IndexError, OSError) as e:
        for name, (wall, cpu) in PHASES.items():
            print(f"phase {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")
        print(f"void run: {e}")
        sys.exit(1)
    for n in notes:
        print(n)
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"void run: figure {name} is not finite")
            sys.exit(1)
        print(f"{name} = {int(value)}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
