import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "records"))

import rate  # noqa: E402
import rate_record  # noqa: E402
from egrix.bench import STEP_EDGE, STEP_TIME  # noqa: E402

EPV = 10000.0    # electrons a volt, so 6000 carriers are a 0.6 V step


# PAIR STEPS

def test_pair_points_electrons_fall_from_start():
    points = rate.pair_points(6000.0, 200e-9, 3000.0, EPV)
    times = [0.0, STEP_TIME, STEP_TIME + STEP_EDGE, STEP_TIME + 200e-9,
             STEP_TIME + 200e-9 + STEP_EDGE]
    assert [t for t, _ in points] == pytest.approx(times)
    assert [v for _, v in points] == pytest.approx([1.8, 1.8, 1.2, 1.2, 0.9])


def test_pair_points_holes_rise_from_zero():
    points = rate.pair_points(6000.0, 200e-9, 3000.0, EPV, holes=True)
    assert [v for _, v in points] == pytest.approx([0.0, 0.0, 0.6, 0.6, 0.9])


def test_pair_points_without_first_hit():
    points = rate.pair_points(0.0, 1e-6, 1000.0, EPV, holes=True)
    assert [v for _, v in points] == pytest.approx([0.0, 0.0, 0.0, 0.0, 0.1])


# TRAIN STEPS

def test_train_steps_holes():
    line = rate.train_steps([(1e-6, 6000.0), (2e-6, 3000.0)], EPV, holes=True)
    assert line == "Vq q_src 0 PWL(0 0 1e-06 0 1.001e-06 0.6 2e-06 0.6 2.001e-06 0.9)"


def test_train_steps_electrons_as_before():
    line = rate.train_steps([(1e-6, 6000.0)], EPV)
    assert line == "Vq q_src 0 PWL(0 1.8 1e-06 1.8 1.001e-06 1.2)"


# BASELINE SHIFT WORDS

def test_drift_text_follows_the_shift():
    record = {"injected": np.array([250.0, 250.0]), "rates": np.array([0.25e6, 2.5e6])}
    falling = rate_record.drift_text([(-1e-3, -2e-3, 0.25e6), (-4e-3, -7e-3, 2.5e6)], record)
    rising = rate_record.drift_text([(1e-3, 2e-3, 0.25e6), (4e-3, 7e-3, 2.5e6)], record)
    assert "still falling" in falling and "3.0 mV" in falling and "7 mV low" in falling
    assert "still rising" in rising and "3.0 mV" in rising and "7 mV high" in rising
