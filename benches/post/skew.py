#==========================================================================
# skew.py   figures of the skew bench
#==========================================================================
"""python3 -m benches.post.skew    (the bench's post step; reads $SIGNOFF_DIR/skew.raw)

Kept: a cell whose reads after the two tilted wakes agree (mask bit 1), one read a pass (architecture, Skew
test). The split is VVDDR - VVDD at each cell's decision, the moment its |v(q) - v(qb)| first exceeds
DECIDED_MV after the SLEEP fall; the array's spread is the range of that split over the 256 cells.
"""
import numpy as np

from . import common, rawfile
from .common import NS, ROWS, COLS
from .. import stimulus

#--------------------------------------------------------------------------
# Limits of the measures
#--------------------------------------------------------------------------
DECIDED_MV = 100.0      # a cell has decided once its nodes are this far apart: about 0.1 V is several times
#                         the split, so the tilt no longer moves it (R27)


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


def split_at_decision(raw, wake_ns, end_ns, what):
    """16 x 16 array of VVDDR - VVDD (mV) at each cell's decision in the wake [wake_ns, end_ns]."""
    time = raw["time"]
    inside = (time >= wake_ns * NS) & (time <= end_ns * NS)
    t = time[inside]
    split = (rawfile.vector(raw, "xdut.vvddr") - rawfile.vector(raw, "xdut.vvdd"))[inside]
    out = np.zeros((ROWS, COLS))
    for r in range(ROWS):
        for c in range(COLS):
            q, qb = common.cell_nodes(r, c)
            d = np.abs(rawfile.vector(raw, q) - rawfile.vector(raw, qb))[inside]
            k = np.nonzero(d > DECIDED_MV * 1e-3)[0]
            if not len(k):
                raise common.MeasureError(f"{what}: cell r{r}c{c} never decided")
            out[r, c] = split[k[0]] * 1e3
    return out


#--------------------------------------------------------------------------
# Figures
#--------------------------------------------------------------------------
def measure():
    m, supply, raw, figures = common.macro_run("skew")
    reads = {}
    read_errors = 0
    splits = []
    for k, name in enumerate(("pass1", "pass2"), start=1):
        after = resolved_cells(raw, m[f"{name}_snapshot_ns"], supply, f"{name} after the wake")
        reads[name] = read_rows(raw, m[f"{name}_q_ns"], supply)
        read_errors += int(np.sum(reads[name] != after))
        s = split_at_decision(raw, m[f"{name}_wake_ns"], m[f"{name}_snapshot_ns"], name)
        figures[f"split{k}_mv"] = float(np.median(s))
        figures[f"split{k}_spread_mv"] = float(np.ptp(s))
        splits.append(s)
    # Pass 2 wakes from the power-down that the macro itself entered: its state just before the wake
    g_vvdd, g_q = common.guards(raw, m["pass2_wake_ns"])
    figures["pass2_pd_vvdd_mv"] = g_vvdd
    figures["pass2_pd_qdiff_mv"] = g_q
    kept = reads["pass1"] == reads["pass2"]
    figures["kept_pct"] = 100.0 * float(np.mean(kept))
    figures["ones1_pct"] = 100.0 * float(np.mean(reads["pass1"]))
    figures["ones2_pct"] = 100.0 * float(np.mean(reads["pass2"]))
    figures["read_errors"] = read_errors
    figures["split_mv"] = 0.5 * (figures["split2_mv"] - figures["split1_mv"])
    figures["split_spread_mv"] = max(figures["split1_spread_mv"], figures["split2_spread_mv"])
    design = stimulus.TILT_CODE * stimulus.TILT_STEP_MV
    figures["split_error_pct"] = 100.0 * max(abs(-figures["split1_mv"] - design),
                                             abs(figures["split2_mv"] - design)) / design
    mask = "".join(f"{common.hexword(kept[r].astype(int)):04x}" for r in range(ROWS))
    values = "".join(f"{common.hexword(reads['pass1'][r]):04x}" for r in range(ROWS))
    return figures, [f"mask: {mask}  (rows 0 to 15; bit c is column c)",
                     f"pass 1 reads: {values}"]


if __name__ == "__main__":
    common.main(measure)
