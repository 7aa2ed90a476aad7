#!/usr/bin/env python3
#==========================================================================
# plots.py   datasheet plots from recorded runs
#==========================================================================
"""python3 doc/plots.py --startup RAW [--sweep doc/skew_sweep.md] [--error-rate JSON] [--out doc/plots]

Every plot is drawn from a recorded run, and nothing here simulates.
"""
import argparse
import json
import re
import sys
import tomllib
from datetime import datetime
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
from matplotlib.colors import ListedColormap       # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.post import common, rawfile, startup  # noqa: E402
from benches.post.common import NS, ROWS, COLS    # noqa: E402

#--------------------------------------------------------------------------
# Figure format
#--------------------------------------------------------------------------
SIZE_IN = (6.0, 4.0)
DPI = 100                       # 600 x 400 px
MAX_BYTES = 60_000
FONT = 8
NOTE_FONT = 6.5
GENERATOR = "doc/plots.py (make plots)"
plt.rcParams.update({"font.size": FONT, "axes.titlesize": FONT + 1, "legend.fontsize": FONT - 1})

# Limits and targets
LIMITS = ROOT / "signoff" / "cavrix.limits.toml"
KEPT_TARGET = (60.0, 65.0)      # kept %, architecture, Budgets
ERROR_TARGET_PPM = 10.0         # error_ppm, architecture, Budgets
ENROLL = (1.2, 27)              # V, C: the enrollment point

# Wake window around the SLEEP fall
WAKE_BEFORE_NS = 50.0
WAKE_AFTER_NS = 450.0
SLEEP_MARK_NS = 2.0             # the raw's SLEEP fall must sit this close to the marks


class PlotError(Exception):
    """A plot that cannot be drawn from the run given."""


#--------------------------------------------------------------------------
# Runs
#--------------------------------------------------------------------------
def spec_limit(name, key):
    """The `key` (min or max) of spec row `name` in the locked limits."""
    if not LIMITS.exists():
        raise PlotError(f"{LIMITS}: the limits file is missing")
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == name and key in row:
            return float(row[key])
    raise PlotError(f"{LIMITS}: no {key} for spec row {name}")


def run_name(raw_path):
    """The run's name: a signoff run by its folder under signoff's, a design run by its folder."""
    folder = raw_path.resolve().parent
    for up in folder.parents:
        if (up / ".signoff").exists():
            return f"signoff sim, {folder.relative_to(up.parent)}"
    if folder.is_relative_to(ROOT):
        return f"design run, {folder.relative_to(ROOT)}"
    return f"design run, {Path(*folder.parts[-2:])}"


def run_netlist(raw_path):
    """'extracted array' or 'schematic', from the netlist that the run simulated."""
    folder = raw_path.parent
    cells, deck = folder / "cells.spice", folder / "run.sp"
    if cells.exists():
        text = cells.read_text(errors="replace")
        if re.search(r"^\* cavrix_array, extracted", text, re.M):
            return "extracted array"
        if re.search(r"^\.subckt cavrix_array\s", text, re.M | re.I):
            return "schematic"
    if deck.exists() and re.search(r"^\.include \S*/ip/cavrix_array\.spice", deck.read_text(), re.M):
        return "schematic"
    raise PlotError(f"{folder}: neither cells.spice nor run.sp shows which array netlist the run simulated")


def run_conditions(raw_path):
    """(corner text, supply in V) from the run's deck: its title line and its vdd parameter."""
    deck = raw_path.parent / "run.sp"
    if not deck.exists():
        raise PlotError(f"{deck}: the run's deck is missing")
    text = deck.read_text()
    vdd = re.search(r"^\.param vdd\s*=\s*([\d.eE+-]+)", text, re.M | re.I)
    if not vdd:
        raise PlotError(f"{deck}: no .param vdd")
    title = re.match(r"\*?\s*run at (.+)", text.splitlines()[0])
    return (title.group(1).strip() if title else "corner not stated"), float(vdd.group(1))


