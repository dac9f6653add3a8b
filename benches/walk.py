import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import STEP_TIME, Channel, at_each_code, emit_worst


def arrival(channel, electrons):
    wave = channel.hit_at(electrons, stop=STEP_TIME + 600e-9)
    edges = measure.crossings(wave["time"], wave["hit"], channel.vdd / 2, 1)
    edges = edges[edges > STEP_TIME]
    if len(edges) != 1:
        raise SystemExit(f"{electrons:.0f} e- gave {len(edges)} rising edges")
    return edges[0] - STEP_TIME


def walk_ns(channel):
    return abs(arrival(channel, 1200.0) - arrival(channel, 6000.0)) * 1e9


def main():
    channel = Channel("time walk")
    emit_worst("walk_ns", at_each_code(channel, walk_ns))


if __name__ == "__main__":
    main()
