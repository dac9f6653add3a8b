import math
import numbers

import numpy as np

ELECTRON = 1.602176634e-19

# S-curve points of an error function at minus and plus one sigma
LOW_POINT = 0.1587
HIGH_POINT = 0.8413


class MeasureError(ValueError):
    pass


def finite(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"{name} must be a finite number, not {value!r}")


def record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, direction):
    """Interpolated times where v crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1) or isinstance(direction, bool):
        raise MeasureError("direction is +1 or -1")
    finite(level=level)
    t, v = record(t, v)
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(t, v, level):
    """(start, end) of every complete excursion above level.

    A record that starts above the level or ends above it is not a complete
    pulse, so it is refused rather than measured short.
    """
    finite(level=level)
    t, v = record(t, v)
    if v[0] > level:
        raise MeasureError("record starts above the level")
    if v[-1] > level:
        raise MeasureError("record ends above the level")
    rises = crossings(t, v, level, 1)
    falls = crossings(t, v, level, -1)
    return list(zip(rises, falls))


def pulse_width(t, v, level):
    """Width of the one pulse in the record; none or several is an error."""
    found = pulses(t, v, level)
    if len(found) != 1:
        raise MeasureError(f"expected one pulse, found {len(found)}")
    start, end = found[0]
    return end - start


def charge(t, i, start=None, end=None):
    """Integral of a current over [start, end], trapezoidal."""
    t, i = record(t, i)
    mask = np.ones(t.shape, bool)
    if start is not None:
        finite(start=start)
        mask &= t >= start
    if end is not None:
        finite(end=end)
        mask &= t <= end
    if mask.sum() < 2:
        raise MeasureError("window holds fewer than two points")
    return float(np.trapezoid(i[mask], t[mask]))


def simplify(t, v, tolerance):
    """Indices of the samples that keep a waveform within tolerance of its linear interpolation.

    Ramer-Douglas-Peucker: the first and last samples stay, and a span is split at its worst
    sample until every dropped sample lies within tolerance of the line between kept ones.
    """
    finite(tolerance=tolerance)
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    t, v = record(t, v)
    keep = {0, len(t) - 1}
    spans = [(0, len(t) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = v[first] + (v[last] - v[first]) * (t[inner] - t[first]) / (t[last] - t[first])
        error = np.abs(v[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            split = first + 1 + worst
            keep.add(split)
            spans += [(first, split), (split, last)]
    return np.array(sorted(keep))


def electrons(coulombs):
    return coulombs / ELECTRON


def bisect(fires, low, high, resolution, steps, near=None):
    """Boundary of a monotonic decision between low (False) and high (True).

    fires(x) is called at most steps times after the two ends are checked;
    the bracket must hold a change, or the search has nothing to find. near, a narrower
    (low, high) where the boundary is expected, is checked first and taken as the bracket
    when it holds the change; where it does not, its ends narrow the outer bracket.
    """
    finite(low=low, high=high, resolution=resolution)
    if isinstance(steps, bool) or not isinstance(steps, numbers.Integral):
        raise MeasureError(f"step count must be an integer, not {steps!r}")
    if not high > low or resolution <= 0 or steps < 1:
        raise MeasureError("bad bracket, resolution or step count")

    def decide(x):
        fired = fires(x)
        if not isinstance(fired, (bool, np.bool_)):
            raise MeasureError(f"decision at {x} is {fired!r}, not true or false")
        return bool(fired)

    low_known = high_known = False
    if near is not None:
        inner_low, inner_high = near
        finite(near_low=inner_low, near_high=inner_high)
        inner_low, inner_high = max(low, inner_low), min(high, inner_high)
        if not inner_high > inner_low:
            raise MeasureError("the near bracket lies outside the bracket")
        if decide(inner_low):
            high, high_known = inner_low, True
        else:
            low, low_known = inner_low, True
            if decide(inner_high):
                high, high_known = inner_high, True
            else:
                low = inner_high
    if not low_known and decide(low):
        raise MeasureError(f"fires already at the low end {low}")
    if not high_known and not decide(high):
        raise MeasureError(f"does not fire at the high end {high}")
    for _ in range(steps):
        if high - low <= resolution:
            break
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    else:
        if high - low > resolution:
            raise MeasureError("bisection used its steps before reaching the resolution")
    return low, high


def integrated_noise(frequency, density):
    """RMS value of a noise density (per root hertz) over its frequency grid."""
    f, s = record(frequency, density)
    if np.any(f <= 0) or np.any(s < 0):
        raise MeasureError("frequency must be positive and density not negative")
    return math.sqrt(float(np.trapezoid(s * s, f)))


def enc(frequency, density, volts_per_electron):
    """Equivalent noise charge in electrons: output RMS over peak gain."""
    finite(volts_per_electron=volts_per_electron)
    if not volts_per_electron > 0:
        raise MeasureError("gain must be positive")
    return integrated_noise(frequency, density) / volts_per_electron


def s_curve(charges, fractions):
    """50 % point and width (sigma) of an occupancy curve.

    The width is half the distance between the 15.87 % and 84.13 % points,
    which for an error-function curve is its sigma.
    """
    q = np.asarray(charges, float)
    p = np.asarray(fractions, float)
    if q.ndim != 1 or q.shape != p.shape or q.size < 3:
        raise MeasureError("charges and fractions must be equal 1-D arrays of three or more")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(p))):
        raise MeasureError("charges and fractions must be finite")
    if np.any(np.diff(q) <= 0):
        raise MeasureError("charges must rise")
    if np.any((p < 0) | (p > 1)):
        raise MeasureError("fractions lie in [0, 1]")
    if p[0] > LOW_POINT or p[-1] < HIGH_POINT:
        raise MeasureError("curve does not span 15.87 % to 84.13 %")
    smooth = np.maximum.accumulate(p)

    def point(level):
        index = int(np.argmax(smooth >= level))
        if index == 0:
            return q[0]
        p0, p1 = smooth[index - 1], smooth[index]
        return q[index - 1] + (level - p0) * (q[index] - q[index - 1]) / (p1 - p0)

    return point(0.5), 0.5 * (point(HIGH_POINT) - point(LOW_POINT))


def sigma_interval(values, level=0.95):
    """Sample sigma and its chi-square interval at the given confidence."""
    from scipy.stats import chi2

    values = np.asarray(values, float)
    count = values.size
    if values.ndim != 1 or count < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("three or more finite values are needed")
    sigma = float(np.std(values, ddof=1))
    low = sigma * math.sqrt((count - 1) / chi2.ppf(0.5 + level / 2, count - 1))
    high = sigma * math.sqrt((count - 1) / chi2.ppf(0.5 - level / 2, count - 1))
    return sigma, low, high


def pulse_return(t, v, step, sign):
    """Peak, return past the baseline and second lobe of a pulse that follows a step at step.

    sign is +1 for a pulse that rises from its baseline and -1 for one that falls. The
    baseline is the mean over the second half of the rest before the step. Heights are
    magnitudes in the units of v, and times are taken from the step.
    """
    if sign not in (1, -1) or isinstance(sign, bool):
        raise MeasureError("sign is +1 or -1")
    finite(step=step)
    t, v = record(t, v)
    rest = (t > step / 2) & (t < step)
    if np.count_nonzero(rest) < 2:
        raise MeasureError("the record holds no rest before the step")
    baseline = float(np.mean(v[rest]))
    after = t > step
    if np.count_nonzero(after) < 3:
        raise MeasureError("the record ends at the step")
    time, signal = t[after] - step, sign * (v[after] - baseline)

    # the leading edge must go to the pulse's side
    largest = float(np.max(np.abs(signal)))
    if not largest > 0:
        raise MeasureError("the record does not move after the step")
    lead = int(np.argmax(np.abs(signal) > largest / 2))
    if not signal[lead] > 0:
        raise MeasureError("the pulse goes the other way")

    first = int(np.argmax(signal))
    low = first + int(np.argmin(signal[first:]))
    second = low + int(np.argmax(signal[low:]))
    # A minimum below the baseline at the record's end is still deepening, so the record is
    # refused rather than measured short.
    if low == signal.size - 1 and signal[low] < 0:
        raise MeasureError("the record ends before the return turns back")
    return {"peak": float(signal[first]), "undershoot": max(0.0, -float(signal[low])),
            "lobe": max(0.0, float(signal[second])), "peak_at": float(time[first]),
            "undershoot_at": float(time[low]), "lobe_at": float(time[second])}
