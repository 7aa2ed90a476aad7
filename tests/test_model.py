# =========================================================================
# test_model.py   the error model's equations and its void runs
# =========================================================================
"""Known answers of the model's functions, and inputs that must void a run."""
import subprocess
import sys

import numpy as np
import pytest
from scipy.stats import norm

from benches.post import rawfile
from model import bench, decks
from model.error_model import (ModelError, bisect_step, enrolled_value, error_rate, keep_probability, kept,
                               kept_rule, noise_sigma, search_code, startup_offset, tilt_gain)
from tests.rawwriter import ROOT, write_raw

CELLS = len(decks.CELLS)


#--------------------------------------------------------------------------
# Error rate
#--------------------------------------------------------------------------
def test_error_rate_known_answer_in_both_orders():
    # two points, three kept cells and one unkept; sigma_n 1 mV and 2 mV
    offsets = np.array([[1e-3, -2e-3, 3e-3, 0.0],
                        [2e-3, -2e-3, -1e-3, 5e-3]])
    s = np.array([1.0, -1.0, 1.0, 1.0])
    mask = np.array([True, True, True, False])
    sigma = np.array([1e-3, 2e-3])
    expect0 = (norm.cdf(-1) + norm.cdf(-2) + norm.cdf(-3)) / 3
    expect1 = (norm.cdf(-1) + norm.cdf(-1) + norm.cdf(0.5)) / 3
    means, worst = error_rate(offsets, s, sigma, mask)
    assert means == pytest.approx([expect0, expect1], rel=1e-12)
    assert worst == pytest.approx(expect1, rel=1e-12)
    # the same cells and points given in the other order
    means_r, worst_r = error_rate(offsets[::-1, ::-1], s[::-1], sigma[::-1], mask[::-1])
    assert means_r == pytest.approx([expect1, expect0], rel=1e-12)
    assert worst_r == pytest.approx(worst, rel=1e-12)


def test_weighted_error_rate_known_answer():
    # two cells at one point, kept with probability 1 and 0.25: (1 p_1 + 0.25 p_2) / 1.25
    offsets = np.array([[1e-3, -3e-3]])
    s = np.array([1.0, -1.0])
    means, worst = error_rate(offsets, s, np.array([1e-3]), np.array([1.0, 0.25]))
    assert worst == pytest.approx((norm.cdf(-1) + 0.25 * norm.cdf(-3)) / 1.25, rel=1e-12)


def test_error_rate_of_no_kept_cell_fails():
    with pytest.raises(ModelError):
        error_rate(np.ones((1, 4)), np.ones(4), np.ones(1), np.zeros(4, dtype=bool))


def test_enrolled_value_and_kept_rule():
    assert list(enrolled_value([2e-3, -1e-3, 0.0])) == [1.0, -1.0, -1.0]
    # kept where |V_os| > k t: 12 mV split at a gain of 1.1 keeps offsets beyond 13.2 mV
    offset = np.array([14e-3, -14e-3, 13e-3, -2e-3])
    assert list(kept_rule(offset, np.full(4, 1.1), -12e-3, 12e-3)) == [True, True, False, False]
    # a split of -6 mV and +12 mV keeps a cell of -10 mV (below -6.6) but not one of +10 mV (below 13.2)
    assert list(kept_rule(np.array([-10e-3, 10e-3]), np.full(2, 1.1), -6e-3, 12e-3)) == [True, False]
    assert list(kept([1, 0, 1], [1, 1, 0])) == [True, False, False]


def test_tilt_gain_known_answer():
    # a 10 mV split moves one cell by -11 mV and another by -9 mV
    k = tilt_gain(np.array([-1e-3, 21e-3]), np.array([21e-3, 39e-3]), 10e-3)
    assert k == pytest.approx([1.1, 0.9], rel=1e-12)
    with pytest.raises(ModelError):
        tilt_gain(np.zeros(2), np.zeros(2), 0.0)


