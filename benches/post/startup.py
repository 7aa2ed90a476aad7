# =========================================================================
# startup.py   figures of the startup bench
# =========================================================================
"""Wake, readout, checkerboard, energy, guards and power-down entry of the startup bench."""
import numpy as np

from . import common, rawfile
from .common import NS, ROWS, COLS, MeasureError

WAKE_FRACTION = 0.95      # wake: VVDD within 5% of VDD (specification, wake_time)
GLITCH_FRACTION = 0.1     # an unaddressed wordline above 10% of VDD is a glitch (architecture, cavrix_decoder)
PD_VVDD_MV = 20.0         # power-down: VVDD below 20 mV (architecture, cavrix_bleed)
STRAPS_VDD = ["hdr", "bld", "tlt", "psw", "sa"]
STRAPS_VDDP = ["tim", "dec", "col", "sa"]


def supply_current(raw):
    """Current into the macro's VDD pin plus its IBIAS pin (A), both from the bench's monitors."""
    return -rawfile.vector(raw, "i(vsup)") + rawfile.vector(raw, "i(vmib)")


def energy_pj(raw, t0, t1, supply, current):
    """E = VDD * integral of I dt from t0 to t1 (pJ)."""
    time = raw["time"]
    inside = (time > t0) & (time < t1)
    ts = np.concatenate(([t0], time[inside], [t1]))
    ys = np.interp(ts, time, current)
    return supply * float(np.trapezoid(ys, ts)) * 1e12


def strap(raw, name, vddp=False):
    """Current of one cavrix_straps monitor, on VDD or on VDDP (A)."""
    return rawfile.vector(raw, f"i(v.xdut.xstraps.{'vmp' if vddp else 'vm'}_{name})")


def wake_ns(raw, t_sleep_fall, supply, t_limit):
    """SLEEP fall to VVDD within 5% of VDD (ns)."""
    t = rawfile.crossing(raw, "xdut.vvdd", WAKE_FRACTION * supply, t_sleep_fall, rising=True, t1=t_limit)
    if t is None:
        raise MeasureError("VVDD never came within 5% of VDD before the first access")
    return (t - t_sleep_fall) / NS


def glitches(raw, m, supply):
    """(cycle, wordline) pairs with an unaddressed wordline above 10% of VDD, and the largest level (mV)."""
    time = raw["time"]
    addressed = {round(rise): row for rise, row, _ in m["accesses"]}
    count = 0
    worst = 0.0
    rise = m["snapshot_ns"]
    while rise < m["checker_end_ns"]:
        # 2 ns after this rise to 2 ns after the next: a whole wordline pulse and its fall
        t0, t1 = (rise + 2.0) * NS, (rise + 22.0) * NS
        sel = (time >= t0) & (time < t1)
        for r in range(ROWS):
            if addressed.get(round(rise)) == r or not sel.any():
                continue
            peak = float(np.max(rawfile.vector(raw, f"xdut.wl{r}")[sel]))
            worst = max(worst, peak)
            if peak > GLITCH_FRACTION * supply:
                count += 1
        rise += 20.0
    return count, worst * 1e3


