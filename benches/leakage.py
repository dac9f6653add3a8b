import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import THRESHOLD_HALF, Channel, emit

# the specification's range ends at 1 nA; 5 and 10 nA go to the datasheet
SWEEP = (5e-9, 10e-9)
# Holes bring leakage into IN, which the slow loop meets by lowering M_N's current, so it runs
# out of range at the idle Ikrum/2, 13 nA at hole mode's 26 nA; the shift is recorded up to there.
HOLE_SWEEP = (5e-9, 10e-9, 12e-9, 13e-9)
SWEEP_HALF = 200.0      # electrons; where the swept thresholds are looked for first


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


if __name__ == "__main__":
    main()
