import math

import numpy as np
import pytest
from scipy import signal, special

from egrix import scurve
from egrix.measure import MeasureError

THRESHOLD = 1000.0
WIDTH = 150.0
INJECTIONS = 1300

STEP = 10e-9
RATE = 1 / STEP
SWEEP = np.geomspace(1e3, 1e9, 121)
WHITE = np.full(SWEEP.size, 20e-9)
POLE_HZ = 5e6
POLE = 50e-9 / np.sqrt(1 + (SWEEP / POLE_HZ) ** 2)


def pole_rms(low_hz, high_hz):
    return 50e-9 * math.sqrt(POLE_HZ * (math.atan(high_hz / POLE_HZ) - math.atan(low_hz / POLE_HZ)))


def train(threshold, width, seed, count=INJECTIONS, planned=None):
    """Plan charges and single decisions drawn on an error-function S-curve."""
    charges = scurve.charge_plan(threshold if planned is None else planned, width, count, seed)
    draws = np.random.default_rng(seed + 1000).uniform(size=charges.size)
    return charges, draws < special.ndtr((charges - threshold) / width)


def welch_ratio(record, rate, density, low_hz, high_hz, segment):
    frequency, power = signal.welch(record, fs=rate, nperseg=segment)
    band = (frequency > low_hz) & (frequency < high_hz)
    return float(np.mean(power[band] / density(frequency[band]) ** 2))


# S-CURVE FIT

def test_fit_finds_known_point_and_width():
    charges, fired = train(THRESHOLD, WIDTH, 0)
    mu, sigma, mu_error, sigma_error = scurve.fit_s_curve(charges, fired)
    assert abs(mu - THRESHOLD) < 3 * mu_error
    assert abs(sigma - WIDTH) < 3 * sigma_error
    assert 0.03 < sigma_error / WIDTH < 0.05
    assert 0.04 < mu_error / WIDTH < 0.07


def test_fit_of_a_plan_off_the_threshold():
    mu, sigma, mu_error, sigma_error = scurve.fit_s_curve(*train(THRESHOLD, WIDTH, 1, planned=1150.0))
    assert abs(mu - THRESHOLD) < 3 * mu_error
    assert abs(sigma - WIDTH) < 3 * sigma_error


def test_fit_errors_match_the_fisher_information():
    charges, fired = train(THRESHOLD, WIDTH, 0)
    _, _, mu_error, sigma_error = scurve.fit_s_curve(charges, fired)

    # information at the true curve
    z = (charges - THRESHOLD) / WIDTH
    p = special.ndtr(z)
    weight = np.exp(-z * z) / (2 * math.pi) / (p * (1 - p)) / WIDTH ** 2
    information = [[weight.sum(), (weight * z).sum()], [(weight * z).sum(), (weight * z * z).sum()]]
    expected = np.sqrt(np.diag(np.linalg.inv(information)))
    assert mu_error == pytest.approx(expected[0], rel=0.05)
    assert sigma_error == pytest.approx(expected[1], rel=0.05)


def test_fit_errors_match_the_spread_over_seeds():
    fits = np.array([scurve.fit_s_curve(*train(THRESHOLD, WIDTH, seed)) for seed in range(40)])
    mu, sigma, mu_error, sigma_error = fits.T
    assert 0.7 < np.std(mu, ddof=1) / np.mean(mu_error) < 1.4
    assert 0.7 < np.std(sigma, ddof=1) / np.mean(sigma_error) < 1.4
    assert abs(np.mean(sigma) - WIDTH) < 3 * np.mean(sigma_error) / math.sqrt(40)


def test_fit_does_not_depend_on_charge_order():
    charges, fired = train(THRESHOLD, WIDTH, 3)
    rising = np.argsort(charges)
    shuffled = np.random.default_rng(5).permutation(charges.size)
    reference = scurve.fit_s_curve(charges, fired)

    # compare to the optimiser's tolerance, because another order rounds the summed cost differently
    for order in (rising, rising[::-1], shuffled):
        assert scurve.fit_s_curve(charges[order], fired[order]) == pytest.approx(reference, rel=1e-6)


