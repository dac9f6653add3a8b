import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import damping  # noqa: E402
from egrix import measure  # noqa: E402
from egrix.measure import MeasureError  # noqa: E402

STEP = 100e-9
BASELINE = 0.65
PEAK, UNDERSHOOT, LOBE = 0.100, 0.035, 0.008
SPANS = (100e-9, 300e-9, 400e-9)     # half periods of the peak, undershoot and second lobe


def ringing(sign=1, length=2.5e-6, points=25001):
    """Half sines of known height after STEP, one after another, then the baseline."""
    t = np.linspace(0.0, length, points)
    v = np.full(t.shape, BASELINE)
    start = STEP
    for height, span in zip((PEAK, -UNDERSHOOT, LOBE), SPANS):
        inside = (t >= start) & (t <= start + span)
        v[inside] += sign * height * np.sin(np.pi * (t[inside] - start) / span)
        start += span
    return t, v


# KNOWN PULSE

def test_rising_pulse_known():
    found = measure.pulse_return(*ringing(1), STEP, 1)
    assert found["peak"] == pytest.approx(PEAK, rel=1e-6)
    assert found["undershoot"] == pytest.approx(UNDERSHOOT, rel=1e-6)
    assert found["lobe"] == pytest.approx(LOBE, rel=1e-6)
    assert found["peak_at"] == pytest.approx(50e-9, abs=0.2e-9)
    assert found["undershoot_at"] == pytest.approx(250e-9, abs=0.2e-9)
    assert found["lobe_at"] == pytest.approx(600e-9, abs=0.2e-9)


def test_falling_pulse_gives_the_same_magnitudes():
    rising = measure.pulse_return(*ringing(1), STEP, 1)
    falling = measure.pulse_return(*ringing(-1), STEP, -1)
    assert falling == pytest.approx(rising, rel=1e-9, abs=1e-15)
    assert all(value >= 0 for value in falling.values())


def test_baseline_comes_from_the_rest():
    t, v = ringing(-1)
    found = measure.pulse_return(t, v + 0.2, STEP, -1)
    assert found["peak"] == pytest.approx(PEAK, rel=1e-6)
    assert found["undershoot"] == pytest.approx(UNDERSHOOT, rel=1e-6)


def test_return_without_undershoot():
    t = np.linspace(0.0, 2.5e-6, 25001)
    v = BASELINE - 0.05 * np.clip((t - STEP) / 20e-9, 0, 1) * np.exp(-np.clip(t - STEP, 0, None) / 200e-9)
    found = measure.pulse_return(t, v, STEP, -1)
    assert found["undershoot"] == 0.0
    assert found["peak"] == pytest.approx(0.05 * np.exp(-0.1), rel=1e-3)


# REFUSED INPUT

@pytest.mark.parametrize("sign", [0, 2, -2, 0.5, True, None, "1"])
def test_sign_must_be_plus_or_minus_one(sign):
    with pytest.raises(MeasureError):
        measure.pulse_return(*ringing(1), STEP, sign)


@pytest.mark.parametrize("sign", [1, -1])
def test_pulse_the_other_way_is_refused(sign):
    # the falling pulse read as rising would otherwise measure its own return as the pulse
    with pytest.raises(MeasureError, match="other way"):
        measure.pulse_return(*ringing(-sign), STEP, sign)


def test_record_without_rest_is_refused():
    t, v = ringing(1)
    keep = t >= STEP
    with pytest.raises(MeasureError, match="rest"):
        measure.pulse_return(t[keep], v[keep], STEP, 1)


def test_record_that_ends_at_the_step_is_refused():
    t, v = ringing(1)
    keep = t <= STEP
    with pytest.raises(MeasureError):
        measure.pulse_return(t[keep], v[keep], STEP, 1)


def test_record_that_ends_in_the_undershoot_is_refused():
    t, v = ringing(1)
    keep = t <= STEP + 200e-9
    with pytest.raises(MeasureError, match="turns back"):
        measure.pulse_return(t[keep], v[keep], STEP, 1)


def test_flat_record_is_refused():
    t = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.pulse_return(t, np.full(t.shape, BASELINE), STEP, 1)


def test_garbled_records_are_refused():
    t, v = ringing(1)
    broken = v.copy()
    broken[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.pulse_return(t, broken, STEP, 1)
    with pytest.raises(MeasureError):
        measure.pulse_return(t, v[:-1], STEP, 1)
    with pytest.raises(MeasureError):
        measure.pulse_return(t[::-1], v, STEP, 1)
    with pytest.raises(MeasureError):
        measure.pulse_return(t, v, float("nan"), 1)
    with pytest.raises(MeasureError):
        measure.pulse_return(np.stack([t, t]), np.stack([v, v]), STEP, 1)


# EACH CHARGE'S RETURN

def shape(peak, undershoot, lobe, electrons):
    return {"peak": peak, "undershoot": undershoot, "lobe": lobe, "electrons": electrons,
            "peak_at": 50e-9, "undershoot_at": 250e-9, "lobe_at": 600e-9}


# 20 uV a carrier at 1500, so a 1000-carrier threshold stands 20 mV high
RETURNS = {1500.0: shape(0.030, 0.006, 0.002, 1500.0),
           6000.0: shape(0.100, 0.015, 0.001, 6000.0)}


def test_each_charge_and_the_worse():
    figures = damping.return_figures(RETURNS)
    assert figures["gain_uv_per_e"] == pytest.approx(20.0)
    assert figures["undershoot_1500e_pct"] == pytest.approx(20.0)
    assert figures["undershoot_6000e_pct"] == pytest.approx(15.0)
    assert figures["lobe_1500e_pct"] == pytest.approx(10.0)
    assert figures["lobe_6000e_pct"] == pytest.approx(5.0)
    assert figures["undershoot_pct"] == pytest.approx(20.0)
    assert figures["second_lobe_pct"] == pytest.approx(10.0)
    assert figures["undershoot_e"] == pytest.approx(750.0)


def test_the_worse_follows_the_larger_charge():
    returns = dict(RETURNS)
    returns[6000.0] = shape(0.100, 0.040, 0.004, 6000.0)
    figures = damping.return_figures(returns)
    assert figures["undershoot_pct"] == figures["undershoot_6000e_pct"] == pytest.approx(40.0)
    assert figures["second_lobe_pct"] == figures["lobe_6000e_pct"] == pytest.approx(20.0)


def test_missing_charge_is_refused():
    with pytest.raises(MeasureError, match="6000"):
        damping.return_figures({1500.0: RETURNS[1500.0]})


@pytest.mark.parametrize("key, value", [("peak", 0.0), ("peak", float("nan")), ("electrons", 0.0),
                                        ("undershoot", -0.001), ("lobe", None)])
def test_garbled_shape_is_refused(key, value):
    returns = {charge: dict(found) for charge, found in RETURNS.items()}
    returns[6000.0][key] = value
    with pytest.raises(MeasureError):
        damping.return_figures(returns)
