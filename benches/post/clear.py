# =========================================================================
# clear.py   figures of the clear bench
# =========================================================================
"""Flash clear of the clear bench: cells that keep the stored data, the clear time, the reference's guards."""
import numpy as np

from . import common, rawfile
from .common import NS, ROWS, COLS, MeasureError

PHASES = ("entry and clear", "power-down", "wake", "wake wait")   # ends: 600 ns, the SLEEP fall, 800 ns later
NODE_MV = 1.0             # every storage node within 1 mV of VSS before the wordlines fall (architecture, Operation)
WL_FRACTION = 0.5         # a wordline is up or down at half the supply


def stored_bits(m):
    """16 x 16 bits of the stored checkerboard: bit c of row r's word."""
    return np.array([[(word >> c) & 1 for c in range(COLS)] for word in m["stored"]])


def node_max(raw):
    """Per time point, the largest |v| of the 512 storage nodes (V)."""
    nodes = [n for r in range(ROWS) for c in range(COLS) for n in common.cell_nodes(r, c)]
    return np.max(np.abs([rawfile.vector(raw, n) for n in nodes]), axis=0)


def wordlines(raw):
    """(lowest, highest) wordline per time point (V)."""
    wl = np.array([rawfile.vector(raw, f"xdut.wl{r}") for r in range(ROWS)])
    return wl.min(axis=0), wl.max(axis=0)


def first_crossing(t, y, level, t0, rising):
    """First time at or after t0 at which y crosses level in the given direction (interpolated), or None."""
    sel = np.nonzero(t >= t0)[0]
    ys = y[sel]
    hit = ys >= level if rising else ys <= level
    if not len(sel) or not hit.any():
        return None
    k = int(np.argmax(hit))
    if k == 0:
        return float(t[sel[0]])
    a, b = sel[k - 1], sel[k]
    return float(t[a] + (level - y[a]) * (t[b] - t[a]) / (y[b] - y[a]))


def clear_timing(raw, supply):
    """Figures of the clear at the power-down entry, in ns from SLEEP rising and in mV."""
    t = raw["time"]
    t_sleep = rawfile.crossing(raw, "sleep", 0.5 * supply, 0.0, rising=True)
    if t_sleep is None:
        raise MeasureError("SLEEP never rose")
    low, high = wordlines(raw)
    t_up = first_crossing(t, low, WL_FRACTION * supply, t_sleep, rising=True)
    if t_up is None:
        raise MeasureError("the wordlines never all rose after SLEEP: no flash clear")
    t_top = first_crossing(t, low, 0.9 * supply, t_up, rising=True)
    t_fall = first_crossing(t, high, WL_FRACTION * supply, t_top, rising=False) if t_top is not None else None
    if t_fall is None:
        raise MeasureError("the wordlines never reached 90% of VDD and fell after the flash clear")
    nodes = node_max(raw)
    t_nodes = first_crossing(t, nodes, NODE_MV * 1e-3, t_up, rising=False)
    # the nodes 2 ns before the wordlines start to fall, and VDDP's switch-off after they have
    t_start = first_crossing(t, high, 0.9 * supply, t_top, rising=False)
    t_pslp = rawfile.crossing(raw, "xdut.xpsw.pslp", 0.5 * supply, t_fall, rising=True)
    if t_start is None or t_pslp is None:
        raise MeasureError("the wordlines' fall or the periphery switch-off is missing")
    return {
        "clear_ns": (t_fall - t_sleep) / NS,
        "clear_nodes_ns": (t_nodes - t_sleep) / NS if t_nodes is not None and t_nodes < t_fall else float("nan"),
        "clear_node_max_mv": float(np.interp(max(t_top, t_start - 2 * NS), t, nodes)) * 1e3,
        "clear_vvdd_wl_up_mv": rawfile.at(raw, "xdut.vvdd", t_up) * 1e3,
        "clear_wl_at_psw_off_mv": float(np.interp(t_pslp, t, high)) * 1e3,
        "clear_psw_off_ns": (t_pslp - t_sleep) / NS,
    }


def phase_points(raw, m):
    """Time points of each phase of a run: the entry and clear, the power-down, the wake, the wake wait."""
    t = raw["time"] / NS
    fall, stop = m["sleep_fall_ns"], m["stop_ns"]
    ends = [0.0, 600.0, fall, fall + 800.0, stop + 1.0]
    return {name: int(np.sum((t > a) & (t <= b))) for name, a, b in zip(PHASES, ends[:-1], ends[1:])}


def snapshot(raw, m, supply, name):
    """Bits of every cell at the snapshot after the SLEEP fall; an unresolved cell voids the run."""
    bits, resolved = common.cell_states(raw, m["snapshot_ns"] * NS, supply)
    if not resolved.all():
        raise MeasureError(f"{name}: {int((~resolved).sum())} cells unresolved 1 us after the wake")
    return bits


def clear_stored_cells(cleared, reference, stored):
    """Cells whose value after the cleared run's wake is the stored bit and not the reference's value."""
    return int(np.sum((cleared == stored) & (cleared != reference)))


def measure():
    """Figures and notes of one clear run: the cleared run and its reference of the same draw."""
    m = common.marks("clear")
    supply = common.vdd()
    raw = rawfile.read(common.run_dir() / "clear.raw")
    ref = rawfile.read(common.run_dir() / "clear_ref.raw")
    g_vvdd, g_q = common.guards(ref, m["sleep_fall_ns"])
    if g_vvdd >= common.GUARD_MV or g_q >= common.GUARD_MV:
        raise MeasureError(f"reference guard tripped before wake: VVDD {g_vvdd:.3f} mV, largest |q-qb| "
                           f"{g_q:.3f} mV: the reference did not start from the defined power-down")
    figures = {"guard_vvdd_mv": g_vvdd, "guard_qdiff_mv": g_q}
    figures.update(clear_timing(raw, supply))
    c_vvdd, c_q = common.guards(raw, m["sleep_fall_ns"])
    figures["cleared_vvdd_mv"], figures["cleared_qdiff_mv"] = c_vvdd, c_q
    stored = stored_bits(m)
    cleared = snapshot(raw, m, supply, "cleared run")
    reference = snapshot(ref, m, supply, "reference run")
    # the wake as before: every wordline held at VSS while VDDP comes up and VVDD ramps
    low, high = wordlines(ref)
    ts = ref["time"]
    window = (ts >= m["sleep_fall_ns"] * NS) & (ts <= m["snapshot_ns"] * NS)
    figures["wake_wl_max_mv"] = float(np.max(high[window])) * 1e3
    figures["ones_pct"] = 100.0 * float(np.mean(reference))
    figures["clear_stored_cells"] = clear_stored_cells(cleared, reference, stored)
    figures["clear_differ_cells"] = int(np.sum(cleared != reference))
    notes = [f"time points, {name} run: " + ", ".join(f"{k} {v}" for k, v in phase_points(r, m).items())
             for name, r in (("cleared", raw), ("reference", ref))]
    notes += ["reference: " + " ".join(f"{common.hexword(reference[r]):04x}" for r in range(ROWS)),
             "cleared:   " + " ".join(f"{common.hexword(cleared[r]):04x}" for r in range(ROWS))]
    return figures, notes


if __name__ == "__main__":
    common.main(measure)
