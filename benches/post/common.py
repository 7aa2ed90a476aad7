# =========================================================================
# common.py   shared parts of the measurement scripts
# =========================================================================
"""Run data, stimulus marks, cell states, the R6 guards and figure printing."""
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile

ROOT = Path(__file__).resolve().parents[2]
ROWS = COLS = 16
NS = 1e-9
GUARD_MV = 1.0          # R6: VVDD and the largest |v(q)-v(qb)| just before wake must be below 1 mV


class MeasureError(Exception):
    """A measurement that cannot be made: the run is void."""


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set: run this through the bench's post step")
    return Path(d)


def marks(bench):
    path = ROOT / "benches" / "stim" / f"{bench}.json"
    if not path.exists():
        raise MeasureError(f"{path}: no stimulus marks (run python3 benches/stimulus.py)")
    return json.loads(path.read_text())


def vdd():
    v = os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(v)


def cell_nodes(r, c):
    """Storage nodes of cell r, c: the flat array's (and the extracted layout's) names."""
    return f"xdut.xarr.xr{r}c{c}_q", f"xdut.xarr.xr{r}c{c}_qb"


def cell_diff(raw, t):
    """16 x 16 array of v(q) - v(qb) at time t (seconds)."""
    d = np.zeros((ROWS, COLS))
    for r in range(ROWS):
        for c in range(COLS):
            q, qb = cell_nodes(r, c)
            d[r, c] = rawfile.at(raw, q, t) - rawfile.at(raw, qb, t)
    return d


def cell_states(raw, t, supply):
    """(bits, resolved): bit 1 where v(q) > v(qb); resolved where |v(q) - v(qb)| exceeds half the supply."""
    d = cell_diff(raw, t)
    return (d > 0).astype(int), np.abs(d) > 0.5 * supply


def read_word_bits(raw, t, supply):
    """(bits, valid) of Q0..Q15 at time t: valid where Q is within 10% of a rail."""
    vals = np.array([rawfile.at(raw, f"q{c}", t) for c in range(COLS)])
    bits = (vals > 0.5 * supply).astype(int)
    valid = (vals < 0.1 * supply) | (vals > 0.9 * supply)
    return bits, valid


def guards(raw, wake_ns):
    """R6 guard figures just before the wake at wake_ns: the VVDD level and the largest |q - qb|, in mV."""
    t = (wake_ns - 1.0) * NS
    g_vvdd = abs(rawfile.at(raw, "xdut.vvdd", t)) * 1e3
    g_q = float(np.max(np.abs(cell_diff(raw, t)))) * 1e3
    return g_vvdd, g_q


def macro_run(bench):
    """Marks, supply, raw data and R6 guard figures of a macro bench's run; a tripped guard voids it."""
    m = marks(bench)
    raw = rawfile.read(run_dir() / f"{bench}.raw")
    g_vvdd, g_q = guards(raw, m["sleep_fall_ns"])
    if g_vvdd >= GUARD_MV or g_q >= GUARD_MV:
        raise MeasureError(f"guard tripped before wake: VVDD {g_vvdd:.3f} mV, largest |q-qb| {g_q:.3f} mV "
                           f"(both must be below {GUARD_MV} mV): the deck did not start from the defined "
                           "power-down state")
    return m, vdd(), raw, {"guard_vvdd_mv": g_vvdd, "guard_qdiff_mv": g_q}


def hexword(bits_row):
    return sum(int(b) << c for c, b in enumerate(bits_row))


def format_figures(figures):
    """The lines `name = value`; raises MeasureError on a value that is not a finite number."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_, int, np.integer)):
            lines.append(f"{name} = {int(value)}")
            continue
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")
        lines.append(f"{name} = {value:.6g}")
    return lines


def emit(figures, notes=()):
    lines = list(notes) + format_figures(figures)
    print("\n".join(lines))


# Figures are printed only at the end: a run that fails part-way prints none and exits 1, so that signoff
# voids it.
def main(measure):
    """Runs measure() -> (figures, notes); on any failure prints the reason and exits 1 with no figure."""
    try:
        figures, notes = measure()
        emit(figures, notes)
    except (MeasureError, rawfile.RawError, KeyError, ValueError) as e:
        print(f"void run: {e}", file=sys.stderr)
        print(f"void run: {e}")
        sys.exit(1)
