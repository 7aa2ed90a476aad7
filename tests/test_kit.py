# =========================================================================
# test_kit.py   the design runs' kit and corners
# =========================================================================
"""Tests of the design runs' kit header and corners."""
import pytest

from benches import kit


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.header("nokit", "tt")


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError):
        kit.header(kit.KIT, "nocorner")


def test_corners_follow_the_limits():
    import tomllib
    from pathlib import Path
    limits = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "cavrix.limits.toml").read_text())
    for c in limits["corner"]:
        process, vdd, temp = kit.CORNERS[c["name"]]
        assert (process, vdd, temp) == (c["process"], c["vdd"], c["temp"])


def test_header_with_seed_loads_mismatch():
    lines, vdd = kit.header(kit.KIT, "ss_cold", seed=3)
    assert "mos_ss_mismatch" in lines[0] and ".option seed=3" in lines and vdd == 1.08