def test_fit_of_twice_the_width():
    charges, fired = train(THRESHOLD, WIDTH, 4)
    mu, sigma, mu_error, sigma_error = scurve.fit_s_curve(charges, fired)
    wide = THRESHOLD + 2 * (charges - THRESHOLD)
    stretched = scurve.fit_s_curve(wide, fired)
    assert stretched == pytest.approx([THRESHOLD + 2 * (mu - THRESHOLD), 2 * sigma,
                                       2 * mu_error, 2 * sigma_error], rel=1e-6)

    mu, sigma, mu_error, sigma_error = scurve.fit_s_curve(*train(THRESHOLD, 2 * WIDTH, 6))
    assert abs(mu - THRESHOLD) < 3 * mu_error
    assert abs(sigma - 2 * WIDTH) < 3 * sigma_error
    assert sigma_error == pytest.approx(stretched[3], rel=0.15)


def test_fit_takes_integer_decisions():
    charges, fired = train(THRESHOLD, WIDTH, 7)
    assert scurve.fit_s_curve(charges, fired.astype(int)) == scurve.fit_s_curve(charges, fired)
    assert scurve.fit_s_curve(charges, fired.astype(float)) == scurve.fit_s_curve(charges, fired)


# NOISE-FREE STEP

def test_step_point_between_highest_miss_and_lowest_hit():
    charges = np.array([1200.0, 700.0, 988.0, 1060.0, 850.0, 1012.0, 940.0])
    point, half = scurve.step_point(charges, charges > THRESHOLD)
    assert (point, half) == pytest.approx((1000.0, 12.0), abs=1e-9)
    order = np.argsort(charges)[::-1]
    assert scurve.step_point(charges[order], charges[order] > THRESHOLD) == pytest.approx((point, half))


def test_step_point_on_a_plan():
    charges = scurve.charge_plan(THRESHOLD, WIDTH, INJECTIONS, 11)
    point, half = scurve.step_point(charges, charges > 1020.0)
    above, below = charges[charges > 1020.0].min(), charges[charges <= 1020.0].max()
    assert point == pytest.approx(0.5 * (above + below))
    assert half == pytest.approx(0.5 * (above - below))
    assert abs(point - 1020.0) <= half < 0.25 * WIDTH


def test_step_point_takes_a_small_overlap():
    charges = np.array([900.0, 1000.2, 999.8, 1100.0])
    point, half = scurve.step_point(charges, [0, 0, 1, 1])
    assert (point, half) == pytest.approx((1000.0, 0.2), abs=1e-9)
    with pytest.raises(MeasureError):
        scurve.step_point(charges, [0, 0, 1, 1], overlap_e=0.1)


def test_step_point_refuses_a_miss_above_a_hit():
    charges = np.array([900.0, 950.0, 1000.0, 1050.0, 1100.0])
    with pytest.raises(MeasureError, match="missed 1000.0 e- above a hit at 950.0"):
        scurve.step_point(charges, [0, 1, 0, 1, 1])


# CHARGE PLAN

def nearest_offsets(charges, threshold, width):
    offsets = (charges - threshold) / width
    index = np.argmin(np.abs(offsets[:, None] - np.array(scurve.PLAN_OFFSETS)), axis=1)
    return index, offsets - np.array(scurve.PLAN_OFFSETS)[index]


def test_plan_counts_and_shares():
    index, residual = nearest_offsets(scurve.charge_plan(THRESHOLD, WIDTH, 1000, 1), THRESHOLD, WIDTH)
    assert list(np.bincount(index, minlength=5)) == [50, 400, 100, 400, 50]
    assert np.all(np.abs(residual) <= scurve.PLAN_JITTER)

    for count in (5, 37, 1001, 1303):
        charges = scurve.charge_plan(THRESHOLD, WIDTH, count, 2)
        assert charges.size == count
        index, residual = nearest_offsets(charges, THRESHOLD, WIDTH)
        shares = np.bincount(index, minlength=5)
        assert np.all(np.abs(shares - count * np.array(scurve.PLAN_SHARES)) <= 1)
        assert np.all(np.abs(residual) <= scurve.PLAN_JITTER)


def test_plan_is_centred_and_scaled():
    unit = scurve.charge_plan(0.0, 1.0, 1000, 8)
    assert scurve.charge_plan(THRESHOLD, WIDTH, 1000, 8) == pytest.approx(THRESHOLD + WIDTH * unit)
    assert abs(np.mean(unit)) < 0.03
    assert np.std(unit) == pytest.approx(math.sqrt(0.1 * 9 + 0.8 * 1.6 ** 2 + 0.25 ** 2 / 3), rel=0.01)


