#!/usr/bin/env python3
#==========================================================================
# run.py   the controller through the stock flow at 50 MHz
#==========================================================================
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
THREADS = 2
PLATFORM_DIR = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
CORNER_LIBS = {
    "slow": PLATFORM_DIR / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM_DIR / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RESULTS = WORK / "results" / "ihp-sg13g2" / "cavrix_enroll" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "cavrix_enroll" / "base"


def flow():
    """The stock flow from synthesis to the final report, in its own work folder, from a clean start."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    cmd = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
           f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", f"CAVRIX_ROOT={ROOT}"]
    with open(WORK / "flow.log", "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, check=True, cwd=WORK)


def route_violations():
    """Violations left after detailed routing, from the flow's route metrics."""
    metrics = json.loads((LOGS / "5_2_route.json").read_text())
    return int(metrics["detailedroute__route__drc_errors"])


def worst_slack(corner):
    """Worst setup and hold slack at one corner, with its Liberty alone loaded."""
    env = dict(os.environ, RESULTS=str(RESULTS), CORNER_LIB=str(CORNER_LIBS[corner]))
    out = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                          str(ROOT / "flow" / "slack.tcl")], env=env, capture_output=True, text=True,
                         check=True).stdout
    (WORK / f"slack_{corner}.log").write_text(out)
    setup = float(re.search(r"^setup_ns (\S+)$", out, re.M).group(1))
    hold = float(re.search(r"^hold_ns (\S+)$", out, re.M).group(1))
    return setup, hold


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    wall = time.monotonic()
    flow()
    figures = {"route_violations": route_violations()}
    for corner in ("slow", "fast"):
        setup, hold = worst_slack(corner)
        print(f"{corner}: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
        figures[f"slack_{corner}_ns"] = min(setup, hold)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run: {time.monotonic() - wall:.0f} s of wall time, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s of CPU time, in {WORK}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
