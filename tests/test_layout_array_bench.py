#==============================================================================
# test_layout_array_bench.py   figures of the array start-up bench
#==============================================================================
import numpy as np
import pytest

import rawwriter

VDD = 1.2


def synthetic(bits, weak=None, guard_mv=0.0, drop=None):
    """Supply ramps 50 to 200 ns; each cell splits to its bit by 250 ns, `weak` only to 0.3 VDD."""
    t = np.arange(0.0, 400.5, 1.0) * 1e-9
    ns = t * 1e9
    v = {"time": t, "v(vsup)": np.interp(ns, [0, 50, 200, 400], [0, 0, VDD, VDD])}
    v["v(xdut.vvdd)"] = v["v(vsup)"]
    for r in range(16):
        for c in range(16):
            swing = 0.3 if (r, c) == weak else 1.0
            rise = np.interp(ns, [0, 49, 250, 400], [guard_mv * 1e-3, guard_mv * 1e-3, VDD, VDD])
            q = rise * (0.5 + 0.5 * swing * (2 * bits[r, c] - 1))
            v[f"v(xdut.xarr.xr{r}c{c}_q)"] = q
            v[f"v(xdut.xarr.xr{r}c{c}_qb)"] = rise - q if guard_mv == 0 else np.zeros_like(ns)
    for r in range(16):
        v[f"v(xdut.wl{r})"] = np.zeros_like(ns)
    if drop:
        del v[drop]
    return v


def run_post(tmp_path, vectors):
    return rawwriter.run_post(tmp_path, vectors, "array_startup", VDD)


@pytest.fixture
def bits():
    return np.random.default_rng(3).integers(0, 2, (16, 16))


def test_every_cell_resolved(tmp_path, bits):
    p, f = run_post(tmp_path, synthetic(bits))
    assert p.returncode == 0, p.stdout + p.stderr
    assert f["unresolved_cells"] == 0
    assert f["min_split_pct"] == pytest.approx(100, abs=0.1)
    assert f["ones_pct"] == pytest.approx(100 * bits.mean(), abs=0.01)
    assert f["resolve_ns"] == pytest.approx(149.5 - 50, abs=1.0)    # split at half the supply at 149.5 ns


def test_a_weak_cell_sets_the_split(tmp_path, bits):
    p, f = run_post(tmp_path, synthetic(bits, weak=(9, 4)))
    assert p.returncode == 0
    assert f["unresolved_cells"] == 1
    assert f["min_split_pct"] == pytest.approx(30, abs=0.1)


def test_a_cell_not_at_rest_voids_the_run(tmp_path, bits):
    p, f = run_post(tmp_path, synthetic(bits, guard_mv=2.0))
    assert p.returncode != 0 and f == {}


def test_a_missing_node_voids_the_run(tmp_path, bits):
    p, f = run_post(tmp_path, synthetic(bits, drop="v(xdut.xarr.xr15c15_qb)"))
    assert p.returncode != 0 and f == {}
