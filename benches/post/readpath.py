# =========================================================================
# readpath.py   figures of the readpath bench
# =========================================================================
"""Wrong bits and the smallest bitline split of the readpath bench."""
import numpy as np

from . import common, rawfile
from .common import NS, COLS, MeasureError


def bitline_split_mv(raw, t_rise, supply):
    """|BL - BLB| of every column when SAE crosses half the supply after the rise at t_rise (mV)."""
    t_sense = rawfile.crossing(raw, "xdut.sae", 0.5 * supply, t_rise, rising=True, t1=t_rise + 5 * NS)
    if t_sense is None:
        raise MeasureError(f"SAE did not rise after the clock rise at {t_rise / NS:.1f} ns")
    split = [abs(rawfile.at(raw, f"xdut.bl{c}", t_sense) - rawfile.at(raw, f"xdut.blb{c}", t_sense))
             for c in range(COLS)]
    return np.array(split) * 1e3


def measure():
    """readpath_errors and split_min_mv of one readpath run."""
    m, supply, raw, figures = common.macro_run("readpath")
    errors = 0
    splits = []
    for data, t_rise, t_q in zip(m["read_data"], m["read_sense_ns"], m["read_q_ns"]):
        want = np.array([(data >> c) & 1 for c in range(COLS)])
        bits, valid = common.read_word_bits(raw, t_q * NS, supply)
        errors += int(np.sum((bits != want) | ~valid))
        splits.append(bitline_split_mv(raw, t_rise * NS, supply))
    figures["readpath_errors"] = errors
    figures["split_min_mv"] = float(np.min(splits))
    return figures, []


if __name__ == "__main__":
    common.main(measure)
