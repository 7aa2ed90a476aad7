# =========================================================================
# test_generated.py   generated files and stimulus coverage
# =========================================================================
"""Committed generated files equal their generators' output; decks cover their stimulus."""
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
    for bench in ("startup", "skew", "readpath", "idle"):
        marks = json.loads((ROOT / "benches" / "stim" / f"{bench}.json").read_text())
        deck = ROOT / "benches" / f"{bench}.sp"
        assert f"stim/{bench}.vec" in deck.read_text()
        assert tran_stop_ns(deck) >= marks["stop_ns"], bench


def test_array_is_first_instance_of_macro():
    macro = (ROOT / "ip" / "cavrix_macro.spice").read_text().splitlines()
    instances = [l for l in macro if l[:1].upper() == "X"]
    assert instances[0].split()[-1] == "cavrix_array"


def test_macro_is_first_instance_of_every_deck():
    for bench in ("startup", "skew", "readpath", "idle"):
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


def chgtol(options):
    return float(re.search(r"chgtol=(\S+)", options).group(1))


def governor_windows(bench):
    """The (start, end) ns of each timed window of a deck's step governor."""
    text = (ROOT / "benches" / "stim" / f"{bench}_governor.inc").read_text()
    pairs = re.findall(r"tanh\(\(time-([0-9.]+)n\)/0\.05n\)-tanh\(\(time-([0-9.]+)n\)/0\.05n\)", text)
    return [(float(x), float(y)) for x, y in pairs]


def test_first_wake_tight_and_tolerances_only_loosen():
    for bench in ("startup", "skew", "readpath"):
        marks = json.loads((ROOT / "benches" / "stim" / f"{bench}.json").read_text())
        steps = phases(ROOT / "benches" / f"{bench}.sp")
        tight = [p for p in steps if chgtol(p[2]) <= 1e-16]
        assert covered(tight, 0.0, marks["sleep_fall_ns"] + 479), (bench, steps)
        values = [chgtol(p[2]) for p in steps]
        assert values == sorted(values), (bench, values)


def test_governor_covers_every_access_and_the_entry():
    for bench in ("startup", "skew", "readpath"):
        marks = json.loads((ROOT / "benches" / "stim" / f"{bench}.json").read_text())
        windows = governor_windows(bench)
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert f"benches/stim/{bench}_governor.inc" in deck, bench
        for rise, row, kind in marks["accesses"]:
            ends = [rise + 20.5] if kind == "read" else [rise + 11.5, rise + 21.1]
            for t in ends:
                assert any(a <= t <= b for a, b in windows), (bench, rise, kind, t)
        if "powerdown_entry_ns" in marks:
            e = marks["powerdown_entry_ns"]
            assert any(a <= e and e + 20 <= b for a, b in windows), bench
