import math

import numpy as np
from scipy import optimize, special

from egrix import measure

# the noise-hit count's threshold in CI, about 2.4 widths at tt; the model bench gives its rate
# at the same threshold
QUIET_THRESHOLD_E = 350.0

# CHARGE PLAN
# Offsets from the threshold in predicted widths and the share of injections at each. The
# width's information is largest near 1.6 widths either side; the few at 0 and at 3 widths
# hold the 50 % point and the tails.
PLAN_OFFSETS = (-3.0, -1.6, 0.0, 1.6, 3.0)
PLAN_SHARES = (0.05, 0.40, 0.10, 0.40, 0.05)
PLAN_JITTER = 0.25       # widths; each charge is drawn this far about its offset, so the
                         # noise-free train resolves its own 50 % point
STEP_OVERLAP = 2.0       # electrons; the train's history moves a noise-free threshold by less
                         # (0.4 e- at ss_cold), so its misses and hits may overlap this much


# NOISE RECORDS

def noise_record(frequency, density, step, points, seed, upper_hz=None, linear=False):
    """A seeded record of a one-sided noise density (volts per root hertz) at a fixed step.

    White Gaussian noise is shaped in the frequency domain, so the record's density matches
    the given one from 1/(points step) to the lesser of the sweep's end, upper_hz and half
    the sample rate. The density is interpolated on a log-log scale, and the record is
    periodic over its length. With linear set, the record is raised by the loss of linear
    interpolation between its points, as a PWL or filesource plays it.
    """
    f, s = measure.record(frequency, density)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise measure.MeasureError("frequency must rise from above 0 and density not be negative")
    measure.finite(step=step, points=points)
    if not step > 0 or int(points) != points or points < 16:
        raise measure.MeasureError("a record needs a positive step and 16 points or more")
    points = int(points)
    grid = np.fft.rfftfreq(points, step)
    top = f[-1] if upper_hz is None else min(f[-1], upper_hz)
    inside = (grid >= f[0]) & (grid <= top)
    below = (grid > 0) & (grid < f[0])
    floor = np.maximum(s, 1e-300)
    shaped = np.zeros_like(grid)
    shaped[inside] = np.exp(np.interp(np.log(grid[inside]), np.log(f), np.log(floor)))
    shaped[below] = s[0]
    # a unit white sequence has a one-sided density of 2 step, so this gains it to s
    gain = shaped / math.sqrt(2.0 * step)
    if linear:
        gain /= np.sinc(grid * step) ** 2
    white = np.random.default_rng(seed).standard_normal(points)
    return np.fft.irfft(np.fft.rfft(white) * gain, n=points)


def band_rms(frequency, density, low_hz, high_hz):
    """RMS of a density between two frequencies, on the same log-log interpolation."""
    f, s = measure.record(frequency, density)
    grid = np.geomspace(max(low_hz, f[0]), min(high_hz, f[-1]), 4000)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))
    return math.sqrt(float(np.trapezoid(values ** 2, grid)))


