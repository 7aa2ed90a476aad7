"""The committed generated files equal their generators' output, and every deck runs long enough for the
stimulus it reads."""
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_netlists_up_to_date():
    subprocess.run([sys.executable, "ip/generate.py", "--check"], cwd=ROOT, check=True)


def test_stimulus_up_to_date():
    subprocess.run([sys.executable, "benches/stimulus.py", "--check"], cwd=ROOT, check=True)


def tran_stop_ns(deck):
    m = re.search(r"^\.tran\s+\S+\s+(\S+)", deck.read_text(), re.M)
    value = m.group(1).lower()
    scale = {"n": 1.0, "u": 1e3}
    return float(value[:-1]) * scale[value[-1]]


def test_decks_cover_their_stimulus():
    for bench in ("startup", "skew", "idle"):
        marks = json.loads((ROOT / "benches" / "stim" / f"{bench}.json").read_text())
        deck = ROOT / "benches" / f"{bench}.sp"
        assert f"stim/{bench}.vec" in deck.read_text()
        assert tran_stop_ns(deck) >= marks["stop_ns"], bench


def test_array_is_first_instance_of_macro():
    macro = (ROOT / "ip" / "cavrix_macro.spice").read_text().splitlines()
    instances = [l for l in macro if l[:1].upper() == "X"]
    assert instances[0].split()[-1] == "cavrix_array"


def test_macro_is_first_instance_of_every_deck():
    for bench in ("startup", "skew", "idle"):
        lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
        first = next(l for l in lines if l and l[0] not in "*+.")
        assert first.upper().startswith("XDUT"), bench


def phases(deck):
    """The [start, end, options] ns of each phase of a deck, read from the phase file its .control includes."""
    text = deck.read_text().split(".control", 1)[1]
    inc = re.search(r"^\.include (benches/stim/\S+_phases\.inc)", text, re.M).group(1)
    out, t, opts = [], 0.0, None
    stop = None
    for line in (ROOT / inc.replace("PASS", "ones")).read_text().splitlines():
        if line.startswith("option "):
            opts = line[len("option "):]
        elif line.startswith("stop when time > "):
            stop = float(line.split(">")[1].strip().rstrip("n"))
        elif line in ("run", "resume"):
            end = stop if stop is not None else float("inf")
            out.append((t, end, opts))
            t, stop = end, None
    return out


def covered(tight, a, b):
    return any(s <= a and b <= e for s, e, _ in tight)


def test_wakes_and_bleeds_run_with_tight_tolerances():
    for bench, deck in (("startup", "startup.sp"), ("skew", "skew.sp"), ("sweep_ones", "tb_sweep.sp")):
        marks = json.loads((ROOT / "benches" / "stim" / f"{bench}.json").read_text())
        tight = [p for p in phases(ROOT / "benches" / deck) if "chgtol=1e-16" in p[2]]
        wakes = [marks["sleep_fall_ns"]] + [marks[k] for k in ("pass1_wake_ns", "pass2_wake_ns") if k in marks]
        for w in wakes:
            assert covered(tight, w - 1, w + 479), (bench, w, tight)
        latch = [p for p in phases(ROOT / "benches" / deck) if "1e-14" not in p[2]]
        for rise, row, kind in marks["accesses"]:
            assert covered(latch, rise - 1, rise + 25), (bench, rise)
        for key in ("pass1_bleed_ns", "pass2_bleed_ns", "bleed_ns"):
            if key in marks:
                a, b = marks[key]
                assert covered(tight, a - 1, min(b, marks["stop_ns"])), (bench, key, tight)
        if "powerdown_entry_ns" in marks:
            assert covered(tight, marks["powerdown_entry_ns"] - 5, marks["stop_ns"]), (bench, tight)
