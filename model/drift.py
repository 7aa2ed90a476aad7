#!/usr/bin/env python3
# =========================================================================
# drift.py   start-up offset drift over supply and temperature
# =========================================================================
"""python3 -m model.drift --seeds 3 4 5 6 --corner tt --rundir RUNDIR [--fit] (a design run, doc/drift.md)"""
import argparse
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import kit  # noqa: E402
from benches.post import rawfile  # noqa: E402
from model import bench, decks  # noqa: E402
from model.check import CELLS as MODEL_CELLS  # noqa: E402
from model.error_model import ModelError, agreement, drift_gain, drift_residual, drift_sigma, startup_offset  # noqa: E402

#--------------------------------------------------------------------------
# Study settings
#--------------------------------------------------------------------------
PROCESSES = 2                                   # ngspice runs at once, one thread each
FIT_SUPPLIES = (0.35, 0.40, 0.45, 0.50, 0.55)   # trial decision supplies at 1.2 V, 27 C (V)
FIT_CHARGES = (0.5e-9, 1e-9, 2e-9, 3e-9, 4.5e-9)   # trial charging currents at 1.2 V (A)
STABLE_SHARES = (0.90, 0.95, 0.965)             # cells holding their final sign from a VVDD on
WAKE_PROBE_NS = 800.0                           # from the SLEEP fall: VVDD is up even at IBIAS 0.5 uA
BITLINES = ("rail", "vss")                      # bitlines during the wake: periphery rail or VSS
TIES = ("ip", "ideal")                          # VVDDR to VVDD in a plain wake: ip/cavrix_tilt.spice or 1 ohm
IDEAL_TILT = """.subckt cavrix_tilt VDD VSS VVDD VVDDR SLEEP TILT0 TILT1 TILT2 TILT3 TILT4 TILT5 TPOL NBIAS
RTIE  VVDDR  VVDD  1
.ends cavrix_tilt
"""


#--------------------------------------------------------------------------
# Decks
#--------------------------------------------------------------------------
def prepare(top, corner, seed, tie="ip"):
    """The kit header of the corner and draw, and the netlist of the cells that the model bench lists.

    The first-cut tie of ip/cavrix_tilt.spice lets VVDDR lag VVDD by up to 0.23 V through the decision
    (doc/drift.md): tie "ideal" puts 1 ohm in its place, as the architecture's plain wake has it."""
    top.mkdir(parents=True, exist_ok=True)
    head, _ = kit.header(kit.KIT, corner, seed)
    header, netlist = top / "header.spice", top / "cells.spice"
    header.write_text("\n".join(head) + "\n")
    netlist.write_text("".join(IDEAL_TILT if (tie == "ideal" and c == "cavrix_tilt") else
                               (ROOT / "ip" / f"{c}.spice").read_text() for c in MODEL_CELLS))
    return header, netlist


def bitline_at(control, bitline):
    """The DC decks hold the bitlines at the supply; at VSS, the column clamp stays on through the wake."""
    if bitline == "rail":
        return control
    return re.sub(r"^alter vbl dc = \S+$", "alter vbl dc = 0", control, flags=re.M)


CONSTANTS = threading.Lock()


def with_constants(charge, share, function, *args):
    """Runs a bench function with the decision constants CHARGE_A and CM_SHARE set, then restores them.

    The draws run in threads, so one holds the constants at a time."""
    with CONSTANTS:
        saved = bench.CHARGE_A, bench.CM_SHARE
        bench.CHARGE_A, bench.CM_SHARE = charge, share
        try:
            return function(*args)
        finally:
            bench.CHARGE_A, bench.CM_SHARE = saved


def offset_phase(top, header, netlist, charge, share, bitline, hold=False):
    """bench.offset_run with the constants given and the bitline level of the wake: the decision supply of
    each point, then the bisection there (with hold, at the enrollment point's decision supply at every
    point). Returns V_os [point, cell], the decision supplies and CPU s."""
    cpu = 0.0
    for name in ("decision", "offset"):
        run = top / name
        run.mkdir(parents=True, exist_ok=True)
        decks.fill("offset.sp", run, header, netlist)
        (run / "sources.inc").write_text(decks.offset_sources())
        if name == "decision":
            control = decks.common_mode_control(with_constants(charge, share, bench.points), bench.DECIDE_FRACTIONS)
        else:
            found = with_constants(charge, share, bench.decision_supply, top / "decision")
            if hold:
                found = [found[enroll_index()]] * len(found)
            control = decks.offset_control(*with_constants(charge, share, bench.offset_points, found))
        (run / "offset_control.inc").write_text(bitline_at(control, bitline))
        cpu += bench.ngspice(run, "offset.sp")[1]
    offsets, _, _ = with_constants(charge, share, bench.offsets_from, run)
    return offsets, found, cpu


