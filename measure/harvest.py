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
from .waves import MeasureError, crossings, value_at, window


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


def supplies_up(t, rails):
    """The first instant from which every rail has reached its share of its nominal value:
    rails is a list of (waveform, nominal, share). A rail that never gets there is an error."""
    if not rails:
        raise MeasureError("no rails to wait for")
    ups = []
    for y, nominal, share in rails:
        if nominal <= 0:
            raise MeasureError("a rail's nominal value must be positive")
        level = share * nominal
        if y[0] >= level:
            ups.append(t[0])
            continue
        rises = crossings(t, y, level, "rise")
        if not rises:
            raise MeasureError(f"a rail never reaches {level:g} V")
        ups.append(rises[0])
    return max(ups)


def stress(t, lxa, lxb, vhi, start):
    """LX stress from `start` to the run's end: max V(LXB), min V(LXA), max V(LXA) - V(VHI)."""
    tw, b = window(t, lxb, start, t[-1])
    _, a = window(t, lxa, start, t[-1])
    _, h = window(t, vhi, start, t[-1])
    return {
        "lxb_max_v": max(b),
        "lxa_min_v": min(a),
        "lxa_over_vhi_v": max(x - y for x, y in zip(a, h)),
    }