def run_date(raw_path):
    """The Date line of the raw's header."""
    with open(raw_path, "rb") as f:
        head = f.read(2000).decode("latin-1")
    m = re.search(r"^Date:\s*(.+)$", head, re.M)
    if not m:
        return "date not recorded"
    try:
        started = datetime.strptime(m.group(1).strip(), "%a %b %d %H:%M:%S %Y")
        return "started " + started.strftime("%Y-%m-%d %H:%M")
    except ValueError:
        return "started " + m.group(1).strip()


def startup_run(raw_path):
    """Raw data, stimulus marks, supply and the footnote of a recorded startup run."""
    raw_path = Path(raw_path)
    if not raw_path.exists():
        raise PlotError(f"{raw_path}: the startup raw file is missing (give a recorded startup run with "
                        "--startup or STARTUP_RAW=...)")
    corner, supply = run_conditions(raw_path)
    note = (f"Transistor run on the {run_netlist(raw_path)}, {corner}: {run_name(raw_path)}, "
            f"{run_date(raw_path)}. Drawn by {GENERATOR} from its startup.raw.")
    raw = rawfile.read(raw_path)
    marks = common.marks("startup")
    t_fall = rawfile.crossing(raw, "sleep", 0.5 * supply, 0.0, rising=False)
    if t_fall is None or abs(t_fall / NS - marks["sleep_fall_ns"]) > SLEEP_MARK_NS:
        raise PlotError(f"{raw_path}: SLEEP does not fall at {marks['sleep_fall_ns']} ns as "
                        "benches/stim/startup.json marks: the run used other stimulus")
    return raw, marks, supply, note


#--------------------------------------------------------------------------
# Output
#--------------------------------------------------------------------------
def save(fig, path, note):
    """Writes one PNG with its footnote; fails if it comes out over the size limit."""
    fig.text(0.01, 0.01, note, fontsize=NOTE_FONT, va="bottom", ha="left", color="0.25", wrap=True)
    path = path.resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None, "Description": note})
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over the {MAX_BYTES} of a datasheet plot")
    print(f"plot: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({size} bytes)")


def figure(bottom=0.2):
    fig, ax = plt.subplots(figsize=SIZE_IN)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=bottom)
    return fig, ax


#--------------------------------------------------------------------------
# Wake waveform
#--------------------------------------------------------------------------
def wake_cells(bits):
    """(row, col) of the first cell that woke to 1 and of the first that woke to 0, row by row."""
    cells = []
    for value in (1, 0):
        hits = np.argwhere(bits == value)
        if len(hits):
            cells.append(tuple(int(x) for x in hits[0]))
    return cells


def wake_waveform(raw_path, out):
    """VDD pin, VVDD, VDDP, HG and two cells' q and qb through the wake."""
    raw, marks, supply, note = startup_run(raw_path)
    t_fall = marks["sleep_fall_ns"] * NS
    wake = startup.wake_ns(raw, t_fall, supply, marks["snapshot_ns"] * NS)
    bits, _ = common.cell_states(raw, marks["snapshot_ns"] * NS, supply)
    t0, t1 = t_fall - WAKE_BEFORE_NS * NS, t_fall + WAKE_AFTER_NS * NS

    fig, ax = figure()
    traces = [("xdut.vvdd", "VVDD", "tab:blue", "-"), ("xdut.vddp", "VDDP", "tab:green", "-"),
              ("xdut.hg", "HG", "tab:purple", "-"), ("vdd", "VDD pin", "black", ":")]
    for name, label, colour, style in traces:
        ts, ys = rawfile.window(raw, name, t0, t1)
        ax.plot(ts / NS, ys, style, color=colour, lw=1.2, label=label, zorder=3 if name == "vdd" else 2)
    for (r, c), colour in zip(wake_cells(bits), ("tab:red", "tab:orange")):
        q, qb = common.cell_nodes(r, c)
        for node, style, label in ((q, "-", "q"), (qb, "--", "qb")):
            ts, ys = rawfile.window(raw, node, t0, t1)
            ax.plot(ts / NS, ys, style, color=colour, lw=0.9, label=f"r{r}c{c} {label}")
    ax.axvline(t_fall / NS, color="0.3", lw=0.6, ls=":")
    ax.axvline(t_fall / NS + wake, color="0.3", lw=0.6, ls=":")
    ax.text(t_fall / NS, 1.02 * supply, " SLEEP falls", fontsize=FONT - 1, va="bottom")
    ax.text(t_fall / NS + wake, 1.02 * supply, " VVDD at 95%", fontsize=FONT - 1, va="bottom")
    ax.set_xlim(t0 / NS, t1 / NS)
    ax.set_ylim(-0.05, 1.15 * supply)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("voltage (V)")
    ax.set_title(f"Wake: VVDD within 5% of VDD {wake:.1f} ns after SLEEP falls")
    ax.legend(loc="center right", ncol=2, frameon=False)
    ax.grid(alpha=0.3)
    save(fig, out, note)