def wake(top, header, netlist, ibias, bitline, vdd=1.2, temp=27, name="wake"):
    """A plain transistor wake of the array with its header, bleed and tilt (model/wake.sp) from the defined
    power-down, with IBIAS and the bitline level given. Returns the raw file's vectors, the probe time, CPU s."""
    run = top / name
    run.mkdir(parents=True, exist_ok=True)
    fall = decks.POWERDOWN_NS + 1.0
    probe = fall + WAKE_PROBE_NS
    deck = decks.fill("wake.sp", run, header, netlist, vsupply=vdd, temp=temp, tstop=f"{probe + 1.0:.1f}n",
                      raw="wake.raw")
    text, n = re.subn(r"^IREF(\s+nref\s+0\s+)\S+", rf"IREF\g<1>{ibias:g}", deck.read_text(), flags=re.M)
    if n != 1:
        raise ModelError("wake.sp: no IREF line to set IBIAS")
    deck.write_text(text)
    pins = decks.pins(fall)
    if bitline == "vss":
        pins, n = re.subn(r"^VBL vbl 0 .*$", "VBL vbl 0 0", pins, flags=re.M)
        if n != 1:
            raise ModelError("pins: no VBL line to hold at VSS")
    (run / "pins.inc").write_text(pins)
    (run / "start.inc").write_text(decks.start())
    _, cpu = bench.ngspice(run, "wake.sp")
    return rawfile.read(run / "wake.raw"), probe * 1e-9, cpu


#--------------------------------------------------------------------------
# Where the wake decides
#--------------------------------------------------------------------------
def wake_decision(raw, probe_s, vdd):
    """Final bits, and for each stable share the VVDD from which that share of cells holds its final sign
    with the storage nodes' median common mode there (V)."""
    time = raw["time"]
    rising = time <= probe_s
    vvdd = rawfile.vector(raw, "vvdd")[rising]
    q = np.array([rawfile.vector(raw, decks.node(r, c, "q"))[rising] for r, c in decks.CELLS])
    qb = np.array([rawfile.vector(raw, decks.node(r, c, "qb"))[rising] for r, c in decks.CELLS])
    diff = q - qb
    if np.any(np.abs(diff[:, -1]) < 0.5 * vdd):
        raise ModelError(f"{int(np.sum(np.abs(diff[:, -1]) < 0.5 * vdd))} cells unresolved at the probe")
    final = diff[:, -1] > 0
    # the last sample at which each cell's sign differs from its final one; VVDD there
    wrong = (diff > 0) != final[:, None]
    last = np.array([np.nonzero(w)[0][-1] if w.any() else 0 for w in wrong])
    peak = np.maximum.accumulate(vvdd)          # VVDD rises once: the highest VVDD reached by each sample
    settle = peak[last]
    out = {}
    for share in STABLE_SHARES:
        v = float(np.quantile(settle, share))
        k = int(np.searchsorted(peak, v))
        cm = float(np.median(0.5 * (q[:, k] + qb[:, k])))
        out[share] = (v, cm)
    return final.astype(int), out


def wake_common_mode(raw, probe_s):
    """The storage nodes' median common mode of the wake as VVDD rises through each trial supply (V)."""
    time = raw["time"]
    rising = time <= probe_s
    peak = np.maximum.accumulate(rawfile.vector(raw, "vvdd")[rising])
    out = []
    for v in FIT_SUPPLIES:
        k = int(np.searchsorted(peak, v))
        out.append(float(np.median([0.5 * (rawfile.vector(raw, decks.node(r, c, "q"))[k] +
                                           rawfile.vector(raw, decks.node(r, c, "qb"))[k]) for r, c in decks.CELLS])))
    return np.array(out)


