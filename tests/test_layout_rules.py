#==============================================================================
# test_layout_rules.py   layout/rules.py on small layouts with known answers
#==============================================================================
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


#------------------------------------------------------------------------------
# Case writer
#------------------------------------------------------------------------------
def gds(tmp_path, shapes, name="case"):
    """A GDS with one top cell; shapes are (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def tie(x, y):
    """A contacted P+ substrate tie of 0.36 um at (x, y)."""
    return [(ACTIV, x, y, x + 0.36, y + 0.36), (PSD, x - 0.07, y - 0.07, x + 0.43, y + 0.43),
            (CONT, x + 0.1, y + 0.1, x + 0.26, y + 0.26)]


def lu(path):
    layout, cell = rules.load(path)
    bad, area, ties, farthest = rules.latchup(layout, cell)
    return bad.count(), farthest


def spacing(path, layer, wide, run, space):
    layout, cell = rules.load(path)
    return len(rules.wide_spacing(layout, cell, layer, wide, run, space))


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------
def test_lu_tie_within_reach(tmp_path):
    path = gds(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(15, 0))
    count, farthest = lu(path)
    assert count == 0
    assert farthest == pytest.approx((15 ** 2 + 0.64 ** 2) ** 0.5, abs=0.02)   # corner (0, 1)


def test_lu_tie_out_of_reach(tmp_path):
    path = gds(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(25, 0))
    assert lu(path)[0] == 1
    assert rules.main([path]) == 1


def test_lu_nplus_in_well_is_no_substrate_diffusion(tmp_path):
    path = gds(tmp_path, [(NWELL, -1, -1, 2, 2), (ACTIV, 0, 0, 1, 1)] + tie(40, 0))
    assert lu(path)[0] == 0


def test_lu_uncontacted_pplus_is_no_tie(tmp_path):
    path = gds(tmp_path, [(ACTIV, 0, 0, 1, 1), (ACTIV, 5, 0, 5.36, 0.36), (PSD, 4.9, -0.1, 5.5, 0.5)])
    assert lu(path)[0] == 1


#------------------------------------------------------------------------------
# Wide-metal spacing
#------------------------------------------------------------------------------
def test_m1_space_beside_wide_line(tmp_path):
    wide = (METAL1, 0, 0, 0.40, 3)
    assert spacing(gds(tmp_path, [wide, (METAL1, 0.60, 0.5, 0.76, 2.5)], "near"), METAL1, 0.30, 1.0, 0.22) == 1
    assert spacing(gds(tmp_path, [wide, (METAL1, 0.62, 0.5, 0.78, 2.5)], "apart"), METAL1, 0.30, 1.0, 0.22) == 0


def test_m1_narrow_line_or_short_run_is_exempt(tmp_path):
    narrow = [(METAL1, 0, 0, 0.30, 3), (METAL1, 0.50, 0.5, 0.66, 2.5)]
    short = [(METAL1, 0, 0, 0.40, 3), (METAL1, 0.60, 0.5, 0.76, 1.4)]
    assert spacing(gds(tmp_path, narrow, "narrow"), METAL1, 0.30, 1.0, 0.22) == 0
    assert spacing(gds(tmp_path, short, "short"), METAL1, 0.30, 1.0, 0.22) == 0


def test_m2_space_beside_wide_line(tmp_path):
    wide = (METAL2, 0, 0, 0.50, 3)
    assert spacing(gds(tmp_path, [wide, (METAL2, 0.72, 0, 0.92, 2)], "near"), METAL2, 0.39, 1.0, 0.24) == 1
    assert spacing(gds(tmp_path, [wide, (METAL2, 0.74, 0, 0.94, 2)], "apart"), METAL2, 0.39, 1.0, 0.24) == 0


def test_topmetal2_space_beside_wide_line(tmp_path):
    long_run = [(TOPMETAL2, 0, 0, 6, 70), (TOPMETAL2, 10, 0, 12, 60)]
    short_run = [(TOPMETAL2, 0, 0, 6, 70), (TOPMETAL2, 10, 0, 12, 40)]
    assert spacing(gds(tmp_path, long_run, "long"), TOPMETAL2, 5.0, 50.0, 5.0) == 1
    assert spacing(gds(tmp_path, short_run, "short"), TOPMETAL2, 5.0, 50.0, 5.0) == 0


def test_clean_case_passes_whole_script(tmp_path):
    path = gds(tmp_path, [(ACTIV, 0, 0, 1, 1), (METAL1, 0, 0, 0.40, 3), (METAL1, 0.62, 0.5, 0.78, 2.5)]
               + tie(3, 0))
    assert rules.main([path]) == 0


#------------------------------------------------------------------------------
# Files that cannot be measured
#------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert rules.main([str(path)]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main([str(path)]) == 2


def test_layout_with_nothing_drawn_fails(tmp_path):
    assert rules.main([gds(tmp_path, [])]) == 2