#--------------------------------------------------------------------------
# Fingerprint map
#--------------------------------------------------------------------------
def fingerprint_map(raw_path, out):
    """The 16 x 16 start-up values at the snapshot, with each row's word as the readout prints it."""
    raw, marks, supply, note = startup_run(raw_path)
    bits, resolved = common.cell_states(raw, marks["snapshot_ns"] * NS, supply)

    fig, ax = plt.subplots(figsize=SIZE_IN)
    fig.subplots_adjust(left=0.08, right=0.80, top=0.91, bottom=0.19)
    ax.imshow(bits, cmap=ListedColormap(["#f2f2f2", "#1f4e79"]), vmin=0, vmax=1, origin="upper")
    ax.set_xticks(range(COLS))
    ax.set_yticks(range(ROWS))
    ax.set_xticks(np.arange(-0.5, COLS), minor=True)
    ax.set_yticks(np.arange(-0.5, ROWS), minor=True)
    ax.grid(which="minor", color="0.6", lw=0.4)
    ax.tick_params(which="minor", length=0)
    ax.tick_params(labelsize=FONT - 1.5)
    ax.set_xlabel("column")
    ax.set_ylabel("row")
    for r in range(ROWS):
        ax.text(COLS + 0.2, r, f"{common.hexword(bits[r]):04x}", va="center", family="monospace",
                fontsize=FONT - 1)
    for r, c in np.argwhere(~resolved):
        ax.text(c, r, "x", ha="center", va="center", color="tab:red", fontsize=FONT)
    ones = 100.0 * bits.sum() / bits.size
    unresolved = int((~resolved).sum())
    ax.set_title(f"Start-up values at {marks['snapshot_ns']:g} ns: ones {ones:.1f}% (dark = 1), "
                 f"{unresolved} unresolved", loc="left")
    fig.text(0.83, 0.5, "row words as the\nreadout prints them\n(bit c is column c)", fontsize=FONT - 1.5,
             va="center")
    save(fig, out, note)


