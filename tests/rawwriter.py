# =========================================================================
# rawwriter.py   binary raw files for the tests
# =========================================================================
"""Small ngspice binary raw files for the tests of the measurement scripts, and the scripts run on them."""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_raw(path, vectors):
    """vectors: {'time': array, name: array, ...}; names as ngspice writes them (v(node), i(source))."""
    names = ["time"] + [n for n in vectors if n != "time"]
    npts = len(vectors["time"])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    for k, n in enumerate(names):
        kind = "time" if n == "time" else ("current" if n.startswith("i(") else "voltage")
        head.append(f"\t{k}\t{n}\t{kind}")
    head.append("Binary:")
    data = np.stack([np.asarray(vectors[n], dtype="<f8") for n in names], axis=1)
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        f.write(data.tobytes())


def run_post(tmp_path, vectors, module, vdd=1.2):
    """benches.post.MODULE run on vectors written as MODULE.raw: its process and its printed figures."""
    write_raw(tmp_path / f"{module}.raw", vectors)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(vdd), "PATH": "/usr/bin:/bin"}
    p = subprocess.run([sys.executable, "-m", f"benches.post.{module}"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return p, figures
