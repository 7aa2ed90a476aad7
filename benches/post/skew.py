#==========================================================================
# skew.py   figures of the skew bench
#==========================================================================
"""python3 -m benches.post.skew    (the bench's post step; reads $SIGNOFF_DIR/skew.raw)

Kept: a cell whose reads after the two wakes agree (mask bit 1). The fingerprint and the written states come
from the cell nodes (architecture, Benches).
"""
import numpy as np

from . import common, rawfile
from .common import NS, ROWS, COLS

#--------------------------------------------------------------------------
# Limits of the measures
#--------------------------------------------------------------------------
DESCENT_V = (0.9, 0.3)          # descent rate through the upper bleed
DESCENT_LOW_V = (0.3, 0.1)      # and below 0.3 V, where the cells begin to turn
BITLINES = ("xdut.bl0", "xdut.blb0", "xdut.bl15", "xdut.blb15")


def read_rows(raw, times, supply):
    """Bits of the 16 reads sampled at `times` (ns); raises MeasureError where Q is not at a rail."""
    bits = np.zeros((ROWS, COLS), dtype=int)
    for r, tq in enumerate(times):
        b, valid = common.read_word_bits(raw, tq * NS, supply)
        if not valid.all():
            raise common.MeasureError(f"read of row {r} at {tq:.1f} ns: Q not at a rail")
        bits[r] = b
    return bits


def resolved_cells(raw, t_ns, supply, what):
    bits, resolved = common.cell_states(raw, t_ns * NS, supply)
    if not resolved.all():
        raise common.MeasureError(f"{what}: {int((~resolved).sum())} cells unresolved at {t_ns:.1f} ns")
    return bits


def node_lag_mv(raw, t):
    """Largest lag of a cell's high node behind VVDD at time t: max over cells of max(q, qb) - VVDD (mV)."""
    vvdd = rawfile.at(raw, "xdut.vvdd", t)
    worst = -np.inf
    for r in range(ROWS):
        for c in range(COLS):
            q, qb = common.cell_nodes(r, c)
            worst = max(worst, max(rawfile.at(raw, q, t), rawfile.at(raw, qb, t)) - vvdd)
    return worst * 1e3


def crossing_s(time, v, level, start):
    """First time after `start` (s) at which v falls through level; MeasureError if it never does."""
    k = np.nonzero((time > start) & (v <= level))[0]
    if not len(k) or k[0] == 0:
        raise common.MeasureError(f"VVDD does not fall through {level} V in the bleed")
    i = k[0]
    return time[i - 1] + (level - v[i - 1]) * (time[i] - time[i - 1]) / (v[i] - v[i - 1])


def descent_mv_us(raw, start_s, levels):
    time, v = raw["time"], rawfile.vector(raw, "xdut.vvdd")
    t_high, t_low = (crossing_s(time, v, level, start_s) for level in levels)
    return (levels[0] - levels[1]) * 1e3 / ((t_low - t_high) * 1e6)


#--------------------------------------------------------------------------
# Figures
#--------------------------------------------------------------------------
def measure():
    m, supply, raw, figures = common.macro_run("skew")
    finger = resolved_cells(raw, m["snapshot_ns"], supply, "fingerprint")
    reads = {}
    write_errors = 0
    read_errors = 0
    for k, (name, value) in enumerate((("pass1", 1), ("pass2", 0)), start=1):
        written, resolved = common.cell_states(raw, m[f"{name}_written_ns"] * NS, supply)
        write_errors += int(np.sum((written != value) | ~resolved))
        after = resolved_cells(raw, m[f"{name}_snapshot_ns"], supply, f"{name} after the wake")
        reads[name] = read_rows(raw, m[f"{name}_q_ns"], supply)
        read_errors += int(np.sum(reads[name] != after))
        start, end = (t * NS for t in m[f"{name}_bleed_ns"])
        t_floor = end - 1.0 * NS
        figures[f"v_floor{k}_mv"] = rawfile.at(raw, "xdut.vvdd", t_floor) * 1e3
        figures[f"node_lag{k}_mv"] = node_lag_mv(raw, t_floor)
        figures[f"descent{k}_mv_us"] = descent_mv_us(raw, start, DESCENT_V)
        figures[f"descent_low{k}_mv_us"] = descent_mv_us(raw, start, DESCENT_LOW_V)
        figures[f"bitline_floor{k}_mv"] = max(rawfile.at(raw, b, t_floor) for b in BITLINES) * 1e3
    kept = reads["pass1"] == reads["pass2"]
    figures["kept_pct"] = 100.0 * float(np.mean(kept))
    figures["turned1_pct"] = 100.0 * float(np.mean(reads["pass1"] == 0))
    figures["turned2_pct"] = 100.0 * float(np.mean(reads["pass2"] == 1))
    figures["write_errors"] = write_errors
    figures["read_errors"] = read_errors
    figures["kept_differs"] = int(np.sum(kept & (reads["pass1"] != finger)))
    figures["v_floor_mv"] = min(figures["v_floor1_mv"], figures["v_floor2_mv"])
    figures["node_lag_mv"] = max(figures["node_lag1_mv"], figures["node_lag2_mv"])
    mask = "".join(f"{common.hexword(kept[r].astype(int)):04x}" for r in range(ROWS))
    values = "".join(f"{common.hexword(reads['pass1'][r]):04x}" for r in range(ROWS))
    return figures, [f"mask: {mask}  (rows 0 to 15; bit c is column c)",
                     f"pass 1 reads: {values}"]


if __name__ == "__main__":
    common.main(measure)