def equivalent_charge(wake_cm, dc_cms):
    """The charging current at 1.2 V that puts the DC deck's common mode on the wake's, at each trial supply
    (A), interpolated in log current; the DC common mode falls as the current rises."""
    logs = np.log(FIT_CHARGES)
    return np.array([float(np.exp(np.interp(-cm, -np.asarray(dc_cms)[:, j], logs)))
                     for j, cm in enumerate(wake_cm)])


def fit_control(supplies, temp=27, prefix_cm="fitcm", prefix_os="fitos"):
    """Common mode of CM_CELLS and a bisection at 1.2 V for every trial supply and charging current."""
    trial = [(1.2, v, i, temp) for i in FIT_CHARGES for v in supplies]
    cm = decks.common_mode_control([(1.2, None, i, temp) for i in FIT_CHARGES],
                                   [v / 1.2 for v in supplies], raw_prefix=prefix_cm)
    return cm + decks.offset_control(trial, raw_prefix=prefix_os), trial


def fit_offsets(run, trial, prefix="fitos"):
    out = []
    for k in range(len(trial)):
        raw = rawfile.read(run / f"{prefix}{k}.raw")
        if int(round(rawfile.vector(raw, "ops")[0])) != 2 + decks.STEPS:
            raise ModelError(f"trial {k}: not every operating point solved")
        if rawfile.vector(raw, "checks")[0] > bench.RESOLUTION_V:
            raise ModelError(f"trial {k}: V(q) - V(qb) misses its source (R9)")
        out.append(startup_offset(*(rawfile.vector(raw, n) for n in ("lo", "hi", "ilo", "ihi")), bench.RESOLUTION_V))
    return np.array(out)


def fit_run(top, header, netlist, ibias, bitline, supplies=FIT_SUPPLIES, temp=27):
    """The transistor wake and the DC trials of one draw."""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        wake_job = pool.submit(wake, top, header, netlist, ibias, bitline, 1.2, temp)
        run = top / "fit"
        run.mkdir(parents=True, exist_ok=True)
        decks.fill("offset.sp", run, header, netlist)
        (run / "sources.inc").write_text(decks.offset_sources())
        control, trial = fit_control(supplies, temp)
        (run / "offset_control.inc").write_text(bitline_at(control, bitline))
        fit_job = pool.submit(bench.ngspice, run, "offset.sp")
        raw, probe, cpu_wake = wake_job.result()
        _, cpu_fit = fit_job.result()
    bits, decided = wake_decision(raw, probe, 1.2)
    cms = np.array([[float(np.median(rawfile.vector(rawfile.read(run / f"fitcm{i}_{j}.raw"), "cm")))
                     for j in range(len(supplies))] for i in range(len(FIT_CHARGES))])
    signs = (fit_offsets(run, trial) > 0).astype(int)
    agree = np.array([agreement(s, bits) for s in signs]).reshape(len(FIT_CHARGES), len(supplies))
    return bits, decided, cms, agree, cpu_wake, cpu_fit


#--------------------------------------------------------------------------
# Main
#--------------------------------------------------------------------------
def enroll_index():
    return [(p[0], p[3]) for p in bench.points()].index(bench.ENROLL)


def drift_figures(offsets):
    enroll = enroll_index()
    sigma = float(np.std(offsets[enroll]))
    return sigma, drift_sigma(offsets, enroll), drift_gain(offsets, enroll), np.std(drift_residual(offsets, enroll), axis=1)


def study_drift(a, seed):
    top = Path(a.rundir).resolve() / f"{a.corner}_seed{seed}"
    header, netlist = prepare(top, a.corner, seed)
    offsets, found, cpu = offset_phase(top, header, netlist, a.charge, a.share, a.bitline, a.hold)
    np.save(top / "offsets.npy", offsets)
    sigma, drift, gains, sds = drift_figures(offsets)
    lines = [f"seed = {seed}", f"offset_sigma_mv = {1e3 * sigma:.3f}", f"drift_sigma_mv = {1e3 * drift:.3f}",
             f"drift_ratio = {drift / sigma:.4f}", f"cpu_s = {cpu:.1f}"]
    for (v, _, _, t), d, g, sd in zip(bench.points(), found, gains, sds):
        lines.append(f"point {v} V {t} C: decision {d:.4f} V, gain {g:.4f}, residual sd {1e3 * sd:.3f} mV")
    return lines


