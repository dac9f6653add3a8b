import math

import numpy as np
import pytest

from egrix import measure
from egrix.measure import MeasureError


def trapezoid_pulse(start, width, edge=1e-9, high=1.8, step=0.1e-9, length=400e-9):
    t = np.arange(0.0, length, step)
    v = np.interp(t, [0, start, start + edge, start + edge + width, start + 2 * edge + width,
                      length], [0, 0, high, high, 0, 0])
    return t, v


# PULSE EDGES

def test_pulse_width_known():
    t, v = trapezoid_pulse(50e-9, 120e-9)
    assert measure.pulse_width(t, v, 0.9) == pytest.approx(121e-9, abs=0.05e-9)


def test_crossing_directions_are_not_swapped():
    t, v = trapezoid_pulse(50e-9, 120e-9)
    rise = measure.crossings(t, v, 0.9, 1)
    fall = measure.crossings(t, v, 0.9, -1)
    assert rise[0] == pytest.approx(50.5e-9, abs=0.05e-9)
    assert fall[0] == pytest.approx(171.5e-9, abs=0.05e-9)


def test_two_pulses_in_both_orders():
    t = np.arange(0, 600e-9, 0.1e-9)
    for first, second in ((40e-9, 90e-9), (90e-9, 40e-9)):
        v = np.interp(t, [0, 100e-9, 101e-9, 101e-9 + first, 102e-9 + first, 300e-9, 301e-9,
                          301e-9 + second, 302e-9 + second, 600e-9],
                      [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
        widths = [end - start for start, end in measure.pulses(t, v, 0.9)]
        assert widths == pytest.approx([first + 1e-9, second + 1e-9], abs=0.05e-9)
        with pytest.raises(MeasureError):
            measure.pulse_width(t, v, 0.9)


def test_crossings_are_interpolated_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.0, 1.5, 1.8, 0.6, 0.0])
    assert measure.crossings(t, v, 0.9, 1) == pytest.approx([1.6], abs=1e-12)
    assert measure.crossings(t, v, 0.9, -1) == pytest.approx([3.75], abs=1e-12)
    assert measure.pulse_width(t, v, 0.9) == pytest.approx(2.15, abs=1e-12)


def test_record_that_starts_high_is_refused():
    t = np.arange(11.0)
    v = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 0.0, 0.0, 0.0])
    with pytest.raises(MeasureError, match="starts above"):
        measure.pulses(t, v, 0.9)
    assert np.array(measure.pulses(t[2:], v[2:], 0.9)) == pytest.approx(np.array([[3.5, 5.5]]))


def test_record_that_ends_high_is_refused():
    t = np.arange(11.0)
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8])
    with pytest.raises(MeasureError, match="ends above"):
        measure.pulses(t, v, 0.9)
    assert np.array(measure.pulses(t[:7], v[:7], 0.9)) == pytest.approx(np.array([[1.5, 3.5]]))


def test_unfinished_pulse_fails():
    t, v = trapezoid_pulse(300e-9, 200e-9)
    with pytest.raises(MeasureError):
        measure.pulse_width(t, v, 0.9)
    with pytest.raises(MeasureError):
        measure.pulse_width(t, 1.8 - v, 0.9)


def test_garbled_waveform_fails():
    t, v = trapezoid_pulse(50e-9, 120e-9)
    for bad in (np.nan, np.inf):
        garbled = v.copy()
        garbled[100] = bad
        with pytest.raises(MeasureError, match="not finite"):
            measure.pulses(t, garbled, 0.9)
        garbled = t.copy()
        garbled[100] = bad
        with pytest.raises(MeasureError, match="not finite"):
            measure.crossings(garbled, v, 0.9, 1)
    with pytest.raises(MeasureError):
        measure.pulses(t[:10], v, 0.9)
    with pytest.raises(MeasureError):
        measure.pulses(t[:1], v[:1], 0.9)
    with pytest.raises(MeasureError):
        measure.pulses(np.stack([t, t]), np.stack([v, v]), 0.9)
    for direction in (0, 2, True):
        with pytest.raises(MeasureError):
            measure.crossings(t, v, 0.9, direction)
    for level in (np.nan, np.inf, None, "0.9"):
        with pytest.raises(MeasureError):
            measure.crossings(t, v, level, 1)
        with pytest.raises(MeasureError):
            measure.pulses(t, v, level)


def test_time_that_runs_backwards_fails():
    t, v = trapezoid_pulse(50e-9, 120e-9)
    with pytest.raises(MeasureError, match="monotonic"):
        measure.pulses(t[::-1], v, 0.9)
    stepped = t.copy()
    stepped[2000] = stepped[1998]
    with pytest.raises(MeasureError, match="monotonic"):
        measure.crossings(stepped, v, 0.9, 1)
    with pytest.raises(MeasureError, match="monotonic"):
        measure.charge(stepped, v)


# CHARGE