def measure():
    """Figures and notes of one startup run."""
    m, supply, raw, figures = common.macro_run("startup")
    notes = []

    t_fall = m["sleep_fall_ns"] * NS
    figures["wake_ns"] = wake_ns(raw, t_fall, supply, m["snapshot_ns"] * NS)

    # R7: snapshot of every cell at the end of the wake wait; reads compared with it; any later change counts.
    snap, resolved = common.cell_states(raw, m["snapshot_ns"] * NS, supply)
    after, _ = common.cell_states(raw, m["fingerprint_end_ns"] * NS, supply)
    read = np.zeros((ROWS, COLS), dtype=int)
    invalid = np.zeros((ROWS, COLS), dtype=bool)
    for r, tq in enumerate(m["fingerprint_q_ns"]):
        bits, valid = common.read_word_bits(raw, tq * NS, supply)
        read[r] = bits
        invalid[r] = ~valid
    wrong = (read != snap) | invalid | (after != snap) | ~resolved
    figures["read_errors"] = int(np.sum(wrong))
    figures["changed_cells"] = int(np.sum(after != snap))
    figures["unresolved_cells"] = int(np.sum(~resolved))
    figures["ones_pct"] = 100.0 * float(np.sum(snap)) / (ROWS * COLS)
    notes.append("fingerprint: " + " ".join(f"{common.hexword(read[r]):04x}" for r in range(ROWS))
                 + "  (rows 0 to 15; bit c is column c)")

    # Energy: VDD times the VDD and IBIAS pin currents, SLEEP fall to the last fingerprint read's evaluation.
    t0, t1 = (x * NS for x in m["energy_window_ns"])
    figures["energy_pj"] = energy_pj(raw, t0, t1, supply, supply_current(raw))
    vddp_total = sum(strap(raw, b, True) for b in STRAPS_VDDP)
    figures["energy_ibias_pj"] = energy_pj(raw, t0, t1, supply, rawfile.vector(raw, "i(vmib)"))
    figures["energy_header_array_pj"] = energy_pj(raw, t0, t1, supply, strap(raw, "hdr"))
    figures["energy_bleed_pj"] = energy_pj(raw, t0, t1, supply, strap(raw, "bld"))
    figures["energy_tilt_pj"] = energy_pj(raw, t0, t1, supply, strap(raw, "tlt"))
    figures["energy_psw_pj"] = energy_pj(raw, t0, t1, supply, strap(raw, "psw") - vddp_total)
    figures["energy_sa_iso_pj"] = energy_pj(raw, t0, t1, supply, strap(raw, "sa"))
    for b, name in zip(STRAPS_VDDP, ["timing", "decoder", "columns", "sa"]):
        figures[f"energy_{name}_pj"] = energy_pj(raw, t0, t1, supply, strap(raw, b, True))

    # Checkerboard: read bits against the written pattern, and cells that do not hold it.
    cells, _ = common.cell_states(raw, m["checker_end_ns"] * NS, supply)
    wrong_rw = np.zeros((ROWS, COLS), dtype=bool)
    for r, tq in enumerate(m["checker_q_ns"]):
        want = np.array([(m["checker_data"][r] >> c) & 1 for c in range(COLS)])
        bits, valid = common.read_word_bits(raw, tq * NS, supply)
        wrong_rw[r] = (bits != want) | ~valid | (cells[r] != want)
    figures["rw_errors"] = int(np.sum(wrong_rw))

    figures["wl_glitches"], figures["wl_glitch_max_mv"] = glitches(raw, m, supply)

    # Power-down from the awake state: VVDD below 20 mV within 200 ns of SLEEP rising.
    t_pd = m["powerdown_entry_ns"] * NS
    t_low = rawfile.crossing(raw, "xdut.vvdd", PD_VVDD_MV * 1e-3, t_pd, rising=False)
    if t_low is None:
        raise MeasureError("VVDD never fell below 20 mV after power-down entry")
    figures["pd_vvdd_ns"] = (t_low - t_pd) / NS

    # Break-before-make (architecture, States): the strong bleed (gate SBG) turns on only once HG is within
    # 0.1 V of VDD, and is off before HG starts to fall at the wake.
    vdd_pin = rawfile.at(raw, "vdd", t_pd)
    t_on = rawfile.crossing(raw, "xdut.xbld.sbg", 0.5 * supply, t_pd, rising=True)
    if t_on is None:
        raise MeasureError("the strong bleed never turned on after power-down entry")
    figures["bbm_hg_drop_mv"] = (vdd_pin - rawfile.at(raw, "xdut.hg", t_on)) * 1e3
    t_off = rawfile.crossing(raw, "xdut.xbld.sbg", 0.5 * supply, t_fall - 1 * NS, rising=False)
    t_hg = rawfile.crossing(raw, "xdut.hg", rawfile.at(raw, "vdd", t_fall) - 0.1, t_fall - 1 * NS, rising=False)
    if t_off is None or t_hg is None:
        raise MeasureError("the strong bleed or HG did not switch at the wake")
    figures["bbm_wake_lead_ns"] = (t_hg - t_off) / NS
    return figures, notes


if __name__ == "__main__":
    common.main(measure)
