# =========================================================================
# rawwriter.py   binary raw files for the tests
# =========================================================================
"""Writer of small ngspice binary raw files for the tests of the measurement scripts."""
import numpy as np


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
