#==============================================================================
# test_layout.py   the array script: ports, and stops on a missing kit
#==============================================================================
import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
PORTS = ([f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)] + [f"WL{r}" for r in range(16)]
         + ["VVDD", "VSS"])
PIN_LAYERS = {(8, 2), (10, 2), (30, 2)}


def draw(out, klayout_path, *extra):
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    cmd = ["klayout", "-zz", "-r", str(ROOT / "layout" / "array.py"), "-rd", f"out={out}"]
    for e in extra:
        cmd += ["-rd", e]
    return subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=300)


#------------------------------------------------------------------------------
# Drawn array
#------------------------------------------------------------------------------
def test_every_port_labelled_on_metal(tmp_path):
    out = tmp_path / "cavrix_array.gds"
    p = draw(out, KIT)
    assert p.returncode == 0, p.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("cavrix_array")
    assert top is not None
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    assert sorted(labels) == sorted(PORTS)
    assert set(labels.values()) <= PIN_LAYERS


#------------------------------------------------------------------------------
# Bad input: no GDS, and the reason
#------------------------------------------------------------------------------
def test_no_kit_stops_and_writes_no_gds(tmp_path):
    out = tmp_path / "cavrix_array.gds"
    out.write_text("stale")
    p = draw(out, tmp_path / "empty")
    assert p.returncode != 0
    assert "SG13_dev" in p.stderr and "no GDS written" in p.stderr
    assert not out.exists()


def test_unknown_library_stops(tmp_path):
    out = tmp_path / "cavrix_array.gds"
    p = draw(out, KIT, "lib=nokit")
    assert p.returncode != 0 and "nokit" in p.stderr
    assert not out.exists()


def test_library_without_the_pcell_stops(tmp_path):
    out = tmp_path / "cavrix_array.gds"
    p = draw(out, KIT, "lib=Basic")
    assert p.returncode != 0 and "PCell nmos not found" in p.stderr
    assert not out.exists()