def test_plan_is_seeded_and_shuffled():
    first = scurve.charge_plan(THRESHOLD, WIDTH, INJECTIONS, 9)
    assert np.array_equal(first, scurve.charge_plan(THRESHOLD, WIDTH, INJECTIONS, 9))
    second = scurve.charge_plan(THRESHOLD, WIDTH, INJECTIONS, 10)
    assert not np.allclose(first, second)
    index, _ = nearest_offsets(first, THRESHOLD, WIDTH)
    assert np.any(np.diff(index) < 0)
    assert len(set(index[:100])) == 5


def test_plan_refuses_garbled_arguments():
    for arguments in ((THRESHOLD, 0.0, 100, 1), (THRESHOLD, -WIDTH, 100, 1), (np.nan, WIDTH, 100, 1),
                      (THRESHOLD, np.inf, 100, 1), (THRESHOLD, WIDTH, 4, 1), (THRESHOLD, WIDTH, 100.5, 1)):
        with pytest.raises(MeasureError):
            scurve.charge_plan(*arguments)


# NOISE RECORDS

def test_white_record_rms_and_density():
    points = 2 ** 17
    record = scurve.noise_record(SWEEP, WHITE, STEP, points, 21)
    low = RATE / points
    assert scurve.band_rms(SWEEP, WHITE, low, RATE / 2) == pytest.approx(
        20e-9 * math.sqrt(RATE / 2 - SWEEP[0]), rel=1e-9, abs=0)
    assert np.std(record) == pytest.approx(20e-9 * math.sqrt(RATE / 2), rel=0.01)
    assert welch_ratio(record, RATE, lambda f: np.full(f.size, 20e-9), 5e6, 45e6, 1024) == \
        pytest.approx(1.0, rel=0.02)


def test_one_pole_record_rms_and_density():
    points = 2 ** 17
    record = scurve.noise_record(SWEEP, POLE, STEP, points, 22)
    low = RATE / points
    assert scurve.band_rms(SWEEP, POLE, low, RATE / 2) == pytest.approx(pole_rms(SWEEP[0], RATE / 2),
                                                                        rel=0.003, abs=0)
    assert math.sqrt(np.mean(record ** 2)) == pytest.approx(pole_rms(low, RATE / 2), rel=0.02)

    def density(frequency):
        return 50e-9 / np.sqrt(1 + (frequency / POLE_HZ) ** 2)

    for low_hz, high_hz in ((1e6, 4e6), (8e6, 20e6), (25e6, 45e6)):
        assert welch_ratio(record, RATE, density, low_hz, high_hz, 1024) == pytest.approx(1.0, rel=0.04)


def test_record_is_flat_below_the_sweep():
    points = 2 ** 17
    record = scurve.noise_record(SWEEP[SWEEP >= 5e6], WHITE[SWEEP >= 5e6], STEP, points, 25)
    density = np.abs(np.fft.rfft(record)) * math.sqrt(2 * STEP / points) / 20e-9
    frequency = np.fft.rfftfreq(points, STEP)
    below = (frequency > 0) & (frequency < 5e6)
    assert np.mean(density[below] ** 2) == pytest.approx(1.0, rel=0.05)


def test_record_is_seeded():
    first = scurve.noise_record(SWEEP, POLE, STEP, 4096, 1)
    assert np.array_equal(first, scurve.noise_record(SWEEP, POLE, STEP, 4096, 1))
    assert not np.allclose(first, scurve.noise_record(SWEEP, POLE, STEP, 4096, 2))


def test_record_has_nothing_above_its_upper_frequency():
    points, upper = 2 ** 17, 20e6
    record = scurve.noise_record(SWEEP, POLE, STEP, points, 23, upper_hz=upper)
    spectrum = np.abs(np.fft.rfft(record))
    frequency = np.fft.rfftfreq(points, STEP)
    assert np.max(spectrum[frequency > upper]) < 1e-9 * np.max(spectrum)
    assert np.std(record) == pytest.approx(pole_rms(RATE / points, upper), rel=0.02)

    # the sweep's own end cuts the record as well
    short = SWEEP <= 1e7
    record = scurve.noise_record(SWEEP[short], POLE[short], STEP, points, 23)
    spectrum = np.abs(np.fft.rfft(record))
    assert np.max(spectrum[frequency > 1e7]) < 1e-9 * np.max(spectrum)