def study_fit(a, seed):
    top = Path(a.rundir).resolve() / f"{a.corner}_seed{seed}"
    header, netlist = prepare(top, a.corner, seed, a.tie)
    bits, decided, cms, agree, cpu_wake, cpu_fit = fit_run(top, header, netlist, a.ibias, a.bitline, a.supplies,
                                                           a.temp)
    np.savez(top / "fit.npz", bits=bits, cms=cms, agree=agree)
    lines = [f"seed = {seed}", f"ones_pct = {100 * bits.mean():.1f}", f"cpu_s_wake = {cpu_wake:.1f}",
             f"cpu_s_fit = {cpu_fit:.1f}"]
    for share, (v, cm) in decided.items():
        lines.append(f"wake: {100 * share:g}% hold their sign from VVDD = {v:.4f} V, median cm {cm:.4f} V "
                     f"({cm / v:.3f} of VVDD)")
    for i, charge in enumerate(FIT_CHARGES):
        lines.append(f"dc {1e9 * charge:g} nA: cm " + " ".join(f"{c:.4f}" for c in cms[i]) + " V; agree "
                     + " ".join(f"{x:.1f}" for x in agree[i]) + " %")
    return lines, cms, agree


def implied_drift(offset_enroll, gain, changed):
    """The residual sd at which sum_i Phi(-|g V_os,i(enroll)| / sd) equals the cells that changed sign on
    transistors (V): the drift that the transistor wakes show, read through the model's offsets."""
    x = np.abs(gain * np.asarray(offset_enroll, dtype=float))
    if changed == 0:
        return 0.0
    return float(brentq(lambda sd: norm.cdf(-x / sd).sum() - changed, 1e-6, 1.0))


def check_lines(seed, temps, bits, offsets, cpus):
    """Transistor values at 1.2 V and each temperature against the model's, and the drift they imply."""
    index = {(p[0], p[3]): k for k, p in enumerate(bench.points())}
    base = temps.index(bench.ENROLL[1])
    x = offsets[index[bench.ENROLL]]
    lines = [f"seed = {seed}"]
    for t, b, cpu in zip(temps, bits, cpus):
        y = offsets[index[(1.2, t)]]
        model = (y > 0).astype(int)
        gain = float(y @ x / (x @ x))
        changed = int(np.sum(b != bits[base]))
        lines.append(f"1.2 V {t} C: ones {100 * b.mean():.1f}%, model against transistor {agreement(model, b):.1f}%, "
                     f"changed from {temps[base]} C: transistor {changed}, model {int(np.sum((y > 0) != (x > 0)))}; "
                     f"residual sd: model {1e3 * np.std(y - gain * x):.2f} mV, implied by the transistor changes "
                     f"{1e3 * implied_drift(x, gain, changed):.2f} mV; cpu {cpu:.1f} s")
    return lines


def study_check(a, seed):
    """Transistor wakes at 1.2 V and each temperature against the model's signs of a drift run."""
    top = Path(a.rundir).resolve() / f"{a.corner}_seed{seed}"
    header, netlist = prepare(top, a.corner, seed, a.tie)
    offsets = np.load(Path(a.offsets).resolve() / f"{a.corner}_seed{seed}" / "offsets.npy")
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = [pool.submit(wake, top, header, netlist, a.ibias, a.bitline, 1.2, t, f"wake_{t}") for t in a.temps]
        out = [job.result() for job in jobs]
    bits = [bench.cell_read(raw, probe, 1.2) for raw, probe, _ in out]
    np.savez(top / "reads.npz", temps=np.array(a.temps), bits=np.array(bits))
    return check_lines(seed, list(a.temps), bits, offsets, [cpu for _, _, cpu in out])


