# =========================================================================
# idle.py   figures of the idle bench
# =========================================================================
"""Powered-down current of the idle bench and each block's share."""
import numpy as np

from . import common, rawfile
from .common import NS, MeasureError
from .startup import STRAPS_VDDP, strap, supply_current


def average(raw, current, t0, t1):
    """Mean current over [t0, t1]: integral of I dt / (t1 - t0)."""
    time = raw["time"]
    inside = (time > t0) & (time < t1)
    ts = np.concatenate(([t0], time[inside], [t1]))
    ys = np.interp(ts, time, current)
    return float(np.trapezoid(ys, ts)) / (t1 - t0)


def measure():
    """i_pd_na, the VDD and IBIAS pin currents, and each block's share, over the marked average."""
    m = common.marks("idle")
    raw = rawfile.read(common.run_dir() / "idle.raw")
    t0, t1 = (x * NS for x in m["average_ns"])
    if t0 < 2000 * NS:
        raise MeasureError("the average must start at least 2 us into power-down")
    na = 1e9
    periphery = sum(strap(raw, b, True) for b in STRAPS_VDDP)
    # header with the array behind it, bleed, tilt, the switch's always-on logic, leakage through the switch into
    # the gated blocks, the Q isolation gates, the IBIAS pin: they sum to the total
    shares = {
        "i_header_na": strap(raw, "hdr"),
        "i_bleed_na": strap(raw, "bld"),
        "i_tilt_na": strap(raw, "tlt"),
        "i_psw_logic_na": strap(raw, "psw") - periphery,
        "i_periphery_na": periphery,
        "i_sa_iso_na": strap(raw, "sa"),
        "i_ibias_na": rawfile.vector(raw, "i(vmib)"),
    }
    figures = {"i_pd_na": average(raw, supply_current(raw), t0, t1) * na}
    for name, current in shares.items():
        figures[name] = average(raw, current, t0, t1) * na
    return figures, []


if __name__ == "__main__":
    common.main(measure)
