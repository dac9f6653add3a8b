import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import STEP_TIME, Channel, at_each_code, emit_worst


def tot_ns(channel):
    wave = channel.hit_at(6000.0, stop=STEP_TIME + 1.5e-6)
    after = wave["time"] > STEP_TIME / 2
    return measure.pulse_width(wave["time"][after], wave["hit"][after], channel.vdd / 2) * 1e9


def main():
    channel = Channel("time over threshold")
    emit_worst("tot_ns", at_each_code(channel, tot_ns))


if __name__ == "__main__":
    main()
