import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import Channel, emit

# the specification's range ends at 1 nA; 5 and 10 nA go to the datasheet
SWEEP = (5e-9, 10e-9)


def main():
    channel = Channel("leakage shift")
    channel.tune_threshold(1000.0)
    dark = channel.threshold()
    channel.set(ileak=1e-9)
    leaky = channel.threshold()
    emit("threshold_e", dark)
    emit("threshold_1na_e", leaky)
    emit("shift_e", abs(leaky - dark))
    for current in SWEEP:
        channel.set(ileak=current)
        emit(f"shift_{current * 1e9:.0f}na_e", abs(channel.threshold() - dark))


if __name__ == "__main__":
    main()