def test_charge_of_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t > 2e-9) & (t < 4e-9), -80e-6, 0.0)
    q = measure.charge(t, i)
    assert measure.electrons(q) == pytest.approx(-80e-6 * 2e-9 / 1.602176634e-19, rel=0.01)
    assert measure.charge(t, i, 5e-9, 10e-9) == 0.0
    with pytest.raises(MeasureError):
        measure.charge(t, i, 11e-9, 12e-9)
    with pytest.raises(MeasureError):
        measure.charge(t, i, np.nan, 10e-9)
    with pytest.raises(MeasureError):
        measure.charge(t, i, 0.0, np.nan)


def test_charge_window_keeps_its_sign_and_edges():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, 1e-6, -3e-6)
    assert measure.charge(t, i, 0.0, 4e-9) == pytest.approx(4e-15, rel=1e-9)
    assert measure.charge(t, i, 6e-9, 10e-9) == pytest.approx(-12e-15, rel=1e-9)


# THRESHOLD BISECTION

# DECIMATION

def test_simplify_keeps_corners_of_a_trapezoid():
    t, v = trapezoid_pulse(50e-9, 120e-9)
    kept = measure.simplify(t, v, 1e-3)
    assert list(t[kept]) == pytest.approx([0, 50e-9, 51e-9, 171e-9, 172e-9, t[-1]], abs=0.05e-9)


def test_simplify_stays_within_tolerance():
    t = np.linspace(0, 1e-6, 4001)
    v = 0.02 * (1 - np.exp(-t / 10e-9)) * np.exp(-t / 200e-9)
    kept = measure.simplify(t, v, 5e-5)
    assert np.max(np.abs(np.interp(t, t[kept], v[kept]) - v)) <= 5e-5
    assert 10 < len(kept) < 100


def test_simplify_refuses_bad_tolerance():
    t, v = trapezoid_pulse(50e-9, 120e-9)
    for tolerance in (0, -1e-3, float("nan")):
        with pytest.raises(MeasureError):
            measure.simplify(t, v, tolerance)


def test_bisect_finds_known_threshold():
    calls = []

    def fires(q):
        calls.append(q)
        return q >= 1234.5

    low, high = measure.bisect(fires, 0.0, 4000.0, 0.5, 20)
    assert low < 1234.5 <= high
    assert high - low <= 0.5
    assert len(calls) <= 22


def test_bisect_uses_exactly_the_steps_it_needs():
    calls = []

    def fires(q):
        calls.append(q)
        return q >= 5.3

    # 16 to 1 takes four halvings
    assert measure.bisect(fires, 0.0, 16.0, 1.0, 4) == (5.0, 6.0)
    assert calls == [0.0, 16.0, 8.0, 4.0, 6.0, 5.0]
    with pytest.raises(MeasureError, match="used its steps"):
        measure.bisect(fires, 0.0, 16.0, 1.0, 3)


def test_bisect_keeps_the_firing_side_high():
    assert measure.bisect(lambda q: q >= 12.7, 0.0, 16.0, 1.0, 4) == (12.0, 13.0)
    assert measure.bisect(lambda q: q >= 2.1, 0.0, 16.0, 1.0, 4) == (2.0, 3.0)


def test_bisect_takes_a_near_bracket_that_holds_the_change():
    calls = []

    def fires(q):
        calls.append(q)
        return q >= 5.3

    assert measure.bisect(fires, 0.0, 16.0, 1.0, 4, near=(4.0, 8.0)) == (5.0, 6.0)
    assert calls == [4.0, 8.0, 6.0, 5.0]


def test_bisect_falls_back_on_either_side_of_a_near_bracket():
    for boundary, near in ((2.1, (4.0, 8.0)), (12.7, (4.0, 8.0)), (7.5, (-3.0, 9.0))):
        calls = []

        def fires(q):
            calls.append(q)
            return q >= boundary

        low, high = measure.bisect(fires, 0.0, 16.0, 0.25, 12, near=near)
        assert low < boundary <= high and high - low <= 0.25
        assert len(calls) == len(set(calls))


def test_bisect_near_bracket_keeps_the_end_checks():
    with pytest.raises(MeasureError, match="low end"):
        measure.bisect(lambda q: q >= -1.0, 0.0, 16.0, 1.0, 8, near=(4.0, 8.0))
    with pytest.raises(MeasureError, match="high end"):
        measure.bisect(lambda q: q >= 20.0, 0.0, 16.0, 1.0, 8, near=(4.0, 8.0))
    with pytest.raises(MeasureError, match="outside"):
        measure.bisect(lambda q: q >= 5.0, 0.0, 16.0, 1.0, 8, near=(20.0, 30.0))
    with pytest.raises(MeasureError):
        measure.bisect(lambda q: q >= 5.0, 0.0, 16.0, 1.0, 8, near=(np.nan, 8.0))


