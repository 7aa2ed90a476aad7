"""Figures of benches/skew.sp (architecture, Skew test; R2, R4): kept_pct, write_errors, kept_differs,
v_floor_mv and the largest lag of a high node behind VVDD at the floor, with the guard figures of R6.

    python3 -m benches.post.skew         (as the bench's post step; reads $SIGNOFF_DIR/skew.raw)

Kept: a cell that returns the same value after both passes (mask bit 1). kept_differs: kept cells whose kept
value differs from their fingerprint value. write_errors: bits of the write checks (all ones, all zeros) that
read wrong or whose cell does not hold the written value.
"""
import numpy as np

from . import common, rawfile
from .common import NS, ROWS, COLS


def read_rows(raw, times, supply):
    bits = np.zeros((ROWS, COLS), dtype=int)
    invalid = np.zeros((ROWS, COLS), dtype=bool)
    for r, tq in enumerate(times):
        b, valid = common.read_word_bits(raw, tq * NS, supply)
        bits[r] = b
        invalid[r] = ~valid
    return bits, invalid


def node_lag_mv(raw, t):
    """Largest lag of a cell's high node behind VVDD at time t: max over cells of max(q, qb) - VVDD (mV)."""
    vvdd = rawfile.at(raw, "xdut.vvdd", t)
    worst = -np.inf
    for r in range(ROWS):
        for c in range(COLS):
            q, qb = common.cell_nodes(r, c)
            worst = max(worst, max(rawfile.at(raw, q, t), rawfile.at(raw, qb, t)) - vvdd)
    return worst * 1e3


def measure():
    m, supply, raw, figures = common.macro_run("skew")

    finger, finger_bad = read_rows(raw, m["fingerprint_q_ns"], supply)
    passes = {}
    write_errors = 0
    for k, (name, value) in enumerate((("pass1", 1), ("pass2", 0)), start=1):
        wbits, wbad = read_rows(raw, m[f"{name}_write_q_ns"], supply)
        t_end_writes = (m[f"{name}_bleed_ns"][0] - 1.0) * NS
        cells, _ = common.cell_states(raw, t_end_writes, supply)
        write_errors += int(np.sum((wbits != value) | wbad | (cells != value)))
        bits, bad = read_rows(raw, m[f"{name}_q_ns"], supply)
        if np.any(bad):
            raise common.MeasureError(f"{name}: {int(np.sum(bad))} reads after the wake are not at a rail")
        passes[name] = bits
        t_floor = m[f"{name}_bleed_ns"][1] * NS
        figures[f"v_floor{k}_mv"] = rawfile.at(raw, "xdut.vvdd", t_floor) * 1e3
        figures[f"node_lag{k}_mv"] = node_lag_mv(raw, t_floor)
    if np.any(finger_bad):
        raise common.MeasureError("fingerprint reads not at a rail")
    kept = passes["pass1"] == passes["pass2"]
    figures["kept_pct"] = 100.0 * float(np.sum(kept)) / (ROWS * COLS)
    figures["turned1_pct"] = 100.0 * float(np.sum(passes["pass1"] == 0)) / (ROWS * COLS)
    figures["turned2_pct"] = 100.0 * float(np.sum(passes["pass2"] == 1)) / (ROWS * COLS)
    figures["write_errors"] = write_errors
    figures["kept_differs"] = int(np.sum(kept & (passes["pass1"] != finger)))
    figures["v_floor_mv"] = min(figures["v_floor1_mv"], figures["v_floor2_mv"])
    figures["node_lag_mv"] = max(figures["node_lag1_mv"], figures["node_lag2_mv"])
    mask = "".join(f"{common.hexword(kept[r].astype(int)):04x}" for r in range(ROWS))
    return figures, [f"mask: {mask}  (rows 0 to 15; bit c is column c)"]


if __name__ == "__main__":
    common.main(measure)
