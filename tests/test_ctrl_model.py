# =========================================================================
# test_ctrl_model.py   known answers of the controller bench's macro
# =========================================================================
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_case(tmp_path):
    exe = tmp_path / "case.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(ROOT / "tb" / "cavrix_macro_model.sv"),
                    str(ROOT / "tests" / "cases" / "ctrl_model_case.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True).stdout
    return dict(line.rsplit(" ", 1) for line in out.splitlines() if not line.startswith(("model:", "ctrl_model")))


def test_macro_model_answers(tmp_path):
    answers = run_case(tmp_path)
    assert answers["short power-down"] == "0000"      # the cells' written zeros
    assert answers["skew bleed"] == "ffaa"             # cells 0 to 7 back at 0, 1, 0, 1 ...
    assert answers["long power-down"] == "aaaa"       # start-up values, odd cells 1
    assert answers["violations"] == "3"               # the read and two CLK rises 100 ns after the wake