def test_keep_probability_known_answer():
    # |V_os| = 15 mV, k t = 13 mV, sigma 1 mV: Phi(2) Phi(28) per read, squared with two reads a pass
    p = keep_probability(np.array([15e-3, -15e-3]), np.array([1.0, 1.0]), -13e-3, 13e-3, 1e-3, 2)
    assert p == pytest.approx([(norm.cdf(2) * norm.cdf(28)) ** 2] * 2, rel=1e-12)
    with pytest.raises(ModelError):
        keep_probability(np.ones(2), np.ones(2), -1e-3, 1e-3, 1e-3, 0)


def test_search_stops_at_the_first_code_that_reaches_the_target():
    share = {5: 10.0, 4: 30.0, 3: 55.0, 2: 80.0, 1: 95.0}.get
    assert search_code(range(1, 6), share, 50.0) == (3, 55.0, True)
    # the target reached at the first code, or at none, is a failure (R31)
    assert search_code(range(1, 6), share, 5.0)[2] is False
    assert search_code(range(1, 6), share, 99.0) == (1, 95.0, False)


#--------------------------------------------------------------------------
# Bisection
#--------------------------------------------------------------------------
def test_bisection_on_a_known_current_law():
    balance = np.array([-0.1234, -0.0311, 0.0, 0.0042, 0.0777, 0.1999])
    current = lambda v: 1e-6 * np.tanh((v - balance) / 0.01)   # noqa: E731
    lo, hi = np.full(balance.size, -decks.SPAN_V), np.full(balance.size, decks.SPAN_V)
    i_lo, i_hi = current(lo), current(hi)
    for _ in range(decks.STEPS):
        lo, hi = bisect_step(lo, hi, current(0.5 * (lo + hi)))
    vos = startup_offset(lo, hi, i_lo, i_hi, 0.5e-3)
    assert np.all(np.abs(vos + balance) <= 0.5e-3)


def test_bisection_without_a_balance_point_fails():
    lo, hi = np.full(3, -0.2), np.full(3, 0.2)
    with pytest.raises(ModelError, match="operating point cannot be found"):
        startup_offset(lo + 0.1999, hi, np.array([-1.0, -1.0, 1.0]), np.ones(3), 0.5e-3)


#--------------------------------------------------------------------------
# Simulation outputs
#--------------------------------------------------------------------------
def offset_raws(folder, miss=0.0, lost_cell=None):
    """Offset results of all nine points as the bisection deck writes them."""
    lo = np.full(CELLS, 0.010)
    hi = lo + 0.0004
    i_lo, i_hi = np.full(CELLS, -1e-9), np.full(CELLS, 1e-9)
    if lost_cell is not None:
        i_lo[lost_cell] = 1e-9
    for k in range(len(bench.points()) + 2):
        write_raw(folder / f"offset{k}.raw", {"time": np.arange(CELLS, dtype=float), "lo": lo, "hi": hi,
                                               "ilo": i_lo, "ihi": i_hi, "checks": np.full(CELLS, miss),
                                               "ops": np.full(CELLS, 2.0 + decks.STEPS)})


def test_offsets_read_back(tmp_path):
    offset_raws(tmp_path)
    offsets, balances, gain = bench.offsets_from(tmp_path)
    assert offsets.shape == (9, CELLS) and np.allclose(offsets, -0.0102)


@pytest.mark.parametrize("fault", ["missing", "garbled", "miss", "lost"])
def test_broken_offset_output_fails(tmp_path, fault):
    offset_raws(tmp_path, miss=1e-3 if fault == "miss" else 0.0, lost_cell=7 if fault == "lost" else None)
    path = tmp_path / "offset4.raw"
    if fault == "missing":
        path.unlink()
    if fault == "garbled":
        path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises((ModelError, rawfile.RawError)):
        bench.offsets_from(tmp_path)