def fitted_constants(cms, agrees, supplies=FIT_SUPPLIES):
    """The trial (decision supply, charging current) of the best mean agreement over the draws, and
    CM_SHARE = the DC median common mode there over that supply, so that the decision search at 1.2 V and
    27 C returns that supply."""
    mean = np.mean(agrees, axis=0)
    i, j = np.unravel_index(int(np.argmax(mean)), mean.shape)
    supply, charge = supplies[j], FIT_CHARGES[i]
    share = float(np.mean(np.asarray(cms)[:, i, j])) / supply
    lines = ["mean agreement over the draws (%), charge (rows) by decision supply " +
             " ".join(f"{v:g}" for v in supplies) + " V"]
    lines += [f"  {1e9 * c:g} nA: " + " ".join(f"{x:.1f}" for x in row) for c, row in zip(FIT_CHARGES, mean)]
    lines += [f"fit: decision supply {supply:g} V, CHARGE_A = {charge:g} A, CM_SHARE = {share:.3f}, "
              f"agreement {mean[i, j]:.1f}% (draws " + " ".join(f"{a[i, j]:.1f}" for a in agrees) + ")"]
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--seeds", type=int, nargs="+", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--charge", type=float, default=bench.CHARGE_A, help="charging sink at 1.2 V (A)")
    ap.add_argument("--share", type=float, default=bench.CM_SHARE, help="common mode at the decision / VVDD")
    ap.add_argument("--bitline", choices=BITLINES, default="rail")
    ap.add_argument("--hold", action="store_true", help="every point at the enrollment point's decision supply")
    ap.add_argument("--ibias", type=float, default=1e-6, help="IBIAS of the transistor wakes (A)")
    ap.add_argument("--tie", choices=TIES, default="ip", help="VVDDR to VVDD in the transistor wakes")
    ap.add_argument("--fit", action="store_true", help="transistor wake and DC trials at 1.2 V")
    ap.add_argument("--temp", type=int, default=27, help="temperature of the fit (C)")
    ap.add_argument("--supplies", type=float, nargs="+", default=list(FIT_SUPPLIES), help="trial decision supplies (V)")
    ap.add_argument("--offsets", help="a drift run folder: transistor wakes at --temps against its signs")
    ap.add_argument("--temps", type=int, nargs="+", default=[27, -20, 85])
    ap.add_argument("--collect", action="store_true", help="the fit, or with --offsets the check, from the recorded runs")
    a = ap.parse_args()
    if any(s in (1, 2) for s in a.seeds):
        sys.exit("drift: draws 1 and 2 are sign-off's; design constants come from draws 3 to 6")
    print(f"corner = {a.corner}, charge = {a.charge:g} A, share = {a.share:g}, bitline = {a.bitline}"
          + (f", ibias = {a.ibias:g} A, tie = {a.tie}" if (a.fit or a.offsets) else ""))
    study = study_fit if a.fit else study_check if a.offsets else study_drift
    if a.collect and a.offsets:
        for seed in a.seeds:
            reads = np.load(Path(a.rundir).resolve() / f"{a.corner}_seed{seed}" / "reads.npz")
            offsets = np.load(Path(a.offsets).resolve() / f"{a.corner}_seed{seed}" / "offsets.npy")
            temps = [int(t) for t in reads["temps"]]
            print("\n".join(check_lines(seed, temps, list(reads["bits"]), offsets, [0.0] * len(temps))))
        return
    if a.collect:
        fits = [np.load(Path(a.rundir).resolve() / f"{a.corner}_seed{seed}" / "fit.npz") for seed in a.seeds]
        print("\n".join(fitted_constants([f["cms"] for f in fits], [f["agree"] for f in fits])))
        print("wake common mode at VVDD = " + " ".join(f"{v:g}" for v in FIT_SUPPLIES) + " V, and the DC charge that matches it")
        for seed, fit in zip(a.seeds, fits):
            raw = rawfile.read(Path(a.rundir).resolve() / f"{a.corner}_seed{seed}" / "wake" / "wake.raw")
            cm = wake_common_mode(raw, (decks.POWERDOWN_NS + 1.0 + WAKE_PROBE_NS) * 1e-9)
            charge = equivalent_charge(cm, fit["cms"])
            print(f"  seed {seed}: " + " ".join(f"{x:.4f}" for x in cm) + " V; " +
                  " ".join(f"{1e9 * x:.2f}" for x in charge) + " nA")
        return
    # the fit and the check run two ngspice processes a draw, the drift study one
    cms, agrees = [], []
    with ThreadPoolExecutor(max_workers=1 if (a.fit or a.offsets) else PROCESSES) as pool:
        for out in pool.map(lambda s: study(a, s), a.seeds):
            lines = out[0] if a.fit else out
            print("\n".join(lines), flush=True)
            if a.fit:
                cms.append(out[1])
                agrees.append(out[2])
    if a.fit:
        print("\n".join(fitted_constants(cms, agrees, a.supplies)))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, rawfile.RawError, kit.KitError, OSError, ValueError) as e:
        sys.exit(f"drift: void run: {e}")
