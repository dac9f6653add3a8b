import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import pulses  # noqa: E402


class Started(Exception):
    pass


def channel(*args, **kwargs):
    raise Started


@pytest.fixture
def no_channel(monkeypatch):
    monkeypatch.setattr(pulses, "Channel", channel)


def test_hole_mode_is_refused_before_any_simulation(monkeypatch, no_channel):
    monkeypatch.setenv("SIGNOFF_POL", "1")
    with pytest.raises(SystemExit, match="electron mode only"):
        pulses.main()


def test_electron_mode_goes_on_to_the_channel(monkeypatch, no_channel):
    monkeypatch.setenv("SIGNOFF_POL", "0")
    with pytest.raises(Started):
        pulses.main()


@pytest.mark.parametrize("value", ["2", "high", "0.5"])
def test_a_garbled_polarity_fails(monkeypatch, no_channel, value):
    monkeypatch.setenv("SIGNOFF_POL", value)
    with pytest.raises(SystemExit, match="not 0 or 1"):
        pulses.main()
