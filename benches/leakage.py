import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import THRESHOLD_HALF, Channel, emit

# the specification's range ends at 1 nA; 5 and 10 nA go to the datasheet
SWEEP = (5e-9, 10e-9)
SWEEP_HALF = 200.0      # electrons; where the swept thresholds are looked for first


def main():
    channel = Channel("leakage shift")
    channel.tune_threshold(1000.0)
    dark = channel.threshold(near=(1000.0 - THRESHOLD_HALF, 1000.0 + THRESHOLD_HALF))
    channel.set(ileak=1e-9)
    leaky = channel.threshold(near=(dark - THRESHOLD_HALF, dark + THRESHOLD_HALF))
    emit("threshold_e", dark)
    emit("threshold_1na_e", leaky)
    emit("shift_e", abs(leaky - dark))
    for current in SWEEP:
        channel.set(ileak=current)
        swept = channel.threshold(near=(dark - SWEEP_HALF, dark + SWEEP_HALF))
        emit(f"shift_{current * 1e9:.0f}na_e", abs(swept - dark))


if __name__ == "__main__":
    main()
