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
# Kept set
#--------------------------------------------------------------------------
def read_after_wake(residual, offset):
    """Read after a wake from a bleed: 1 where the residual q - qb at the wake plus the start-up offset
    is positive."""
    return (np.asarray(residual) + np.asarray(offset) > 0).astype(int)


def kept(read_ones, read_zeros):
    """A cell is kept when both passes read the same value, whichever pass flipped it."""
    return np.asarray(read_ones) == np.asarray(read_zeros)


def search_tb(times, residual_ones, residual_zeros, offset, target):
    """The shortest bleed time whose total kept share reaches the target (both passes at each step).

    residual_*: [time, cell]. Returns (index, kept mask, reached); where no step reaches the target,
    the step with the largest share."""
    shares = []
    for k in range(len(times)):
        mask = kept(read_after_wake(residual_ones[k], offset), read_after_wake(residual_zeros[k], offset))
        shares.append(mask.mean())
        if shares[-1] >= target:
            return k, mask, True
    k = int(np.argmax(shares))
    return k, kept(read_after_wake(residual_ones[k], offset), read_after_wake(residual_zeros[k], offset)), False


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


def error_rate(offsets, s, sigma_n, mask):
    """Mean p_i over kept cells at each (V,T) point, and the worst point's mean (per unit).

    offsets: [point, cell]; sigma_n: [point]."""
    mask = np.asarray(mask, dtype=bool)
    if not mask.any():
        raise ModelError("no cell is kept: the error rate of kept bits has no value")
    offsets = np.atleast_2d(np.asarray(offsets, dtype=float))
    means = np.array([error_probability(o[mask], s[mask], sn).mean() for o, sn in zip(offsets, sigma_n)])
    return means, float(means.max())


def agreement(a, b):
    """Share of cells on which two bit vectors agree (%)."""
    return 100.0 * float(np.mean(np.asarray(a) == np.asarray(b)))
