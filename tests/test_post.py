# =========================================================================
# test_post.py   measurement scripts on synthetic runs
# =========================================================================
"""The measurement scripts on synthetic runs: known figures, and void runs."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawwriter

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STRAPS = ["vm_hdr", "vm_bld", "vm_tlt", "vm_psw", "vm_sa", "vmp_tim", "vmp_dec", "vmp_col", "vmp_sa"]


def synthetic_startup(bits, guard_mv=0.0, drop=None, changed=None):
    """A synthetic startup run whose cells take `bits` at 450 ns, with known wake, energy and entry."""
    m = json.loads((ROOT / "benches" / "stim" / "startup.json").read_text())
    t = np.arange(0.0, 2500.5, 1.0) * 1e-9
    ns = t * 1e9
    v = {"time": t}
    vvdd = np.interp(ns, [0, 190, 201, 601, 2201, 2251, 2500], [guard_mv * 1e-3] * 3 + [VDD, VDD, 0, 0])
    v["v(xdut.vvdd)"] = vvdd
    v["v(vdd)"] = np.full_like(ns, VDD)
    # strong bleed gate: on in power-down (off 1 ns after the SLEEP fall), on again 10 ns after power-down entry
    v["v(xdut.xbld.sbg)"] = np.interp(ns, [0, 201.5, 202.5, 2211, 2212, 2500], [VDD, VDD, 0, 0, VDD, VDD])
    # header gate: at VDD in power-down, falls 20 ns after the wake, back at VDD 5 ns after power-down entry
    v["v(xdut.hg)"] = np.interp(ns, [0, 220, 320, 2201, 2206, 2500], [VDD, VDD, 0, 0, VDD, VDD])
    checker = m["checker_data"]
    write_rise = {row: rise for rise, row, kind in m["accesses"] if kind == "write"}
    for r in range(16):
        for c in range(16):
            b = bits[r, c]
            want = (checker[r] >> c) & 1
            q = np.where(ns < 450, 0.0, VDD * b)
            q = np.where(ns >= write_rise[r] + 15, VDD * want, q)
            if changed == (r, c):
                q = np.where((ns > 1400) & (ns < write_rise[r] + 15), VDD * (1 - b), q)
            q = np.where(ns > 2201, 0.0, q)
            qb = np.where(ns < 450, 0.0, VDD - q)
            qb = np.where(ns > 2201, 0.0, qb)
            v[f"v(xdut.xarr.xr{r}c{c}_q)"] = q
            v[f"v(xdut.xarr.xr{r}c{c}_qb)"] = qb
    for c in range(16):
        qc = np.zeros_like(ns)
        for r, tq in enumerate(m["fingerprint_q_ns"]):
            qc = np.where((ns >= tq - 2) & (ns < tq + 18), VDD * bits[r, c], qc)
        for r, tq in enumerate(m["checker_q_ns"]):
            qc = np.where((ns >= tq - 2) & (ns < tq + 18), VDD * ((checker[r] >> c) & 1), qc)
        v[f"v(q{c})"] = qc
    for r in range(16):
        v[f"v(xdut.wl{r})"] = np.zeros_like(ns)
    v["i(vsup)"] = np.full_like(ns, -10e-6)
    v["i(vmib)"] = np.full_like(ns, 1e-6)
    for s in STRAPS:
        v[f"i(v.xdut.xstraps.{s})"] = np.full_like(ns, 1e-6)
    if drop:
        del v[drop]
    return v


def run_post(tmp_path, vectors, module="startup"):
    return rawwriter.run_post(tmp_path, vectors, module, VDD)


@pytest.fixture
def bits():
    return np.random.default_rng(7).integers(0, 2, (16, 16))


def test_startup_figures(tmp_path, bits):
    p, f = run_post(tmp_path, synthetic_startup(bits))
    assert p.returncode == 0, p.stdout + p.stderr
    assert f["read_errors"] == 0 and f["rw_errors"] == 0 and f["wl_glitches"] == 0
    assert f["ones_pct"] == pytest.approx(100 * bits.mean())
    assert f["wake_ns"] == pytest.approx(0.95 * 400, abs=0.5)
    assert f["energy_pj"] == pytest.approx(VDD * 11e-6 * (1523 - 201) * 1e-9 * 1e12, rel=1e-3)
    assert f["pd_vvdd_ns"] == pytest.approx(49.2, abs=0.5)
    assert "fingerprint:" in p.stdout
    assert f["bbm_hg_drop_mv"] == pytest.approx(0.0, abs=0.5)
    assert f["bbm_wake_lead_ns"] > 15


def test_startup_counts_a_cell_changed_after_the_snapshot(tmp_path, bits):
    p, f = run_post(tmp_path, synthetic_startup(bits, changed=(3, 4)))
    assert p.returncode == 0
    assert f["changed_cells"] == 1 and f["read_errors"] >= 1


def test_missing_vector_voids_the_run(tmp_path, bits):
    p, f = run_post(tmp_path, synthetic_startup(bits, drop="v(q5)"))
    assert p.returncode != 0
    assert f == {} and "void run" in p.stdout


def test_guard_trip_voids_the_run(tmp_path, bits):
    p, f = run_post(tmp_path, synthetic_startup(bits, guard_mv=5.0))
    assert p.returncode != 0
    assert f == {} and "guard tripped" in p.stdout


def test_missing_raw_voids_the_run(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    p = subprocess.run([sys.executable, "-m", "benches.post.idle"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0 and " = " not in p.stdout


def synthetic_readpath(wrong_column=None, drop=None):
    """A synthetic readpath run: a 1.1 V split at each sense, Q showing the word (`wrong_column` inverted)."""
    m = json.loads((ROOT / "benches" / "stim" / "readpath.json").read_text())
    t = np.arange(0.0, m["stop_ns"] + 0.5, 0.05) * 1e-9
    ns = t * 1e9
    v = {"time": t, "v(xdut.vvdd)": np.where(ns < 250, 0.0, VDD)}
    for r in range(16):
        for c in range(16):
            v[f"v(xdut.xarr.xr{r}c{c}_q)"] = np.zeros_like(ns)
            v[f"v(xdut.xarr.xr{r}c{c}_qb)"] = np.zeros_like(ns)
    sae = np.zeros_like(ns)
    for rise in m["read_sense_ns"]:
        sae = np.where((ns >= rise + 0.5) & (ns < rise + 10), VDD, sae)
    v["v(xdut.sae)"] = sae
    for c in range(16):
        bl = np.full_like(ns, VDD)
        blb = np.full_like(ns, VDD)
        q = np.zeros_like(ns)
        for data, rise, tq in zip(m["read_data"], m["read_sense_ns"], m["read_q_ns"]):
            bit = (data >> c) & 1
            low = (ns >= rise - 9) & (ns < rise + 2)
            bl = np.where(low & (bit == 0), VDD - 1.1, bl)
            blb = np.where(low & (bit == 1), VDD - 1.1, blb)
            shown = 1 - bit if c == wrong_column else bit
            q = np.where((ns >= tq - 2) & (ns < tq + 18), VDD * shown, q)
        v[f"v(xdut.bl{c})"] = bl
        v[f"v(xdut.blb{c})"] = blb
        v[f"v(q{c})"] = q
    if drop:
        del v[drop]
    return v


def test_readpath_figures(tmp_path):
    p, f = run_post(tmp_path, synthetic_readpath(), module="readpath")
    assert p.returncode == 0, p.stdout + p.stderr
    assert f["readpath_errors"] == 0
    assert f["split_min_mv"] == pytest.approx(1100, abs=1)


def test_readpath_counts_a_swapped_column(tmp_path):
    p, f = run_post(tmp_path, synthetic_readpath(wrong_column=5), module="readpath")
    assert p.returncode == 0
    assert f["readpath_errors"] == 4


def test_readpath_missing_bitline_voids_the_run(tmp_path):
    p, f = run_post(tmp_path, synthetic_readpath(drop="v(xdut.blb7)"), module="readpath")
    assert p.returncode != 0 and f == {}
