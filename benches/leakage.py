import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import THRESHOLD_HALF, Channel, emit

# the specification's range ends at 1 nA; 5 and 10 nA go to the datasheet
SWEEP = (5e-9, 10e-9)
# Holes bring leakage into IN, which the slow loop meets by lowering M_N's current, so it runs
# out of range at M1's idle current, a quarter of the tail; the shift is recorded up to there.
HOLE_SWEEP = (2e-9, 4e-9, 5e-9, 6e-9)
SWEEP_HALF = 200.0      # electrons; where the swept thresholds are looked for first
# hole mode's compensated range: the leakage that moves OUT's baseline this far
RANGE_MOVE = 5e-3
RANGE_SPAN = (0.5e-9, 40e-9)


def main():
    channel = Channel("leakage shift")
    # out of IN for electrons, into IN for holes
    sign = channel.sign
    channel.tune_threshold(1000.0)
    dark = channel.threshold(near=(1000.0 - THRESHOLD_HALF, 1000.0 + THRESHOLD_HALF))
    channel.set(ileak=sign * 1e-9)
    leaky = channel.threshold(near=(dark - THRESHOLD_HALF, dark + THRESHOLD_HALF))
    emit("threshold_e", dark)
    emit("threshold_1na_e", leaky)
    emit("shift_e", abs(leaky - dark))
    for current in HOLE_SWEEP if channel.holes else SWEEP:
        channel.set(ileak=sign * current)
        try:
            swept = channel.threshold(near=(dark - SWEEP_HALF, dark + SWEEP_HALF))
        except measure.MeasureError as error:
            print(f"no threshold at {current * 1e9:.0f} nA: {error}")
            continue
        emit(f"shift_{current * 1e9:.0f}na_e", abs(swept - dark))
    if channel.holes:
        emit("range_na", compensated_range(channel) * 1e9)


def compensated_range(channel):
    """Leakage into IN at which OUT's baseline has moved RANGE_MOVE, in amperes."""
    channel.set(ileak=0.0)
    dark = channel.baseline()

    def moved(current):
        channel.set(ileak=channel.sign * current)
        return abs(channel.baseline() - dark) > RANGE_MOVE

    low, high = measure.bisect(moved, *RANGE_SPAN, resolution=0.05e-9, steps=20)
    channel.set(ileak=0.0)
    return 0.5 * (low + high)


if __name__ == "__main__":
    main()
