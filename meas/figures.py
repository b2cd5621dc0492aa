import numpy as np
from scipy.integrate import trapezoid

from . import MeasureError


def _check(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("vectors must be one-dimensional, of equal length and at least two long")
    if np.any(np.diff(x) < 0):
        raise MeasureError("the scale must not decrease")
    return x, y


def first_crossing(t, v, level, rising=True, after=None):
    """Time at which v first passes level in the given sense, by linear interpolation."""
    t, v = _check(t, v)
    v = np.asarray(v, dtype=float)
    start = 0 if after is None else int(np.searchsorted(t, after))
    for index in range(max(start, 1), t.size):
        before, now = v[index - 1], v[index]
        passed = before < level <= now if rising else before > level >= now
        if passed:
            share = (level - before) / (now - before)
            return t[index - 1] + share * (t[index] - t[index - 1])
    sense = "rise through" if rising else "fall through"
    raise MeasureError(f"the waveform does not {sense} {level}")


def value_at(t, v, when):
    t, v = _check(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when} lies outside the waveform ({t[0]} to {t[-1]})")
    return float(np.interp(when, t, v))


def vout_error(t, v, nominal, arm, edges, blank, settle):
    """Largest departure of v from nominal in regulation, or its start-up overshoot if larger.

    Regulation is counted from settle after v first reaches arm, leaving out the blank time
    after each load-step edge. The start-up overshoot is the rise of v above nominal from that
    first crossing up to the first edge after it.
    """
    t, v = _check(t, v)
    v = np.asarray(v, dtype=float)
    start = first_crossing(t, v, arm)
    keep = t >= start + settle
    for edge in edges:
        keep &= ~((t >= edge) & (t <= edge + blank))
    if not np.any(keep):
        raise MeasureError("no samples left after the settling and blank windows")
    departure = float(np.max(np.abs(v[keep] - nominal)))

    later = [edge for edge in edges if edge > start]
    rising = (t >= start) & (t <= min(later, default=t[-1]))
    overshoot = max(0.0, float(np.max(v[rising])) - nominal)
    return max(departure, overshoot)


def undershoot(t, v, edge, window):
    """Fall of v below its value at the edge, within the window after it."""
    t, v = _check(t, v)
    v = np.asarray(v, dtype=float)
    before = value_at(t, v, edge)
    if edge + window > t[-1]:
        raise MeasureError("the waveform ends inside the undershoot window")
    inside = (t >= edge) & (t <= edge + window)
    return float(max(0.0, before - np.min(v[inside])))


def peak_after(t, v, start):
    """Largest value of v from start to the end of the waveform."""
    t, v = _check(t, v)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"{start} lies outside the waveform ({t[0]} to {t[-1]})")
    return float(np.max(v[t >= start]))


def settling_time(t, v, start, band, tail):
    """Time from start until v stays within band of its final value, the mean of the last tail.

    A waveform that is still outside the band inside the final window has not settled and fails.
    """
    t, v = _check(t, v)
    v = np.asarray(v, dtype=float)
    final, _ = window_mean(t, v, t[-1] - tail, t[-1])
    if not t[0] <= start < t[-1] - tail:
        raise MeasureError(f"the start {start} leaves no time before the final window")
    outside = np.nonzero((t >= start) & (np.abs(v - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if t[last] >= t[-1] - tail:
        raise MeasureError("the waveform does not settle before its final window")
    return float(t[last + 1] - start)


def window_mean(t, y, start, stop):
    """Time average and spread (largest less smallest) of y from start to stop."""
    t, y = _check(t, y)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start} to {stop} is not inside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    mean = trapezoid(values, grid) / (stop - start)
    return float(mean), float(np.max(values) - np.min(values))


def tian_loop_gain(tv, ti):
    """Loop gain from the voltage-injection and current-injection ratios of Tian's method."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def _unity_crossing(f, loop_gain):
    """Index and share of the interval where |T| first falls through one."""
    f, loop_gain = _check(f, loop_gain)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    above = magnitude >= 1.0
    if not above[0]:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through one")
    index = falls[0]
    lo, hi = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    return index, lo / (lo - hi)


def phase_margin(f, loop_gain):
    """Phase margin in degrees at the first fall of |T| through one.

    T must be a negative-feedback return ratio, positive and real at low frequency.
    """
    f, loop_gain = _check(f, loop_gain)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if np.any(f <= 0):
        raise MeasureError("frequencies must be positive")
    if abs(np.angle(loop_gain[0], deg=True)) > 90:
        raise MeasureError("the loop gain is not positive at the lowest frequency; check its sign")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    index, share = _unity_crossing(f, loop_gain)
    return float(180.0 + phase[index] + share * (phase[index + 1] - phase[index]))


def unity_frequency(f, loop_gain):
    f, loop_gain = _check(f, loop_gain)
    index, share = _unity_crossing(f, loop_gain)
    low, high = np.log10(f[index]), np.log10(f[index + 1])
    return float(10 ** (low + share * (high - low)))


def box_tempco(temps, v):
    """Box-method temperature coefficient in ppm/C: (max - min) / (mean * span)."""
    temps = np.asarray(temps, dtype=float)
    v = np.asarray(v, dtype=float)
    if temps.shape != v.shape or temps.size < 3:
        raise MeasureError("need at least three temperatures, one value each")
    span = np.max(temps) - np.min(temps)
    if span <= 0 or np.unique(temps).size != temps.size:
        raise MeasureError("temperatures must be distinct")
    mean = np.mean(v)
    if mean <= 0:
        raise MeasureError("the mean value must be positive")
    return float((np.max(v) - np.min(v)) / (mean * span) * 1e6)


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("need two or more distinct points")
    return float(np.polyfit(x, y, 1)[0])