def write_record(path, step, values, start=0.0):
    """A two-column file for ngspice's filesource: time and value."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a record is a finite 1-D array")
    times = start + step * np.arange(values.size)
    np.savetxt(path, np.column_stack([times, values]), fmt="%.6e")


# CHARGE PLAN

def charge_plan(threshold_e, width_e, count, seed):
    """Charges of an S-curve train about a threshold, in a shuffled order."""
    measure.finite(threshold_e=threshold_e, width_e=width_e, count=count)
    if not width_e > 0 or int(count) != count or count < len(PLAN_OFFSETS):
        raise measure.MeasureError("a plan needs a positive width and one injection a point")
    rng = np.random.default_rng(seed)
    counts = np.floor(np.array(PLAN_SHARES) * count).astype(int)
    counts[np.argsort(-np.array(PLAN_SHARES))[:count - counts.sum()]] += 1
    offsets = np.repeat(PLAN_OFFSETS, counts)
    offsets = offsets + rng.uniform(-PLAN_JITTER, PLAN_JITTER, offsets.size)
    return threshold_e + width_e * rng.permutation(offsets)


# S-CURVE FIT

def _decisions(charges, fired):
    q = np.asarray(charges, float)
    y = np.asarray(fired)
    if q.ndim != 1 or q.shape != y.shape or q.size < 3:
        raise measure.MeasureError("one decision a charge, three or more")
    if not np.all(np.isfinite(q)):
        raise measure.MeasureError("charges must be finite")
    if y.dtype != bool:
        if not np.all(np.isin(y, (0, 1))):
            raise measure.MeasureError("decisions are true or false")
        y = y.astype(bool)
    if y.all() or not y.any():
        raise measure.MeasureError("every injection gave the same decision: no S-curve")
    return q, y


def fit_s_curve(charges, fired):
    """50 % point and width of an error-function S-curve, with their standard errors.

    A maximum-likelihood fit of P(fire) = Phi((q - mu) / sigma) to single decisions, in any
    order; the errors come from the Fisher information at the fit.
    Returns (mu, sigma, mu_error, sigma_error).
    """
    q, y = _decisions(charges, fired)
    if np.max(q[~y]) < np.min(q[y]):
        raise measure.MeasureError("the decisions do not overlap: the width is not resolved")
    scale = float(np.std(q)) or 1.0
    center = float(np.mean(q))

    def cost(params):
        z = (q - center) / scale
        t = (z - params[0]) * math.exp(-params[1])
        return -float(np.sum(np.where(y, special.log_ndtr(t), special.log_ndtr(-t))))

    start = np.array([(0.5 * (np.max(q[~y]) + np.min(q[y])) - center) / scale, math.log(0.3)])
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"xatol": 1e-10, "fatol": 1e-12, "maxiter": 4000})
    if not result.success:
        raise measure.MeasureError(f"the S-curve fit did not converge: {result.message}")
    mu = center + scale * float(result.x[0])
    sigma = scale * math.exp(float(result.x[1]))

    z = (q - mu) / sigma
    p = np.clip(special.ndtr(z), 1e-300, 1 - 1e-16)
    weight = (np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)) ** 2 / (p * (1 - p)) / sigma ** 2
    information = np.array([[np.sum(weight), np.sum(weight * z)],
                            [np.sum(weight * z), np.sum(weight * z * z)]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise measure.MeasureError("the fit's information is singular") from None
    return mu, sigma, math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])


def step_point(charges, fired, overlap_e=STEP_OVERLAP):
    """50 % point of a noise-free train: between the highest miss and the lowest hit.

    The misses and hits may overlap by up to overlap_e, and the point is then the middle of the
    overlap; a miss further above a hit means the decisions are not a step, which is refused.
    Returns (point, half the distance between the highest miss and the lowest hit).
    """
    q, y = _decisions(charges, fired)
    measure.finite(overlap_e=overlap_e)
    highest_miss, lowest_hit = float(np.max(q[~y])), float(np.min(q[y]))
    if highest_miss - lowest_hit > overlap_e:
        raise measure.MeasureError(f"a noise-free train missed {highest_miss:.1f} e- above a "
                                   f"hit at {lowest_hit:.1f} e-")
    return 0.5 * (highest_miss + lowest_hit), 0.5 * abs(lowest_hit - highest_miss)


# NOISE HITS

def count_hits(time, hit, level, start=None):
    """Rising edges of HIT through a level after start, and the span they were counted over."""
    t, v = measure.record(time, hit)
    begin = t[0] if start is None else start
    measure.finite(level=level, begin=begin)
    if not t[0] <= begin < t[-1]:
        raise measure.MeasureError("the count starts outside the record")
    rises = measure.crossings(t, v, level, 1)
    return int(np.count_nonzero(rises > begin)), float(t[-1] - begin)


def poisson_interval(count, level=0.95):
    """Exact interval of a Poisson mean from one count."""
    from scipy.stats import chi2

    measure.finite(count=count)
    if int(count) != count or count < 0:
        raise measure.MeasureError("a count is a whole number")
    low = 0.0 if count == 0 else 0.5 * chi2.ppf(0.5 - level / 2, 2 * count)
    high = 0.5 * chi2.ppf(0.5 + level / 2, 2 * count + 2)
    return float(low), float(high)


def binomial_interval(successes, trials, level=0.95):
    """Exact (Clopper-Pearson) interval of a proportion."""
    from scipy.stats import beta

    measure.finite(successes=successes, trials=trials)
    if int(successes) != successes or int(trials) != trials or not 0 <= successes <= trials:
        raise measure.MeasureError("a proportion needs whole counts with successes <= trials")
    if trials == 0:
        raise measure.MeasureError("no trials")
    low = 0.0 if successes == 0 else beta.ppf(0.5 - level / 2, successes, trials - successes + 1)
    high = 1.0 if successes == trials else beta.ppf(0.5 + level / 2, successes + 1,
                                                    trials - successes)
    return float(low), float(high)
