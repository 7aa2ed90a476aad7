# =========================================================================
# rawfile.py   reader of ngspice raw files
# =========================================================================
"""Reader of ngspice raw files (binary or ASCII transients) and sampling helpers."""
from pathlib import Path

import numpy as np


class RawError(Exception):
    """The raw file cannot give what a measurement needs."""


def read(path):
    """{vector name in lower case: numpy array} of the last plot; 'time' is a transient's scale."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"{path}: no raw file (did the simulation run?)")
    data = path.read_bytes()
    plots = []
    pos = 0
    while pos < len(data):
        header = {}
        names = []
        binary = None
        while True:
            end = data.find(b"\n", pos)
            if end < 0:
                raise RawError(f"{path}: header cut off")
            line = data[pos:end].decode("latin-1").rstrip("\r")
            pos = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                count = int(header["no. variables"])
                for _ in range(count):
                    end = data.find(b"\n", pos)
                    fields = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    if len(fields) < 3:
                        raise RawError(f"{path}: bad variable line {fields}")
                    names.append(fields[1].lower())
                continue
            if key in ("binary", "values"):
                binary = key == "binary"
                break
            header[key] = value.strip()
        flags = header.get("flags", "")
        if "complex" in flags:
            raise RawError(f"{path}: complex data is not a transient")
        nvar = int(header["no. variables"])
        npts = int(header["no. points"])
        if binary:
            size = nvar * npts * 8
            if pos + size > len(data):
                raise RawError(f"{path}: data cut off ({len(data) - pos} of {size} bytes)")
            block = np.frombuffer(data, dtype="<f8", count=nvar * npts, offset=pos).reshape(npts, nvar)
            pos += size
        else:
            values = []
            text = data[pos:].decode("latin-1").split()
            # ASCII: index, then one value per variable, per point
            i = 0
            for _ in range(npts):
                i += 1
                values.append([float(v.split(",")[0]) for v in text[i:i + nvar]])
                i += nvar
            block = np.array(values)
            pos = len(data)
        plots.append({n: block[:, k].copy() for k, n in enumerate(names)})
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots[-1]


def vector(raw, name):
    """The vector `name`, looked up as written and as v(name); raises RawError if absent."""
    key = name.lower()
    for k in (key, f"v({key})"):
        if k in raw:
            return raw[k]
    raise RawError(f"vector {name} is not in the raw file")


def at(raw, name, t):
    """Value of vector `name` at time t (seconds), linearly interpolated; t must lie inside the run."""
    time = raw["time"]
    if not time[0] <= t <= time[-1]:
        raise RawError(f"time {t:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(t, time, vector(raw, name)))


def window(raw, name, t0, t1):
    """Times and values of vector `name` between t0 and t1, with both ends interpolated."""
    time = raw["time"]
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise RawError(f"window {t0:g}..{t1:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    y = vector(raw, name)
    inside = (time > t0) & (time < t1)
    ts = np.concatenate(([t0], time[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, time, y)], y[inside], [np.interp(t1, time, y)]))
    return ts, ys


def integral(raw, name, t0, t1):
    """Trapezoidal integral of vector `name` from t0 to t1."""
    ts, ys = window(raw, name, t0, t1)
    return float(np.trapezoid(ys, ts))


def crossing(raw, name, level, t0, rising, t1=None):
    """First time in [t0, t1] at which vector `name` crosses `level` in the given direction, or None."""
    time = raw["time"]
    t1 = time[-1] if t1 is None else t1
    y = vector(raw, name)
    sel = np.nonzero((time >= t0) & (time <= t1))[0]
    if len(sel) < 2:
        return None
    ys = y[sel]
    above = ys >= level if rising else ys <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if above[0]:
        return float(time[sel[0]])
    if len(hits) == 0:
        return None
    k = hits[0]
    ta, tb = time[sel[k]], time[sel[k + 1]]
    ya, yb = ys[k], ys[k + 1]
    return float(ta + (level - ya) * (tb - ta) / (yb - ya))