#--------------------------------------------------------------------------
# Kept share against T_B
#--------------------------------------------------------------------------
def parse_sweep(text):
    """{'t_b', 'kept' {seed: %}, 'chosen', 'run', 'conditions', 'generator'} from the sweep record.

    The table is the one whose header starts with 'T_B (us)'; each 'seed N kept %' column gives a seed.
    A table that is missing, cut, ragged or holds a cell that is not a number fails.
    """
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\|\s*T_B \(us\)\s*\|", line)), None)
    if start is None:
        raise PlotError("no sweep table (a header starting '| T_B (us) |')")
    block = []
    for line in lines[start:]:
        if not line.strip().startswith("|"):
            break
        block.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    header = block[0]
    separator = block[1] if len(block) > 1 else []
    if len(block) < 3 or len(separator) != len(header) or not all(re.fullmatch(r":?-+:?", c) for c in separator):
        raise PlotError("the sweep table has no separator row that fits its header, or no data row")
    seeds = {int(m.group(1)): k for k, cell in enumerate(header)
             if (m := re.fullmatch(r"seed (\d+) kept %", cell))}
    if not seeds:
        raise PlotError("the sweep table has no 'seed N kept %' column")
    rows = []
    for n, cells in enumerate(block[2:], start=1):
        if len(cells) != len(header):
            raise PlotError(f"sweep table row {n}: {len(cells)} cells against {len(header)} in the header")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise PlotError(f"sweep table row {n}: a cell that is not a number in {cells}") from None
    table = np.array(rows)
    t_b = table[:, 0]
    if np.any(np.diff(t_b) <= 0):
        raise PlotError("sweep table: T_B does not rise from row to row")
    chosen = re.search(r"chosen T_B = ([\d.]+) us", text)
    run = re.search(r"Run folder: `([^`]+)`", text)
    conditions = re.search(r"\(((?:schematic|extracted)[^)]*)\)", text)
    if not run or not conditions:
        raise PlotError("the sweep record names no run folder or no netlist (schematic or extracted)")
    generator = re.search(r"Generated by `([^`]+)`", text)
    return {"t_b": t_b, "kept": {s: table[:, k] for s, k in sorted(seeds.items())},
            "chosen": float(chosen.group(1)) if chosen else None, "run": run.group(1),
            "conditions": conditions.group(1), "generator": generator.group(1) if generator else "not stated"}


def kept_vs_tb(sweep_path, out):
    """Kept share of each seed against T_B, with the limit and the target band."""
    sweep_path = Path(sweep_path).resolve()
    if not sweep_path.exists():
        raise PlotError(f"{sweep_path}: the sweep record is missing (make tb-sweep)")
    try:
        sweep = parse_sweep(sweep_path.read_text())
    except PlotError as e:
        raise PlotError(f"{sweep_path}: {e}") from None
    limit = spec_limit("kept_fraction", "min")
    name = sweep_path.relative_to(ROOT) if sweep_path.is_relative_to(ROOT) else sweep_path

    fig, ax = figure(bottom=0.19)
    ax.axhspan(*KEPT_TARGET, color="tab:green", alpha=0.15, lw=0,
               label=f"target {KEPT_TARGET[0]:g} to {KEPT_TARGET[1]:g}%")
    ax.axhline(limit, color="tab:red", lw=1.0, ls="--", label=f"limit {limit:g}%")
    for (seed, kept), marker in zip(sweep["kept"].items(), "os^v"):
        ax.plot(sweep["t_b"], kept, "-" + marker, ms=4, lw=1.2, label=f"seed {seed}")
    mean = np.mean(list(sweep["kept"].values()), axis=0)
    ax.plot(sweep["t_b"], mean, "--", color="0.45", lw=0.9, label="mean of the seeds")
    low = min(limit, min(k.min() for k in sweep["kept"].values()))
    high = max(KEPT_TARGET[1], max(k.max() for k in sweep["kept"].values()))
    ax.set_ylim(low - 8, high + 8)
    if sweep["chosen"] is not None:
        ax.axvline(sweep["chosen"], color="0.3", lw=0.6, ls=":")
        ax.text(sweep["chosen"], low - 6, f"chosen T_B = {sweep['chosen']:g} us ", fontsize=FONT - 1,
                va="bottom", ha="right")
    ax.set_xlabel("T_B (us)")
    ax.set_ylabel("kept (% of 256 cells)")
    ax.set_title("Cells kept by the skew test against the bleed time T_B")
    ax.legend(loc="upper left", frameon=False)
    ax.grid(alpha=0.3)
    note = (f"Transistor runs on the {sweep['conditions']}: {sweep['generator']}, run folder {sweep['run']}. "
            f"Drawn by {GENERATOR} from the table of {name}.")
    save(fig, out, note)


