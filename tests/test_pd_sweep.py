#==========================================================================
# test_pd_sweep.py   clear time of the power-down sweep
#==========================================================================
import numpy as np
import pytest

from benches import pd_sweep, stimulus
from benches.post import common, rawfile
from tests.rawwriter import write_raw

MARKS = {"powerdown_entry_ns": 10.0}


def vectors(t, vvdd, slow):
    """A raw file's vectors: VVDD, cell r3c5 with q - qb = slow, every other cell at 0."""
    v = {"time": t, "v(xdut.vvdd)": vvdd}
    for r in range(common.ROWS):
        for c in range(common.COLS):
            q, qb = common.cell_nodes(r, c)
            v[f"v({q})"] = slow if (r, c) == (3, 5) else np.zeros_like(t)
            v[f"v({qb})"] = np.zeros_like(t)
    return v


def test_clear_time_of_a_known_decay(tmp_path):
    # VVDD falls linearly to 0 by 30 ns; cell r3c5 falls from 10 mV at 10 ns to 0 at 110 ns, so it is below
    # 1 mV from 100 ns on: 90 ns after the BLEED rise at 10 ns.
    t = np.linspace(0.0, 200e-9, 201)
    vvdd = np.clip(1.2 * (30e-9 - t) / 20e-9, 0.0, 1.2)
    slow = np.clip(0.010 * (110e-9 - t) / 100e-9, 0.0, None)
    write_raw(tmp_path / "pd.raw", vectors(t, vvdd, slow))
    r = pd_sweep.clear(tmp_path / "pd.raw", MARKS)
    assert r["qdiff_us"] == pytest.approx(0.090, abs=1e-6)
    assert r["vvdd_us"] == pytest.approx(20e-3 * (1 - 1e-3 / 1.2), abs=1e-6)
    assert r["clear_us"] == pytest.approx(0.090, abs=1e-6)
    assert r["cell"] == (3, 5)


def test_clear_time_is_after_the_last_excursion():
    t = np.arange(0.0, 10.0)
    y = np.array([5.0, 0.5, 0.5, 3.0, 3.0, 0.2, 0.2, 0.2, 0.2, 0.2]) * 1e-3
    assert pd_sweep.clear_time(t, y, 0.0) == pytest.approx(4.0 + 2.0 / 2.8)


def test_a_residue_above_the_guard_at_the_end_fails():
    t = np.arange(0.0, 10.0)
    with pytest.raises(common.MeasureError):
        pd_sweep.clear_time(t, np.full(10, 1.5e-3), 0.0)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        pd_sweep.clear(tmp_path / "pd.raw", MARKS)


def test_pd_ticks_rounds_up_after_the_margin():
    assert pd_sweep.pd_ticks(127.3) == int(np.ceil(pd_sweep.MARGIN * 127.3))
    assert pd_sweep.pd_ticks(10.0) == int(pd_sweep.MARGIN * 10)


def test_sequence_starts_awake_enters_power_down_and_wakes_after_it():
    seq, m = stimulus.pd_sweep(50000.0, wake=True)
    rows = seq.write_vec("t").splitlines()[3:]
    assert rows[0].startswith("0.000n 0s") and rows[1].startswith(f"{stimulus.INPUT_DELAY_NS:.3f}n 1s")
    assert m["sleep_fall_ns"] == stimulus.INPUT_DELAY_NS + 50000.0
    assert rows[-1].startswith(f"{m['sleep_fall_ns']:.3f}n 0s")
    assert m["snapshot_ns"] == m["sleep_fall_ns"] + stimulus.CLEAR_SNAPSHOT_NS < m["stop_ns"]


def test_all_nodes_time_follows_the_slowest_node(tmp_path):
    # every |q - qb| is 0, but node q of r3c5 and its qb sit at -5 mV until 150 ns, then 0
    t = np.linspace(0.0, 200e-9, 201)
    v = vectors(t, np.zeros_like(t), np.zeros_like(t))
    kick = np.where(t < 150e-9, -0.005, 0.0)
    q, qb = common.cell_nodes(3, 5)
    v[f"v({q})"], v[f"v({qb})"] = kick, kick
    write_raw(tmp_path / "pd.raw", v)
    r = pd_sweep.clear(tmp_path / "pd.raw", MARKS)
    assert r["qdiff_us"] == pytest.approx(0.0, abs=2e-3)
    assert r["nodes_us"] == pytest.approx(0.140, abs=1.5e-3)
