from types import SimpleNamespace

import numpy as np
import pytest

from egrix import measure
from egrix.bench import STEP_EDGE, Channel, step_charge
from egrix.measure import MeasureError

ELECTRON = measure.ELECTRON
FIRST = 100e-9
SECOND = 290e-9
STOP = 1.8e-6
STANDING = 2.4e-12
# step of 6000 e-: 5700 e- in a 2 ns triangle, 300 e- in a slower tail of its own
FAST = 5700 * ELECTRON
TAIL = 300 * ELECTRON
TAIL_TIMES = (50e-9, 2e-9)
RETURN_TAU = 150e-9
RETURN_PEAK = 0.5e-9         # amperes, 115 e- over the 300 ns after the second step


def returning(t):
    """The earlier hit's return current, from the first step on."""
    return np.where(t >= FIRST, RETURN_PEAK * np.exp(-(t - FIRST) / RETURN_TAU), 0.0)


def step(t):
    """The second step's own current, of exactly FAST + TAIL to infinity."""
    after = t - SECOND
    triangle = np.clip(1 - np.abs(after - 1e-9) / 1e-9, 0, None) * FAST / 1e-9
    slow, fast = TAIL_TIMES
    since = np.clip(after, 0, None)
    tail = np.where(after >= 0, TAIL / (slow - fast) * (np.exp(-since / slow) - np.exp(-since / fast)),
                    0.0)
    return triangle + tail


def records(sign=1, offset=0.0):
    """The train with its second step on a fine grid, and without it on a coarse one."""
    fine = np.sort(np.concatenate((np.arange(0, STOP, 0.1e-9), [STOP],
                                   SECOND + np.array([0.0, 1e-9, 2e-9]))))
    coarse = np.concatenate((np.arange(0.3e-9, STOP, 2e-9), [STOP]))
    current = sign * (STANDING + returning(fine) + step(fine))
    without = sign * (STANDING + offset + returning(coarse))
    return fine, current, coarse, without


def window_return(start, end):
    return RETURN_PEAK * RETURN_TAU * (np.exp(-(start - FIRST) / RETURN_TAU)
                                       - np.exp(-(end - FIRST) / RETURN_TAU))


def known_step(end):
    slow, fast = TAIL_TIMES
    after = end - SECOND
    tail = slow * (1 - np.exp(-after / slow)) - fast * (1 - np.exp(-after / fast))
    return FAST + TAIL / (slow - fast) * tail


START = SECOND - STEP_EDGE


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("end", [SECOND + 300e-9, STOP])
def test_step_on_a_return_reads_its_own_charge(sign, end):
    fine, current, coarse, without = records(sign)
    found = step_charge(fine, current, coarse, without, START, end)
    assert found / ELECTRON == pytest.approx(sign * known_step(end) / ELECTRON, abs=0.5)


def test_reading_without_the_correction_holds_the_return():
    fine, current, coarse, without = records()
    end = SECOND + 300e-9
    assert window_return(START, end) / ELECTRON > 100
    rest = (fine >= START - 20e-9) & (fine < START)
    naive = measure.charge(fine, current - np.mean(current[rest]), START, end)
    corrected = step_charge(fine, current, coarse, without, START, end)
    # the naive reading takes the rest's level on for the whole window, so it loses the
    # decay of the return below that level and keeps the rest
    level = np.mean(returning(fine[rest]))
    expected = known_step(end) + window_return(START, end) - level * (end - START)
    assert naive / ELECTRON == pytest.approx(expected / ELECTRON, abs=1.0)
    assert corrected / ELECTRON == pytest.approx(known_step(end) / ELECTRON, abs=0.5)
    whole = measure.charge(fine, current - STANDING, START, end)
    assert (whole - corrected) / ELECTRON == pytest.approx(window_return(START, end) / ELECTRON,
                                                          abs=0.5)


def test_swapped_records_read_the_opposite_sign():
    fine, current, coarse, without = records()
    found = step_charge(coarse, without, fine, current, START, STOP)
    assert found / ELECTRON == pytest.approx(-known_step(STOP) / ELECTRON, abs=0.5)


def test_an_offset_between_the_runs_is_taken_off():
    fine, current, coarse, without = records(offset=5e-12)
    found = step_charge(fine, current, coarse, without, START, STOP)
    assert found / ELECTRON == pytest.approx(known_step(STOP) / ELECTRON, abs=0.5)


def test_ringing_from_point_to_point_reads_nothing():
    # the trapezoidal rule's ringing of the source current, 8 nA on a 2 ns grid; the window's
    # ends lie between that grid's points, where an interpolated current would be 25 e- off
    fine, current, coarse, without = records()
    ringing = without + 8e-9 * (-1.0) ** np.arange(coarse.size)
    for end in (SECOND + 300e-9, SECOND + 301e-9):
        found = step_charge(fine, current, coarse, ringing, START, end)
        assert found / ELECTRON == pytest.approx(known_step(end) / ELECTRON, abs=0.5)


def test_a_step_later_than_the_window_reads_nothing():
    fine, current, coarse, without = records()
    found = step_charge(fine, current, coarse, without, 200e-9, SECOND - 5e-9)
    assert abs(found / ELECTRON) < 0.05


@pytest.mark.parametrize("sign", [1, -1])
def test_channel_reads_carriers_of_its_own_polarity(sign):
    fine, current, coarse, without = records(sign)
    channel = SimpleNamespace(sign=sign)
    found = Channel.injected_at(channel, {"time": fine, "vq#branch": current}, SECOND,
                                {"time": coarse, "vq#branch": without})
    assert found == pytest.approx(known_step(STOP) / ELECTRON, abs=0.5)


def test_no_rest_before_the_step_fails():
    fine, current, coarse, without = records()
    late = fine >= START - 10e-9
    with pytest.raises(MeasureError, match="rest"):
        step_charge(fine[late], current[late], coarse, without, START, STOP)
    late = coarse >= START - 10e-9
    with pytest.raises(MeasureError, match="rest"):
        step_charge(fine, current, coarse[late], without[late], START, STOP)


def test_a_step_outside_the_record_fails():
    fine, current, coarse, without = records()
    with pytest.raises(MeasureError):
        step_charge(fine, current, coarse, without, STOP + 100e-9, STOP + 400e-9)
    with pytest.raises(MeasureError, match="ends before"):
        step_charge(fine, current, coarse, without, START, STOP + 1e-9)
    short = coarse < STOP - 100e-9
    with pytest.raises(MeasureError, match="ends before"):
        step_charge(fine, current, coarse[short], without[short], START, STOP)
    with pytest.raises(MeasureError):
        step_charge(fine, current, coarse, without, 0.0, STOP)
    with pytest.raises(MeasureError):
        step_charge(fine, current, coarse, without, START, START)


def test_nan_fails():
    fine, current, coarse, without = records()
    bad = current.copy()
    bad[5000] = np.nan
    with pytest.raises(MeasureError):
        step_charge(fine, bad, coarse, without, START, STOP)
    bad = without.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        step_charge(fine, current, coarse, bad, START, STOP)
    for start, end in ((np.nan, STOP), (START, np.nan)):
        with pytest.raises(MeasureError):
            step_charge(fine, current, coarse, without, start, end)
    with pytest.raises(MeasureError):
        step_charge(fine, current, coarse, without, START, STOP, rest=np.nan)


def test_a_record_without_the_source_fails():
    fine, current, coarse, without = records()
    with pytest.raises(MeasureError):
        Channel.injected_at(SimpleNamespace(sign=1), {"time": fine, "hit": current}, SECOND,
                            {"time": coarse, "vq#branch": without})