def test_linear_record_keeps_its_density_when_interpolated():
    points, upper, finer = 2 ** 17, 40e6, 16
    times = STEP * np.arange(points)
    fine = np.arange(0.0, times[-1], STEP / finer)
    flat = 20e-9
    loss = {}
    for linear in (True, False):
        record = scurve.noise_record(SWEEP, WHITE, STEP, points, 24, upper_hz=upper, linear=linear)
        played = np.interp(fine, times, record)
        loss[linear] = welch_ratio(played, finer * RATE, lambda f: np.full(f.size, flat),
                                   25e6, 38e6, 1024 * finer)

    # samples interpolated linearly are filtered by sinc^2 of frequency times step
    frequency = np.fft.rfftfreq(1024 * finer, STEP / finer)
    band = (frequency > 25e6) & (frequency < 38e6)
    expected = float(np.mean(np.sinc(frequency[band] * STEP) ** 4))
    assert 0.5 < expected < 0.7
    assert loss[True] == pytest.approx(1.0, rel=0.04)
    assert loss[False] == pytest.approx(expected, rel=0.04)
    assert loss[False] / loss[True] == pytest.approx(expected, rel=0.01)


def test_density_is_interpolated_on_log_scales():
    frequency, density = [1e3, 1e9], [1e-6, 1e-9]

    def flicker(f):
        return 1e-6 * np.sqrt(1e3 / f)

    assert scurve.band_rms(frequency, density, 1e4, 1e7) == pytest.approx(
        1e-6 * math.sqrt(1e3 * math.log(1e3)), rel=1e-5, abs=0)
    record = scurve.noise_record(frequency, density, STEP, 2 ** 17, 26)
    for low_hz, high_hz in ((2e6, 8e6), (10e6, 40e6)):
        assert welch_ratio(record, RATE, flicker, low_hz, high_hz, 1024) == pytest.approx(1.0, rel=0.04)


def test_band_rms_stays_inside_the_sweep():
    assert scurve.band_rms(SWEEP, WHITE, 0.0, 1e12) == pytest.approx(20e-9 * math.sqrt(1e9 - 1e3),
                                                                       rel=1e-9, abs=0)
    assert scurve.band_rms(SWEEP, WHITE, 1e6, 5e6) == pytest.approx(20e-9 * 2e3, rel=1e-9, abs=0)


def test_record_refuses_garbled_arguments():
    good = dict(frequency=SWEEP, density=POLE, step=STEP, points=1024, seed=1)
    changes = [dict(frequency=SWEEP[::-1]), dict(frequency=np.r_[0.0, SWEEP[1:]]),
               dict(frequency=np.r_[SWEEP[:5], SWEEP[4:]], density=np.r_[POLE[:5], POLE[4:]]),
               dict(density=-POLE), dict(density=np.r_[POLE[:-1], np.nan]), dict(density=POLE[:-1]),
               dict(step=0.0), dict(step=-STEP), dict(step=np.nan), dict(points=8), dict(points=1024.5)]
    for change in changes:
        with pytest.raises(MeasureError):
            scurve.noise_record(**(good | change))


# RECORD FILES

def test_write_record_columns(tmp_path):
    path = tmp_path / "vth.txt"
    values = np.array([1e-3, -2e-3, 0.5e-3, 0.0])
    scurve.write_record(path, STEP, values, start=5e-6)
    written = np.loadtxt(path)
    assert written.shape == (4, 2)
    assert written[:, 0] == pytest.approx(5e-6 + STEP * np.arange(4), rel=1e-6, abs=0)
    assert written[:, 1] == pytest.approx(values, rel=1e-6, abs=0)


def test_write_record_refuses_garbled_values(tmp_path):
    for values in ([1.0], [[1.0, 2.0], [3.0, 4.0]], [1.0, np.nan, 2.0], [1.0, np.inf]):
        with pytest.raises(MeasureError):
            scurve.write_record(tmp_path / "bad.txt", STEP, values)


# NOISE HITS

def hit_record():
    """HIT high at the start, then five pulses: six falling edges and five rising."""
    edges = [0.2e-6, 1.0e-6, 1.1e-6, 2.5e-6, 2.6e-6, 4.0e-6, 4.3e-6, 6.0e-6, 6.1e-6, 8.5e-6, 8.6e-6]
    knots, levels = [0.0], [1.8]
    for number, edge in enumerate(edges):
        knots += [edge, edge + 1e-9]
        levels += [levels[-1], 1.8 * (number % 2)]
    time = np.linspace(0.0, 10e-6, 10001)
    return time, np.interp(time, knots + [10e-6], levels + [0.0])


def test_hits_count_rising_edges_only():
    time, hit = hit_record()
    assert scurve.count_hits(time, hit, 0.9) == (5, pytest.approx(10e-6, rel=1e-9, abs=0))
    assert scurve.count_hits(time, 1.8 - hit, 0.9)[0] == 6


