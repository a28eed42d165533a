"""Read ngspice `wrdata` tables and find crossings on them.

The benches write their waveforms with `set wr_singlescale` and `set wr_vecnames`, so the
table has one header line of vector names, the first being time, then one row of numbers per
time point. Anything else (a missing file, a missing vector, a row of the wrong length, a
word that is no number, time that runs backwards) is an error: a measurement that cannot read
its input fails rather than printing a figure.
"""
import math
import os


class MeasureError(Exception):
    """The input cannot give the figure asked for."""


class Table:
    def __init__(self, names, cols):
        self.names = names
        self.cols = cols

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.cols:
            raise MeasureError(f"vector {name!r} missing; have {', '.join(self.names)}")
        return self.cols[key]

    @property
    def t(self):
        return self.cols[self.names[0].lower()]


def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform table at {path}")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if any(_is_number(n) for n in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    cols = {n.lower(): [] for n in names}
    if len(cols) != len(names):
        raise MeasureError(f"{path}: a vector name repeats in the header")
    for i, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{i}: {len(row)} fields, header has {len(names)}")
        for n, word in zip(names, row):
            try:
                v = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{i}: {word!r} is not a number") from None
            if not math.isfinite(v):
                raise MeasureError(f"{path}:{i}: {word!r} is not finite")
            cols[n.lower()].append(v)
    t = cols[names[0].lower()]
    for a, b in zip(t, t[1:]):
        if b < a:
            raise MeasureError(f"{path}: time runs backwards at {b}")
    return Table(names, cols)


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def value_at(t, y, when):
    """Linear interpolation of y at time `when` (which must lie inside t)."""
    if not t or when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the waveform")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def crossings(t, y, level, edge, start=None, stop=None):
    """Times where y crosses `level` going up (edge='rise') or down (edge='fall')."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - level, y[i] - level
        up = a < 0 <= b
        down = a > 0 >= b
        if (edge == "rise" and up) or (edge == "fall" and down):
            tc = t[i - 1] if b == a else t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            if (start is None or tc >= start) and (stop is None or tc <= stop):
                out.append(tc)
    return out


def window(t, y, start, stop):
    """The samples with start <= t <= stop."""
    pairs = [(a, b) for a, b in zip(t, y) if start <= a <= stop]
    if len(pairs) < 2:
        raise MeasureError(f"fewer than two samples in [{start:g}, {stop:g}]")
    return [p[0] for p in pairs], [p[1] for p in pairs]


def mean(t, y, start, stop):
    """Time average of y over [start, stop] (trapezoids)."""
    tw, yw = window(t, y, start, stop)
    area = sum((tw[i] - tw[i - 1]) * (yw[i] + yw[i - 1]) / 2 for i in range(1, len(tw)))
    return area / (tw[-1] - tw[0])


def integral(t, y, start, stop):
    """Integral of y over [start, stop] (trapezoids)."""
    tw, yw = window(t, y, start, stop)
    return sum((tw[i] - tw[i - 1]) * (yw[i] + yw[i - 1]) / 2 for i in range(1, len(tw)))


def peak_mean_abs(t, y, start, stop, span):
    """The largest |mean of y over `span`| for windows inside [start, stop], with its sign:
    a sustained current rather than the nanosecond charge of a switching gate."""
    if span <= 0 or stop - start < span:
        raise MeasureError(f"span {span:g} must be positive and fit in [{start:g}, {stop:g}]")
    tw, yw = window(t, y, start, stop)
    cum = [0.0]
    for i in range(1, len(tw)):
        cum.append(cum[-1] + (tw[i] - tw[i - 1]) * (yw[i] + yw[i - 1]) / 2)
    best = None
    for i, b in enumerate(tw):
        if b - span < tw[0]:
            continue
        m = (cum[i] - value_at(tw, cum, b - span)) / span
        if best is None or abs(m) > abs(best):
            best = m
    if best is None:
        raise MeasureError("no window of the span inside the samples")
    return best
