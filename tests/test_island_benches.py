import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import inject  # noqa: E402
import island  # noqa: E402
import startup  # noqa: E402
from egrix import measure  # noqa: E402

# ISLAND TRAIN

LEVEL = 0.9
TIME = np.arange(0.0, island.RAMP + island.WAIT + 4 * island.SLOT + 1e-6, 20e-9)


def waves(missing=(), extra=(), bumps=None):
    """HIT and OUT of four pixels for the island's train, with hits left out or added.

    missing and extra are (pixel, hit index) pairs; bumps maps (victim, hit index) to the
    height in volts of a bump on the victim's OUT during that hit.
    """
    hits = island.train()
    hit_waves = [np.zeros_like(TIME) for _ in range(island.PIXELS)]
    outs = [np.full_like(TIME, 0.72) for _ in range(island.PIXELS)]
    for index, (when, pixel, _) in enumerate(hits):
        if (pixel, index) not in missing:
            hit_waves[pixel][(TIME >= when + 50e-9) & (TIME < when + 250e-9)] = 1.8
        outs[pixel][(TIME >= when) & (TIME < when + 1e-6)] += 0.12
    for pixel, index in extra:
        when = hits[index][0]
        hit_waves[pixel][(TIME >= when + 3e-6) & (TIME < when + 3.2e-6)] = 1.8
    for (victim, index), height in (bumps or {}).items():
        when = hits[index][0]
        outs[victim][(TIME >= when + 1e-6) & (TIME < when + 2e-6)] += height
    return hit_waves, outs, hits


def test_a_clean_train_has_no_error():
    hit_waves, outs, hits = waves()
    errors, excursion = island.judge(TIME, hit_waves, outs, hits, LEVEL)
    assert errors == 0
    assert np.allclose(excursion, 0.0)


def test_a_missed_hit_and_a_neighbour_hit_each_count_once():
    hit_waves, outs, hits = waves(missing=[(2, 4)], extra=[(1, 0)])
    errors, _ = island.judge(TIME, hit_waves, outs, hits, LEVEL)
    assert errors == 2


def test_the_largest_neighbour_excursion_is_kept_in_either_order():
    for first, second in ((2e-3, 5e-3), (5e-3, 2e-3)):
        hit_waves, outs, hits = waves(bumps={(3, 0): first, (3, 1): second, (1, 6): 1e-3})
        _, excursion = island.judge(TIME, hit_waves, outs, hits, LEVEL)
        assert excursion[3] == pytest.approx(5e-3)
        assert excursion[1] == pytest.approx(1e-3)
        assert excursion[0] == pytest.approx(0.0)


def test_a_garbled_wave_fails():
    hit_waves, outs, hits = waves()
    outs[1][500] = np.nan
    with pytest.raises(measure.MeasureError):
        island.judge(TIME, hit_waves, outs, hits, LEVEL)


def test_each_pixel_is_hit_twice_in_turn():
    hits = island.train()
    assert [pixel for _, pixel, _ in hits] == [0, 0, 1, 1, 2, 2, 3, 3]
    assert all(later > earlier for (earlier, _, _), (later, _, _) in zip(hits, hits[1:]))
    assert sorted({electrons for _, _, electrons in hits}) == [6000.0, 50000.0]


# INJECTED CHARGE

def edge_current(charge, edge, offset=0.0, width=5e-9):
    time = np.arange(edge - 20e-9, edge + 250e-9, inject.MAX_STEP)
    current = np.full_like(time, -offset)
    current[(time >= edge) & (time < edge + width)] -= charge / width
    return time, current


def test_the_charge_of_an_edge_is_its_integral():
    charge = 1000 * measure.ELECTRON
    time, current = edge_current(charge, 100e-9)
    total, settle = inject.delivered(time, current, 100e-9)
    assert total == pytest.approx(charge, rel=0.02)
    assert 0 < settle < 10e-9


def test_a_steady_current_is_taken_off():
    charge = 500 * measure.ELECTRON
    time, current = edge_current(charge, 100e-9, offset=1e-12)
    total, _ = inject.delivered(time, current, 100e-9)
    assert total == pytest.approx(charge, rel=0.02)


def test_a_record_that_misses_the_window_fails():
    time, current = edge_current(1e-16, 100e-9)
    with pytest.raises(measure.MeasureError):
        inject.delivered(time[time > 95e-9], current[time > 95e-9], 100e-9)


# BIAS LINE SETTLING

def test_a_line_settles_when_it_last_leaves_the_band():
    time = np.linspace(0, 1e-3, 10001)
    wave = 0.6 * (1 - np.exp(-time / 20e-6))
    expected = -20e-6 * np.log(startup.TOLERANCE)
    assert startup.settling(time, wave, 0.6) == pytest.approx(expected, abs=2e-6)


def test_a_line_that_never_settles_takes_the_whole_record():
    time = np.linspace(0, 1e-3, 101)
    assert startup.settling(time, np.full_like(time, 0.5), 0.6) == time[-1]


def test_a_garbled_line_fails():
    time = np.linspace(0, 1e-3, 101)
    wave = np.full_like(time, 0.6)
    wave[40] = np.nan
    with pytest.raises(measure.MeasureError):
        startup.settling(time, wave, 0.6)
