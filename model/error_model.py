# =========================================================================
# error_model.py   start-up error model of the kept bits
# =========================================================================
"""Equations of the error model (doc/model.md), as numpy functions over cells."""
import numpy as np
from scipy.stats import norm

K_BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(Exception):
    """An input that cannot give a figure: the run is void."""


#--------------------------------------------------------------------------
# Start-up offset
#--------------------------------------------------------------------------
def bisect_step(lo, hi, current):
    """One bisection step on the sign of each source's current at the midpoint.

    I > 0 at V_mid: the cell would regenerate upward, so its balance lies below V_mid."""
    mid = 0.5 * (lo + hi)
    up = current > 0
    return np.where(up, lo, mid), np.where(up, mid, hi)


def startup_offset(lo, hi, i_lo, i_hi, resolution=0.5e-3):
    """V_os,i = -(lo + hi)/2 of each cell's final bracket, positive for a cell that starts at 1.

    Fails where the bracket held no balance point (the currents at its ends have one sign) or is wider
    than the resolution."""
    lo, hi, i_lo, i_hi = (np.asarray(x, dtype=float) for x in (lo, hi, i_lo, i_hi))
    if not np.all(np.isfinite(np.concatenate([lo, hi, i_lo, i_hi]))):
        raise ModelError("bisection result is not finite")
    lost = ~((i_lo < 0) & (i_hi > 0))
    if lost.any():
        raise ModelError(f"{int(lost.sum())} cells have no balance point in the bracket (first: cell "
                         f"{int(np.argmax(lost))}): their operating point cannot be found")
    if np.any(hi - lo > resolution):
        raise ModelError(f"bracket wider than {resolution * 1e3:g} mV after the bisection")
    return -0.5 * (lo + hi)


#--------------------------------------------------------------------------
# Drift
#--------------------------------------------------------------------------
def drift_gain(offsets, enroll):
    """g_p = sum_i V_os,i(p) V_os,i(enroll) / sum_i V_os,i(enroll)^2, the least-squares gain of each point.

    offsets: [point, cell]; enroll: the index of the enrollment point."""
    offsets = np.atleast_2d(np.asarray(offsets, dtype=float))
    x = offsets[enroll]
    if not np.all(np.isfinite(offsets)) or not np.any(x):
        raise ModelError("no usable offsets for the drift")
    return offsets @ x / float(x @ x)


def drift_residual(offsets, enroll):
    """r_i(p) = V_os,i(p) - g_p V_os,i(enroll) [point, cell]."""
    offsets = np.atleast_2d(np.asarray(offsets, dtype=float))
    return offsets - np.outer(drift_gain(offsets, enroll), offsets[enroll])


def drift_sigma(offsets, enroll):
    """sigma_d = max over p of sd_i r_i(p) (V): the drift that a gain common to the cells leaves."""
    return float(np.max(np.std(drift_residual(offsets, enroll), axis=1)))


#--------------------------------------------------------------------------
# Noise
#--------------------------------------------------------------------------
def noise_sigma(totals):
    """sigma_n = rms over the probed cells of the output noise integrated over the band (V)."""
    totals = np.asarray(totals, dtype=float)
    if totals.size == 0 or not np.all(np.isfinite(totals)) or np.any(totals <= 0):
        raise ModelError("no usable .noise result (missing, zero or not finite)")
    return float(np.sqrt(np.mean(totals ** 2)))


def ktc_sigma(c_diff, temp_c):
    """sqrt(kT/C) of the differential node capacitance (V)."""
    if not np.isfinite(c_diff) or c_diff <= 0:
        raise ModelError("no usable node capacitance")
    return float(np.sqrt(K_BOLTZMANN * (temp_c + KELVIN) / c_diff))


