"""Harvest figures from a whole-circuit run: stored energy and power, per half cycle.

The store is C_STORE (ideal in the bench), so the energy it gained between two instants is
    E = C_STORE / 2 * (V2^2 - V1^2)
and P_STORE over a window is that energy over the window's length. The beam's current zeros
fall at t0 + k / (2 fP); each half cycle window runs from one current peak to the next,
    [t0 + (k - 1/2) / (2 fP), t0 + (k + 1/2) / (2 fP)],
so that it holds one whole extraction and one whole voltage-mode conduction.
The ideal full-wave rectifier gives P_FAR = Cp fP Voc^2; SECE ideally stores 2 Cp Voc^2
a half cycle.
"""
from .waves import MeasureError, value_at


def stored_energy(t, vstore, c_store, t1, t2):
    if c_store <= 0:
        raise MeasureError("C_STORE must be positive")
    if t2 <= t1:
        raise MeasureError("the window must have t2 > t1")
    v1 = value_at(t, vstore, t1)
    v2 = value_at(t, vstore, t2)
    return c_store / 2 * (v2 * v2 - v1 * v1)


def pstore(t, vstore, c_store, t1, t2):
    return stored_energy(t, vstore, c_store, t1, t2) / (t2 - t1)


def p_far(cp, fp, voc):
    return cp * fp * voc * voc


def half_cycle_windows(t0, fp, first, count):
    """Windows of half cycles first .. first+count-1 (half cycle k is centred on the
    k-th current zero after t0)."""
    half = 1 / (2 * fp)
    return [(t0 + (k - 0.5) * half, t0 + (k + 0.5) * half) for k in range(first, first + count)]


def energy_per_half_cycle_pct(t, vstore, c_store, cp, voc, windows):
    """Energy stored in each window as a share of 2 Cp Voc^2, in percent."""
    if voc <= 0 or cp <= 0:
        raise MeasureError("Cp and Voc must be positive")
    ideal = 2 * cp * voc * voc
    return [100 * stored_energy(t, vstore, c_store, a, b) / ideal for a, b in windows]


def worst(values):
    """The smallest of several figures (the worst for a minimum row)."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    return min(values)