#--------------------------------------------------------------------------
# Error rate against supply and temperature
#--------------------------------------------------------------------------
def read_error_rate(path):
    """Points of the model's error rate, from the JSON file the model writes.

    Format:
        {"run": "signoff sim, cavrix.sim.model/spec/model/tt_sample_1 (tt)",
         "points": [{"vdd": 1.08, "temp": -20, "error_ppm": 3.1},
                    {"vdd": 1.2,  "temp": 27,  "error_ppm": 0.4}, ...]}
    run names the model run that wrote the file; vdd is the supply in V, temp the temperature in C, and
    error_ppm the mean error rate of the kept bits at that point, in ppm, against the values enrolled at
    27 C and 1.2 V.
    """
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise PlotError(f"{path}: not JSON ({e})") from None
    if not isinstance(data, dict) or not isinstance(data.get("run"), str) or not data.get("points"):
        raise PlotError(f"{path}: needs a 'run' string and a list of 'points'")
    points = []
    for n, p in enumerate(data["points"]):
        try:
            vdd, temp, ppm = float(p["vdd"]), float(p["temp"]), float(p["error_ppm"])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: point {n} needs numbers vdd, temp and error_ppm") from None
        if not (np.isfinite(ppm) and ppm >= 0):
            raise PlotError(f"{path}: point {n} has error_ppm {p['error_ppm']}")
        points.append((vdd, temp, ppm))
    return data["run"], points


def error_rate(json_path, out):
    """error_ppm at each supply, one line a temperature, with the limit and the target."""
    run, points = read_error_rate(json_path)
    limit = spec_limit("masked_error_rate", "max")

    fig, ax = figure()
    for temp in sorted({t for _, t, _ in points}):
        line = sorted((v, e) for v, t, e in points if t == temp)
        ax.plot([v for v, _ in line], [e for _, e in line], "-o", ms=4, lw=1.2, label=f"{temp:g} C")
    ax.axhline(limit, color="tab:red", lw=1.0, ls="--", label=f"limit {limit:g} ppm")
    ax.axhline(ERROR_TARGET_PPM, color="tab:green", lw=1.0, ls=":", label=f"target {ERROR_TARGET_PPM:g} ppm")
    if all(e > 0 for _, _, e in points):
        ax.set_yscale("log")
    ax.set_xlabel("supply (V)")
    ax.set_ylabel("mean error rate of kept bits (ppm)")
    ax.set_title(f"Masked error rate, enrolled at {ENROLL[1]} C and {ENROLL[0]} V")
    ax.legend(loc="best", frameon=False)
    ax.grid(alpha=0.3, which="both")
    note = f"Model: {run}. Drawn by {GENERATOR} from {Path(json_path).name}."
    save(fig, out, note)


#--------------------------------------------------------------------------
# Main
#--------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--startup", required=True, help="startup.raw of a recorded startup run")
    ap.add_argument("--sweep", default=str(ROOT / "doc" / "skew_sweep.md"))
    ap.add_argument("--error-rate", default=str(ROOT / "build" / "model" / "error_rate.json"))
    ap.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    a = ap.parse_args()
    out = Path(a.out)
    try:
        wake_waveform(a.startup, out / "wake.png")
        fingerprint_map(a.startup, out / "fingerprint.png")
        kept_vs_tb(a.sweep, out / "kept_vs_tb.png")
        if Path(a.error_rate).exists():
            error_rate(a.error_rate, out / "error_rate.png")
        else:
            print(f"plot skipped: error_rate.png, the model's output {a.error_rate} is missing "
                  "(the model is not built)")
        layout = ROOT / "layout" / "cavrix_array.png"
        if not layout.exists():
            raise PlotError(f"{layout}: the layout plot is missing (make layout)")
        print(f"plot: {layout.relative_to(ROOT)} (make layout), used as it is")
    except (PlotError, common.MeasureError, rawfile.RawError) as e:
        sys.exit(f"plots: {e}")


if __name__ == "__main__":
    main()
