#==========================================================================
# test_skew_sweep.py   T_B choice and sweep stimulus
#==========================================================================
import json
import re
from pathlib import Path

from benches import stimulus, tb_sweep

ROOT = Path(__file__).resolve().parents[1]


def table(kept):
    """{(t, seed): {"kept": %}} from {t: (seed 1, seed 2)}."""
    return {(t, s): {"kept": k[i]} for t, k in kept.items() for i, s in enumerate(tb_sweep.SEEDS)}


def test_choose_takes_the_shortest_step_in_the_target():
    kept = {138: (50.0, 52.0), 142: (61.3, 55.5), 146: (68.0, 60.9), 150: (70.0, 62.0)}
    t, verdict = tb_sweep.choose(sorted(kept), table(kept))
    assert t == 146 and verdict.startswith("chosen")


def test_choose_says_when_no_step_is_in_the_target():
    kept = {142: (50.0, 52.0), 146: (70.0, 72.0)}
    t, verdict = tb_sweep.choose(sorted(kept), table(kept))
    assert verdict.startswith("no step")


def test_sweep_step_wakes_after_t_b_and_probes_after_the_wake():
    seq, m = stimulus.sweep(146000.0)
    assert m["wake_ns"] == 146000.0 and m["probe_ns"] == m["wake_ns"] + stimulus.SWEEP_PROBE_NS
    vec = seq.write_vec("t")
    first, last = vec.splitlines()[3], vec.splitlines()[-1]
    assert first.startswith("0.000n 1s 0s") and last.startswith("146000.000n 0s 0s")


def test_sweep_start_sets_every_cell():
    for name, value in (("ones", 1), ("zeros", 0)):
        text = (ROOT / "benches" / "stim" / f"sweep_{name}_ic.inc").read_text()
        high = "q" if value else "qb"
        assert len(re.findall(rf"xr\d+c\d+_{high}\)=\{{vdd\}}", text)) == 256


def test_skew_governor_covers_each_later_wake():
    m = json.loads((ROOT / "benches" / "stim" / "skew.json").read_text())
    text = (ROOT / "benches" / "stim" / "skew_governor.inc").read_text()
    for fall in (m["pass1_wake_ns"], m["pass2_wake_ns"]):
        a, b = (fall + x for x in stimulus.WAKE_WINDOW_NS)
        assert f"tanh((time-{a:.3f}n)/0.05n)-tanh((time-{b:.3f}n)/0.05n)" in text


def test_skew_governor_covers_each_bleed_entry():
    m = json.loads((ROOT / "benches" / "stim" / "skew.json").read_text())
    text = (ROOT / "benches" / "stim" / "skew_governor.inc").read_text()
    for name in ("pass1", "pass2"):
        a, b = (m[f"{name}_bleed_ns"][0] + x for x in stimulus.ENTRY_WINDOW_NS)
        assert f"tanh((time-{a:.3f}n)/0.05n)-tanh((time-{b:.3f}n)/0.05n)" in text
