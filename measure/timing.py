"""Timing figures: flyback end against the inductor-current zero, the peak detector against
the true peak of |V_P - V_N|, and wake-up times (reference within 5 %, ARMED)."""
from .waves import MeasureError, crossings, value_at


def flyback_end_errors(t, il, gate, gate_high, windows=None, pair_window=5e-6, fit=1e-6):
    """Flyback end minus inductor-current zero, one value per extraction, in seconds.

    il: inductor current, positive from LXA to LXB (it rises in EXT1 and decays linearly to
    zero in EXT2, slope -VSTORE/L). gate: the synchronous rectifier's (SWR's) gate, low = on;
    the flyback ends where it rises through mid-swing, gate_high / 2. windows: the
    extractions as (start, stop) pairs (a gate rise outside them, such as the supply's own
    ramp at power-up, is no flyback end); None takes every rise.

    A late end: il has crossed zero before it (the store fed current back); the zero is that
    crossing, the last one before the end within pair_window. An early end: il is still
    positive, and after it decays only slowly through the parked path, so the zero is where
    il would have reached zero at the slope it had over `fit` before the end (a straight-line
    fit, as EXT2's current is a ramp). A flyback end with neither (no crossing, and no
    decaying current before it) is an error."""
    ends = crossings(t, gate, gate_high / 2, "rise")
    if windows is not None:
        ends = [te for te in ends if any(a <= te <= b for a, b in windows)]
    if not ends:
        raise MeasureError("the rectifier gate never rose: no flyback end")
    zeros = crossings(t, il, 0.0, "fall")
    errs = []
    for te in ends:
        before = [z for z in zeros if te - pair_window <= z <= te]
        i_end = value_at(t, il, te)
        if before and i_end <= 0:
            errs.append(te - before[-1])
            continue
        i_fit = value_at(t, il, te - fit)
        slope = (i_end - i_fit) / fit
        if i_end <= 0 or slope >= 0:
            raise MeasureError(f"flyback end at {te:g} s: no current zero before it and no "
                               f"decaying current to extrapolate")
        errs.append(te - (te + i_end / -slope))
    return errs


def peak_detector(t, vdiff, peak, peak_high, start):
    """For each PEAK rise after `start`: (delay after the true maximum of |vdiff| since the
    previous PEAK rise, in s; drop below that maximum at the PEAK rise, in V)."""
    rises = crossings(t, peak, peak_high / 2, "rise", start=start)
    if not rises:
        raise MeasureError("PEAK never rose")
    out = []
    begin = start
    for tr in rises:
        best_t, best_v = None, None
        for a, v in zip(t, vdiff):
            if begin <= a <= tr and (best_v is None or abs(v) > best_v):
                best_t, best_v = a, abs(v)
        if best_t is None:
            raise MeasureError(f"no samples before PEAK at {tr:g}")
        out.append((tr - best_t, best_v - abs(value_at(t, vdiff, tr))))
        begin = tr
    return out


def settle_time(t, y, t_release, band=0.05, final=None):
    """Time from t_release until y stays within +-band of its final value (the last
    sample's value unless `final` is given)."""
    if t_release < t[0] or t_release > t[-1]:
        raise MeasureError("release time outside the waveform")
    f = y[-1] if final is None else final
    if f == 0:
        raise MeasureError("final value is zero: no relative band")
    last_out = None
    for a, v in zip(t, y):
        if a >= t_release and abs(v - f) > band * abs(f):
            last_out = a
    if last_out is None:
        return 0.0
    if last_out >= t[-1]:
        raise MeasureError("never settled within the run")
    return last_out - t_release


def first_rise(t, y, level, t_from):
    """Delay from t_from to the first rise of y through level."""
    r = crossings(t, y, level, "rise", start=t_from)
    if not r:
        raise MeasureError("the signal never rose")
    return r[0] - t_from
