#==============================================================================
# array_startup.py   figures of the array start-up bench
#==============================================================================
import numpy as np

from . import common, rawfile
from .common import NS, MeasureError

#------------------------------------------------------------------------------
# Sample times (ns), as benches/array_startup.sp ramps the supply
#------------------------------------------------------------------------------
RAMP_START_NS = 50.0
SETTLED_NS = 290.0


def resolve_ns(raw, supply):
    """Latest time, after the ramp starts, at which a cell's |q - qb| first reaches half the supply;
    the run's end for a cell that never does."""
    time = raw["time"]
    latest = time[-1]
    last = 0.0
    for r in range(common.ROWS):
        for c in range(common.COLS):
            q, qb = common.cell_nodes(r, c)
            split = np.abs(rawfile.vector(raw, q) - rawfile.vector(raw, qb))
            hits = np.nonzero(split >= 0.5 * supply)[0]
            last = max(last, time[hits[0]] if len(hits) else latest)
    return last / NS - RAMP_START_NS


def measure():
    supply = common.vdd()
    raw = rawfile.read(common.run_dir() / "array_startup.raw")
    guard = float(np.max(np.abs(common.cell_diff(raw, (RAMP_START_NS - 1.0) * NS)))) * 1e3
    if guard >= common.GUARD_MV:
        raise MeasureError(f"largest |q-qb| before the ramp is {guard:.3f} mV: the array did not start at rest")
    vvdd = rawfile.at(raw, "xdut.vvdd", SETTLED_NS * NS)
    if abs(vvdd - supply) > 0.01 * supply:
        raise MeasureError(f"VVDD is {vvdd:.3f} V at {SETTLED_NS} ns, not the supply {supply} V")
    split = np.abs(common.cell_diff(raw, SETTLED_NS * NS))
    bits, resolved = common.cell_states(raw, SETTLED_NS * NS, supply)
    figures = {
        "guard_qdiff_mv": guard,
        "unresolved_cells": int(np.sum(~resolved)),
        "min_split_pct": 100.0 * float(np.min(split)) / supply,
        "ones_pct": 100.0 * float(np.mean(bits)),
        "resolve_ns": resolve_ns(raw, supply),
    }
    return figures, []


if __name__ == "__main__":
    common.main(measure)
