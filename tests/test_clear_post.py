#==========================================================================
# test_clear_post.py   clear figures from known waveforms
#==========================================================================
import json
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import stimulus
from benches.post import clear, common
from tests.rawwriter import ROOT, write_raw

VDD = 1.2
MARKS = json.loads((ROOT / "benches" / "stim" / "clear.json").read_text())


def stored():
    return clear.stored_bits(MARKS)


def vectors(ns, cells_of, wl_of, pslp_ns=150.0):
    """Raw vectors: SLEEP up at 1 ns until the marked fall, VVDD falling, the wordlines from wl_of(ns),
    each cell's (q, qb) from cells_of(r, c, ns)."""
    fall = MARKS["sleep_fall_ns"]
    v = {"time": ns * 1e-9,
         "v(sleep)": np.where((ns > 1.0) & (ns < fall), VDD, 0.0),
         "v(xdut.vvdd)": np.where(ns < 10.0, VDD, np.where(ns < fall + 100.0, 0.0, VDD)),
         "v(xdut.xpsw.pslp)": np.where((ns > pslp_ns) & (ns < fall), VDD, 0.0)}
    for r in range(16):
        v[f"v(xdut.wl{r})"] = wl_of(ns)
        for c in range(16):
            q, qb = cells_of(r, c, ns)
            v[f"v(xdut.xarr.xr{r}c{c}_q)"], v[f"v(xdut.xarr.xr{r}c{c}_qb)"] = q, qb
    return v


def time_axis():
    return np.unique(np.concatenate([np.arange(0.0, 200.0, 0.1), np.arange(200.0, MARKS["stop_ns"] + 0.5, 1.0)]))


def test_clear_stored_cells_counts_only_stored_values_that_differ_from_the_reference():
    s = stored()
    reference = 1 - s                    # the plain wake: every cell the other way
    cleared = reference.copy()
    cleared[0, :3] = s[0, :3]            # three cells keep the stored bit
    assert clear.clear_stored_cells(cleared, reference, s) == 3
    assert clear.clear_stored_cells(reference, reference, s) == 0
    # a cell that differs from the reference but not toward the stored bit does not count
    assert clear.clear_stored_cells(1 - s, s, s) == 0


def test_clear_timing_of_a_known_pulse(tmp_path):
    # wordlines up from 40 to 100 ns; every node falls to 0 by 42 ns; the switch opens at 150 ns
    ns = time_axis()
    wl = np.interp(ns, [0, 40, 40.2, 100, 110, 1e9], [0, 0, VDD, VDD, 0, 0])
    def cells(r, c, t):
        return np.interp(t, [0, 40, 42, 1e9], [VDD if (r + c) % 2 else 0.0, 0.3, 0.0, 0.0]), np.zeros_like(t)
    write_raw(tmp_path / "x.raw", vectors(ns, cells, lambda t: wl))
    from benches.post import rawfile
    f = clear.clear_timing(rawfile.read(tmp_path / "x.raw"), VDD)
    t_sleep = 1.0 + 0.5 * 0.1           # the sampled SLEEP crosses VDD/2 halfway between 1.0 and 1.1 ns
    assert f["clear_ns"] == pytest.approx(105.0 - t_sleep, abs=0.05)
    assert f["clear_nodes_ns"] == pytest.approx(42.0 - 0.002 - t_sleep, abs=0.05)
    assert f["clear_node_max_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["clear_psw_off_ns"] == pytest.approx(150.05 - t_sleep, abs=0.1)


def test_no_wordline_pulse_voids_the_run(tmp_path):
    ns = time_axis()
    write_raw(tmp_path / "x.raw", vectors(ns, lambda r, c, t: (np.zeros_like(t), np.zeros_like(t)),
                                          lambda t: np.zeros_like(t)))
    from benches.post import rawfile
    with pytest.raises(common.MeasureError):
        clear.clear_timing(rawfile.read(tmp_path / "x.raw"), VDD)


def test_the_bench_runs_to_the_marked_stop_and_powers_down_for_the_count():
    deck = (ROOT / "benches" / "clear.sp").read_text()
    stop = float(re.search(r"^\.tran\s+\S+\s+([0-9.]+)n", deck, re.M).group(1))
    assert stop == pytest.approx(MARKS["stop_ns"])
    assert MARKS["sleep_fall_ns"] - MARKS["powerdown_entry_ns"] == pytest.approx(stimulus.POWERDOWN_MIN_NS)


def test_the_awake_state_covers_every_node_of_the_defined_power_down():
    down = stimulus.powerdown_ic()
    awake = stimulus.awake_state(stimulus.checkerboard)
    assert set(down) <= set(awake)
    assert awake["xdut.xarr.xr0c1_q"] == "vdd" and awake["xdut.xarr.xr1c0_q"] == "vdd"
    assert awake["xdut.xarr.xr0c0_q"] == "0"
