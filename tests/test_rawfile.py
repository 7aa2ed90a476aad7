# =========================================================================
# test_rawfile.py   the raw file reader
# =========================================================================
"""Tests of the raw file reader."""
import numpy as np
import pytest

from benches.post import rawfile
from rawwriter import write_raw


def test_reads_what_was_written(tmp_path):
    t = np.linspace(0, 10e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": t, "v(a)": t * 1e8, "i(vsup)": -t})
    raw = rawfile.read(tmp_path / "a.raw")
    assert rawfile.at(raw, "a", 5e-9) == pytest.approx(0.5)
    assert rawfile.crossing(raw, "a", 0.25, 0, rising=True) == pytest.approx(2.5e-9)
    assert rawfile.integral(raw, "i(vsup)", 0, 10e-9) == pytest.approx(-50e-18)


def test_missing_vector_fails(tmp_path):
    t = np.linspace(0, 1e-9, 3)
    write_raw(tmp_path / "a.raw", {"time": t, "v(a)": t})
    raw = rawfile.read(tmp_path / "a.raw")
    with pytest.raises(rawfile.RawError):
        rawfile.vector(raw, "b")


def test_time_outside_run_fails(tmp_path):
    t = np.linspace(0, 1e-9, 3)
    write_raw(tmp_path / "a.raw", {"time": t, "v(a)": t})
    with pytest.raises(rawfile.RawError):
        rawfile.at(rawfile.read(tmp_path / "a.raw"), "a", 2e-9)


def test_truncated_file_fails(tmp_path):
    t = np.linspace(0, 1e-9, 100)
    write_raw(tmp_path / "a.raw", {"time": t, "v(a)": t})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-80])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "b.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