def noise_raws(folder, total=2e-3):
    for k in range(len(bench.noise_points())):
        scale = np.zeros(1)
        write_raw(folder / f"noise{k}_op.raw", {"time": scale, "miss": np.zeros(1)})
        for j in range(len(decks.NOISE_CELLS)):
            write_raw(folder / f"noise{k}_cell{j}.raw", {"time": scale, "onoise_total": np.full(1, total)})
    # the probed cell's impedance at 100 GHz, as the deck echoes it
    (folder / "run.log").write_text("".join(f"zdiff_{k} = 1944.0\n" for k in range(len(bench.noise_points()))))


def test_noise_read_back_against_ktc(tmp_path):
    noise_raws(tmp_path)
    sigma, bound = bench.noise_from(tmp_path)
    assert np.allclose(sigma, 2e-3)
    assert 1.9e-3 < bound[4] < 2.4e-3          # sqrt(kT/C) of 0.82 fF at 27 C
    assert sigma.shape == (9,)


@pytest.mark.parametrize("fault", ["missing", "zero", "no capacitance"])
def test_broken_noise_output_fails(tmp_path, fault):
    noise_raws(tmp_path, total=0.0 if fault == "zero" else 2e-3)
    if fault == "missing":
        (tmp_path / "noise2_cell2.raw").unlink()
    if fault == "no capacitance":
        (tmp_path / "run.log").write_text("zdiff_0 = 1944.0\n")
    with pytest.raises((ModelError, rawfile.RawError)):
        bench.noise_from(tmp_path)


def test_noise_sigma_rejects_nothing():
    with pytest.raises(ModelError):
        noise_sigma([])


def test_bench_outside_signoff_prints_no_figure(tmp_path):
    p = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True, text=True,
                       env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 1
    assert " = " not in p.stdout


#--------------------------------------------------------------------------
# Decks
#--------------------------------------------------------------------------
def test_bisection_control_solves_every_step():
    text = decks.offset_control(bench.points([0.45] * 9)[:1])
    assert text.count("\nop\n") == 2 + decks.STEPS
    assert text.count("alter vos_r15c15 dc") == 2 + decks.STEPS
    assert 2 * decks.SPAN_V / 2 ** decks.STEPS <= 0.5e-3
    assert decks.span(0.16) == pytest.approx(0.08)


#--------------------------------------------------------------------------
# Bad input, simulated
#--------------------------------------------------------------------------
def test_netlist_with_a_stuck_cell_fails(tmp_path, monkeypatch):
    """tests/cases/model_stuck_cell.spice holds one cell without a balance point: the bisection finds none."""
    from benches import kit
    try:
        head, _ = kit.header(kit.KIT, "tt", 1)
    except kit.KitError as e:
        pytest.fail(f"the kit is needed: {e}")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(head) + "\n")
    netlist = ROOT / "tests" / "cases" / "model_stuck_cell.spice"
    monkeypatch.setattr(bench, "points", lambda decision=None: [(1.2, decision[0] if decision else None, 2e-9, 27)])
    run, _ = bench.offset_run(tmp_path, header, netlist)
    with pytest.raises(ModelError, match="operating point cannot be found"):
        bench.offsets_from(run)


#--------------------------------------------------------------------------
# Drift
#--------------------------------------------------------------------------
from model.error_model import drift_gain, drift_residual, drift_sigma  # noqa: E402


def test_drift_sigma_known_answer():
    # enrollment point first; point 1 is 0.9 times it plus a residual of sd 1 mV orthogonal to it
    enroll = np.array([10e-3, -10e-3, 20e-3, -20e-3])
    residual = np.array([1e-3, 1e-3, -1e-3, -1e-3])
    offsets = np.array([enroll, 0.9 * enroll + residual, 1.1 * enroll])
    assert drift_gain(offsets, 0) == pytest.approx([1.0, 0.9, 1.1], rel=1e-12)
    assert drift_residual(offsets, 0)[1] == pytest.approx(residual, abs=1e-15)
    assert drift_sigma(offsets, 0) == pytest.approx(1e-3, rel=1e-12)
    with pytest.raises(ModelError):
        drift_sigma(np.zeros((2, 4)), 0)
