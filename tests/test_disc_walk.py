import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import disc_walk  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


# RECORDED PULSES

@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_holds_the_three_pulses(corner):
    shapes, baseline, preamp_c = disc_walk.pulses(corner)
    assert sorted(shapes) == [1000, 1200, 6000]
    assert 0.8 < baseline < 0.95
    assert 30e-15 < preamp_c < 80e-15
    peaks = [np.max(shapes[q][1]) for q in (1000, 1200, 6000)]
    assert peaks == sorted(peaks) and peaks[0] > 0.01
    for time, excursion in shapes.values():
        assert time[0] == 0 and abs(excursion[0]) < 1e-4
        assert np.all(np.diff(time) > 0) and time[-1] >= 1e-6
        assert 20 < len(time) < 100


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        disc_walk.pulses("sf_hot")


# SOURCE BEHIND THE OUTPUT IMPEDANCE

def low_pass(points, tau, time):
    """OUT behind R with C to ground, the source given as PWL points, by small exact steps."""
    source_t, source_v = np.array(points).T
    out = np.zeros_like(time)
    for k in range(1, len(time)):
        dt = time[k] - time[k - 1]
        drive = np.interp(time[k] - dt / 2, source_t, source_v)
        out[k] = drive + (out[k - 1] - drive) * np.exp(-dt / tau)
    return out


def test_source_puts_the_recorded_shape_on_out():
    time, excursion = disc_walk.pulses("tt")[0][6000]
    tau = 14e-9
    grid = np.arange(0, disc_walk.START + 400e-9, 0.01e-9)
    out = low_pass(disc_walk.source_points(time, excursion, tau), tau, grid)
    during = grid > disc_walk.START
    wanted = np.interp(grid[during] - disc_walk.START, time, excursion)
    assert np.max(np.abs(out[during] - wanted)) < 0.005 * np.max(excursion)


def test_source_without_emphasis_lags():
    time, excursion = disc_walk.pulses("tt")[0][6000]
    tau = 14e-9
    grid = np.arange(0, disc_walk.START + 400e-9, 0.01e-9)
    out = low_pass(disc_walk.source_points(time, excursion, 0.0), tau, grid)
    during = grid > disc_walk.START
    wanted = np.interp(grid[during] - disc_walk.START, time, excursion)
    assert np.max(np.abs(out[during] - wanted)) > 0.1 * np.max(excursion)


def test_source_starts_and_ends_at_the_baseline_level():
    time, excursion = disc_walk.pulses("ss_cold")[0][1200]
    points = disc_walk.source_points(time, excursion, 14e-9)
    assert points[0] == (0.0, 0.0)
    assert points[-1][1] == pytest.approx(excursion[-1])
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))