def test_bisect_refuses_garbled_arguments():
    fires = lambda q: q > 30  # noqa: E731
    for low, high, resolution, steps in ((np.nan, 40.0, 0.1, 30), (20.0, np.nan, 0.1, 30),
                                         (20.0, 40.0, np.nan, 30), (20.0, np.inf, 0.1, 30),
                                         (20.0, 40.0, 0.1, 30.0), (20.0, 40.0, 0.1, True),
                                         (40.0, 20.0, 0.1, 30), (20.0, 40.0, 0.0, 30),
                                         (20.0, 40.0, 0.1, 0)):
        with pytest.raises(MeasureError):
            measure.bisect(fires, low, high, resolution, steps)
    for answer in (None, 1, np.nan, "yes"):
        with pytest.raises(MeasureError, match="not true or false"):
            measure.bisect(lambda q, answer=answer: answer, 20.0, 40.0, 0.1, 30)


def test_bisect_refuses_empty_bracket():
    with pytest.raises(MeasureError):
        measure.bisect(lambda q: q > 10, 20.0, 40.0, 0.1, 30)
    with pytest.raises(MeasureError):
        measure.bisect(lambda q: q > 50, 20.0, 40.0, 0.1, 30)
    with pytest.raises(MeasureError):
        measure.bisect(lambda q: q > 30, 20.0, 40.0, 1e-9, 5)


# NOISE

def test_white_noise_integral():
    f = np.logspace(3, 9, 2001)
    density = np.where(f <= 1e8, 1e-7, 0.0)
    assert measure.integrated_noise(f, density) == pytest.approx(1e-7 * math.sqrt(1e8 - 1e3),
                                                                 rel=0.01)


def test_enc_scales_with_gain():
    f = np.logspace(3, 9, 2001)
    density = np.full(f.shape, 1e-8)
    rms = measure.integrated_noise(f, density)
    assert measure.enc(f, density, 18e-6) == pytest.approx(rms / 18e-6, rel=1e-9)
    assert measure.enc(f, density, 36e-6) == pytest.approx(rms / 36e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.enc(f, density, -18e-6)
    with pytest.raises(MeasureError):
        measure.enc(f, -density, 18e-6)
    for gain in (np.nan, np.inf, 0.0):
        with pytest.raises(MeasureError):
            measure.enc(f, density, gain)
    garbled = density.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        measure.enc(f, garbled, 18e-6)


# S-CURVE

def test_s_curve_known_point_and_width():
    q = np.linspace(500, 1500, 201)
    p = np.array([0.5 * (1 + math.erf((x - 1040) / (85 * math.sqrt(2)))) for x in q])
    middle, width = measure.s_curve(q, p)
    assert middle == pytest.approx(1040, abs=1)
    assert width == pytest.approx(85, abs=2)


def test_s_curve_between_coarse_points():
    q = [0.0, 100.0, 200.0, 300.0, 400.0]
    middle, width = measure.s_curve(q, [0.0, 0.1, 0.5, 0.9, 1.0])
    assert middle == pytest.approx(200.0, abs=1e-9)
    assert width == pytest.approx(0.5 * (285.325 - 114.675), abs=1e-9)
    middle, width = measure.s_curve(q, [0.0, 0.05, 0.2, 0.6, 1.0])
    assert middle == pytest.approx(275.0, abs=1e-9)
    assert width == pytest.approx(0.5 * (360.325 - 172.466666666667), abs=1e-9)


def test_s_curve_takes_the_running_maximum():
    # the dip at 300 e- is counting noise, so the first rise through 50 % is kept
    q = [0.0, 100.0, 200.0, 300.0, 400.0, 500.0]
    middle, _ = measure.s_curve(q, [0.0, 0.4, 0.2, 0.8, 0.9, 1.0])
    assert middle == pytest.approx(200.0 + 100.0 * 0.1 / 0.4, abs=1e-9)


def test_s_curve_refuses_garbage():
    q = np.linspace(500, 1500, 11)
    with pytest.raises(MeasureError):
        measure.s_curve(q, np.full(11, 0.5))
    with pytest.raises(MeasureError):
        measure.s_curve(q[::-1], np.linspace(0, 1, 11))
    with pytest.raises(MeasureError):
        measure.s_curve(q, np.linspace(1, 0, 11))
    with pytest.raises(MeasureError):
        measure.s_curve(q, np.linspace(0, 1.2, 11))
    with pytest.raises(MeasureError):
        measure.s_curve(q[:2], [0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.s_curve(q, np.linspace(0, 1, 10))


def test_s_curve_refuses_a_charge_that_is_not_finite():
    p = np.linspace(0, 1, 11)
    for bad in (np.nan, np.inf):
        for index in (0, 5, 10):
            q = np.linspace(500, 1500, 11)
            q[index] = bad
            with pytest.raises(MeasureError, match="finite"):
                measure.s_curve(q, p)
        fractions = p.copy()
        fractions[5] = bad
        with pytest.raises(MeasureError, match="finite"):
            measure.s_curve(np.linspace(500, 1500, 11), fractions)


def test_s_curve_must_reach_one_sigma_on_each_side():
    q = np.linspace(500, 1500, 11)
    with pytest.raises(MeasureError, match="span"):
        measure.s_curve(q, np.linspace(0.0, 0.84, 11))
    with pytest.raises(MeasureError, match="span"):
        measure.s_curve(q, np.linspace(0.16, 1.0, 11))
