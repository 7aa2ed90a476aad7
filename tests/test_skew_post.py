#==========================================================================
# test_skew_post.py   skew figures from a known waveform
#==========================================================================
import json
import sys
from pathlib import Path

import numpy as np
import pytest

import rawwriter

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.post import common  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
RATE_V_US = 0.010               # bleed descent, 10 mV/us
FLOOR_V = 0.025


def vvdd_of(ns, m):
    """Ramps up at each wake, descends at RATE_V_US in each bleed to FLOOR_V."""
    v = np.where(ns < m["sleep_fall_ns"], 0.0, np.clip((ns - m["sleep_fall_ns"]) / 300.0, 0, 1) * VDD)
    for name in ("pass1", "pass2"):
        start, end = m[f"{name}_bleed_ns"]
        bleed = (ns >= start) & (ns < end)
        v = np.where(bleed, np.maximum(VDD - RATE_V_US * (ns - start) / 1000.0, FLOOR_V), v)
        wake = ns >= end
        v = np.where(wake & (ns < end + 300), FLOOR_V + (VDD - FLOOR_V) * (ns - end) / 300.0, v)
    return v


def synthetic_skew(finger, pass1, pass2, unreadable=False):
    m = json.loads((ROOT / "benches" / "stim" / "skew.json").read_text())
    marks = sorted([0.0, m["stop_ns"]] + [t for k, t in m.items() if k.endswith("_ns") and np.isscalar(t)]
                   + sum((m[f"{n}_bleed_ns"] for n in ("pass1", "pass2")), []))
    ns = np.unique(np.concatenate([np.arange(a, b, 0.5 if b - a < 5000 else 100.0)
                                   for a, b in zip(marks[:-1], marks[1:])] + [[m["stop_ns"]]]))
    v = {"time": ns * 1e-9, "v(xdut.vvdd)": vvdd_of(ns, m), "v(vdd)": np.full_like(ns, VDD)}
    b1, b2 = m["pass1_bleed_ns"], m["pass2_bleed_ns"]
    for r in range(16):
        for c in range(16):
            value = np.zeros_like(ns)
            value = np.where(ns > 450, finger[r, c], value)
            value = np.where(ns > 1300, 1, value)
            value = np.where(ns > b1[1] + 200, pass1[r, c], value)
            value = np.where(ns > b1[1] + 1400, 0, value)
            value = np.where(ns > b2[1] + 200, pass2[r, c], value)
            # the high node follows VVDD in each bleed, and at the floor
            high = np.where((ns > 450), v["v(xdut.vvdd)"], 0.0)
            q, qb = common.cell_nodes(r, c)
            v[f"v({q})"] = np.where(value == 1, high, 0.0)
            v[f"v({qb})"] = np.where(value == 0, high, 0.0)
    for c in range(16):
        qc = np.zeros_like(ns)
        for name, bits in (("pass1", pass1), ("pass2", pass2)):
            for r, tq in enumerate(m[f"{name}_q_ns"]):
                qc = np.where((ns >= tq - 2) & (ns < tq + 18), VDD * bits[r, c], qc)
        if unreadable and c == 3:
            qc = np.where((ns >= m["pass2_q_ns"][5] - 2) & (ns < m["pass2_q_ns"][5] + 18), VDD / 2, qc)
        v[f"v(q{c})"] = qc
    for b in ("bl0", "blb0", "bl15", "blb15"):
        v[f"v(xdut.{b})"] = np.zeros_like(ns)
    return v


def run_post(tmp_path, vectors):
    return rawwriter.run_post(tmp_path, vectors, "skew", VDD)


@pytest.fixture
def draws():
    rng = np.random.default_rng(3)
    return [rng.integers(0, 2, (16, 16)) for _ in range(3)]


def test_skew_figures(tmp_path, draws):
    finger, pass1, pass2 = draws
    p, f = run_post(tmp_path, synthetic_skew(finger, pass1, pass2))
    assert p.returncode == 0, p.stdout + p.stderr
    kept = pass1 == pass2
    assert f["kept_pct"] == pytest.approx(100 * kept.mean())
    assert f["kept_differs"] == np.sum(kept & (pass1 != finger))
    assert f["write_errors"] == 0 and f["read_errors"] == 0
    assert f["v_floor_mv"] == pytest.approx(FLOOR_V * 1e3, abs=0.01)
    assert f["node_lag_mv"] == pytest.approx(0.0, abs=0.01)
    assert f["descent1_mv_us"] == pytest.approx(RATE_V_US * 1e3, rel=1e-3)
    assert f["descent_low2_mv_us"] == pytest.approx(RATE_V_US * 1e3, rel=1e-3)


def test_skew_read_off_a_rail_voids_the_run(tmp_path, draws):
    p, f = run_post(tmp_path, synthetic_skew(*draws, unreadable=True))
    assert p.returncode != 0 and f == {} and "not at a rail" in p.stdout