#--------------------------------------------------------------------------
# Tilt and kept set
#--------------------------------------------------------------------------
def tilt_gain(offset_plus, offset_minus, split):
    """k_i = (V_os,i(-d) - V_os,i(+d)) / 2d: the shift of each cell's start-up offset per volt of split
    VVDDR - VVDD (a positive split moves the offset down, toward 0)."""
    offset_plus, offset_minus = np.asarray(offset_plus, dtype=float), np.asarray(offset_minus, dtype=float)
    if not split > 0:
        raise ModelError("the tilt gain needs a positive split")
    k = (offset_minus - offset_plus) / (2.0 * split)
    if not np.all(np.isfinite(k)):
        raise ModelError("tilt gain is not finite")
    return k


def keep_probability(offset_enroll, k, split_one, split_zero, sigma_n, reads):
    """P_i = [Phi(s_i (V_os,i - k_i x_1)/sigma_n) Phi(s_i (V_os,i - k_i x_0)/sigma_n)]^N: every read of both
    passes, N a pass, returns s_i. x_1 < 0 is the split of the pass toward 1 and x_0 > 0 that of the pass
    toward 0; a read in a pass of split x returns 1 with probability Phi((V_os,i - k_i x)/sigma_n)."""
    if reads < 1:
        raise ModelError("a pass needs at least one read")
    v = np.asarray(offset_enroll, dtype=float)
    k = np.asarray(k, dtype=float)
    s = np.where(v > 0, 1.0, -1.0)
    return (norm.cdf(s * (v - k * split_one) / sigma_n) * norm.cdf(s * (v - k * split_zero) / sigma_n)) ** reads


def kept_rule(offset_enroll, k, split_one, split_zero):
    """The noiseless rule with one read a pass: kept where V_os,i - k_i x has one sign in both passes, that is
    |V_os,i| > k_i t for a split of -t and +t."""
    v, k = np.asarray(offset_enroll, dtype=float), np.asarray(k, dtype=float)
    return (v - k * split_one > 0) == (v - k * split_zero > 0)


def kept(read_one, read_zero):
    """A cell is kept when the reads of both passes return the same value."""
    return np.asarray(read_one) == np.asarray(read_zero)


def search_code(codes, share, target):
    """The controller's search (architecture, section 4): from the largest code down, the first code whose
    kept share share(code) reaches the target. Returns (code, share, ok); ok is False when the target is
    reached at the first code or at none (a dead tilt keeps most cells at every code), and the code is then
    the first one or the last one tried."""
    codes = sorted(codes, reverse=True)
    if not codes:
        raise ModelError("no tilt code to search")
    for n, code in enumerate(codes):
        got = share(code)
        if got >= target:
            return code, got, n > 0
    return codes[-1], got, False


#--------------------------------------------------------------------------
# Error rate
#--------------------------------------------------------------------------
def enrolled_value(offset_enroll):
    """s_i = sign V_os,i(1.2 V, 27 C), as +1 or -1."""
    offset_enroll = np.asarray(offset_enroll, dtype=float)
    return np.where(offset_enroll > 0, 1.0, -1.0)


def error_probability(offset, s, sigma_n):
    """p_i(V,T) = Phi(-s_i V_os,i(V,T) / sigma_n(T))."""
    return norm.cdf(-np.asarray(s) * np.asarray(offset) / sigma_n)


def error_rate(offsets, s, sigma_n, weight):
    """Weighted mean error at each (V,T) point, sum_i P_i p_i / sum_i P_i, and the worst point's (per unit).

    offsets: [point, cell]; sigma_n: [point]; weight: P_i of each cell (a 0/1 mask is a plain kept set)."""
    weight = np.asarray(weight, dtype=float)
    if not weight.sum() > 0:
        raise ModelError("no cell is kept: the error rate of kept bits has no value")
    offsets = np.atleast_2d(np.asarray(offsets, dtype=float))
    means = np.array([np.sum(weight * error_probability(o, s, sn)) / weight.sum()
                      for o, sn in zip(offsets, sigma_n)])
    return means, float(means.max())


def agreement(a, b):
    """Share of cells on which two bit vectors agree (%)."""
    return 100.0 * float(np.mean(np.asarray(a) == np.asarray(b)))
