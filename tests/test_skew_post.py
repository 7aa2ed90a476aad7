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
from benches import stimulus  # noqa: E402
from benches.post import common  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
SPLIT_V = 0.012                 # the tilt: VVDDR = VVDD -+ 12 mV through each wake
DECIDE_NS = 120.0               # each cell decides this long after the SLEEP fall


def synthetic_skew(pass1, pass2, unreadable=False):
    """Two wakes: VVDD ramps over 300 ns, VVDDR follows it split by -SPLIT_V then +SPLIT_V until the tie at
    VVDD = 95%, and each cell's nodes part at DECIDE_NS (q - qb = 0.2 V there) toward its pass's value."""
    m = json.loads((ROOT / "benches" / "stim" / "skew.json").read_text())
    ns = np.unique(np.concatenate([np.arange(0.0, m["stop_ns"], 0.5), [m["stop_ns"]]]))
    vvdd = np.zeros_like(ns)
    vvddr = np.zeros_like(ns)
    cells = {}
    for name, bits, sign in (("pass1", pass1, -1), ("pass2", pass2, 1)):
        fall = m[f"{name}_wake_ns"]
        end = m["powerdown_entry_ns"] if name == "pass1" else m["stop_ns"] + 1
        on = (ns >= fall) & (ns < end)
        ramp = np.clip((ns - fall) / 300.0, 0, 1) * VDD
        vvdd = np.where(on, ramp, vvdd)
        vvddr = np.where(on, np.where(ramp < 0.95 * VDD, ramp + sign * SPLIT_V, ramp), vvddr)
        for r in range(16):
            for c in range(16):
                part = np.clip((ns - fall - DECIDE_NS + 1.0) / 1.0, 0, 1) * ramp
                high = np.where(on, np.maximum(part, 0.0), 0.0)
                q, qb = cells.get((r, c), (np.zeros_like(ns), np.zeros_like(ns)))
                q = np.where(on, high if bits[r, c] else 0.0, q)
                qb = np.where(on, 0.0 if bits[r, c] else high, qb)
                cells[(r, c)] = (q, qb)
    v = {"time": ns * 1e-9, "v(xdut.vvdd)": vvdd, "v(xdut.vvddr)": vvddr, "v(vdd)": np.full_like(ns, VDD)}
    for (r, c), (q, qb) in cells.items():
        nq, nqb = common.cell_nodes(r, c)
        v[f"v({nq})"], v[f"v({nqb})"] = q, qb
    for c in range(16):
        qc = np.zeros_like(ns)
        for name, bits in (("pass1", pass1), ("pass2", pass2)):
            for r, tq in enumerate(m[f"{name}_q_ns"]):
                qc = np.where((ns >= tq - 2) & (ns < tq + 18), VDD * bits[r, c], qc)
        if unreadable and c == 3:
            qc = np.where((ns >= m["pass2_q_ns"][5] - 2) & (ns < m["pass2_q_ns"][5] + 18), VDD / 2, qc)
        v[f"v(q{c})"] = qc
    return v


def run_post(tmp_path, vectors):
    return rawwriter.run_post(tmp_path, vectors, "skew", VDD)


@pytest.fixture
def draws():
    rng = np.random.default_rng(3)
    return [rng.integers(0, 2, (16, 16)) for _ in range(2)]


def test_skew_figures(tmp_path, draws):
    pass1, pass2 = draws
    p, f = run_post(tmp_path, synthetic_skew(pass1, pass2))
    assert p.returncode == 0, p.stdout + p.stderr
    kept = pass1 == pass2
    assert f["kept_pct"] == pytest.approx(100 * kept.mean())
    assert f["read_errors"] == 0
    assert f["split1_mv"] == pytest.approx(-SPLIT_V * 1e3, abs=1e-6)
    assert f["split2_mv"] == pytest.approx(SPLIT_V * 1e3, abs=1e-6)
    assert f["split_mv"] == pytest.approx(SPLIT_V * 1e3, abs=1e-6)
    assert f["split_spread_mv"] == pytest.approx(0.0, abs=1e-6)
    design = stimulus.TILT_CODE * stimulus.TILT_STEP_MV
    assert f["split_error_pct"] == pytest.approx(100 * abs(SPLIT_V * 1e3 - design) / design, rel=1e-6)
    assert f["pass2_pd_qdiff_mv"] < 1.0


def test_skew_read_off_a_rail_voids_the_run(tmp_path, draws):
    p, f = run_post(tmp_path, synthetic_skew(*draws, unreadable=True))
    assert p.returncode != 0 and f == {} and "not at a rail" in p.stdout