def test_hits_after_the_start():
    time, hit = hit_record()
    assert scurve.count_hits(time, hit, 0.9, start=3e-6) == (3, pytest.approx(7e-6, rel=1e-9, abs=0))
    assert scurve.count_hits(time, hit, 0.9, start=2.5e-6)[0] == 4
    assert scurve.count_hits(time, hit, 0.9, start=2.501e-6)[0] == 3
    assert scurve.count_hits(time, hit, 0.9, start=9e-6) == (0, pytest.approx(1e-6, rel=1e-9, abs=0))


def test_hits_refuse_garbled_records():
    time, hit = hit_record()
    for start in (-1e-6, 10e-6, 11e-6, np.nan):
        with pytest.raises(MeasureError):
            scurve.count_hits(time, hit, 0.9, start=start)
    with pytest.raises(MeasureError):
        scurve.count_hits(time[:1], hit[:1], 0.9)
    with pytest.raises(MeasureError):
        scurve.count_hits(time[:-1], hit, 0.9)
    with pytest.raises(MeasureError):
        scurve.count_hits(time, hit, np.nan)


# POISSON INTERVAL

@pytest.mark.parametrize("count, low, high", [(0, 0.0, 3.6889), (1, 0.02532, 5.5716),
                                              (10, 4.7954, 18.390), (50, 37.111, 65.919)])
def test_poisson_interval_known_values(count, low, high):
    assert scurve.poisson_interval(count) == pytest.approx((low, high), rel=2e-4, abs=1e-9)


def test_poisson_interval_level():
    assert scurve.poisson_interval(0, 0.9) == pytest.approx((0.0, -math.log(0.05)), rel=1e-9)
    assert scurve.poisson_interval(np.int64(50)) == pytest.approx(scurve.poisson_interval(50.0))


def test_poisson_interval_refuses_a_bad_count():
    for count in (-1, 2.5, -0.5):
        with pytest.raises(MeasureError):
            scurve.poisson_interval(count)


@pytest.mark.parametrize("call", [lambda: scurve.poisson_interval(math.nan),
                                  lambda: scurve.poisson_interval(math.inf),
                                  lambda: scurve.charge_plan(THRESHOLD, WIDTH, math.nan, 1),
                                  lambda: scurve.noise_record(SWEEP, POLE, STEP, math.nan, 1)],
                         ids=["poisson_nan", "poisson_inf", "plan_nan", "record_nan"])
def test_count_that_is_not_finite_is_refused(call):
    with pytest.raises(MeasureError):
        call()


# GARBLED DECISIONS

def test_fit_and_step_refuse_garbled_decisions():
    charges, fired = train(THRESHOLD, WIDTH, 12, count=200)
    broken = charges.copy()
    broken[17] = np.nan
    decisions = fired.astype(int)
    decisions[3] = 2
    cases = [(broken, fired), (charges[:-1], fired), (charges, fired[:-1]),
             (charges, np.ones(charges.size, bool)), (charges, np.zeros(charges.size, int)),
             (charges, decisions), (charges, np.where(fired, 0.5, 0.0)),
             (charges, np.where(fired, 1.0, np.nan)), (charges[:2], fired[:2]),
             (np.stack([charges, charges]), np.stack([fired, fired]))]
    for function in (scurve.fit_s_curve, scurve.step_point):
        for case in cases:
            with pytest.raises(MeasureError):
                function(*case)


def test_fit_refuses_decisions_that_do_not_overlap():
    charges = scurve.charge_plan(THRESHOLD, WIDTH, 200, 13)
    with pytest.raises(MeasureError, match="do not overlap"):
        scurve.fit_s_curve(charges, charges > THRESHOLD)


def test_binomial_interval_known_values():
    # Clopper-Pearson for 0, 5 and 10 of 10 at 95 %
    assert scurve.binomial_interval(0, 10) == pytest.approx((0.0, 0.30850), abs=1e-5)
    low, high = scurve.binomial_interval(5, 10)
    assert (low, high) == pytest.approx((0.18709, 0.81291), abs=1e-5)
    assert scurve.binomial_interval(10, 10) == pytest.approx((0.69150, 1.0), abs=1e-5)


def test_binomial_interval_refuses_impossible_counts():
    for successes, trials in ((3, 2), (-1, 5), (1.5, 4), (0, 0), (float("nan"), 3)):
        with pytest.raises(MeasureError):
            scurve.binomial_interval(successes, trials)
