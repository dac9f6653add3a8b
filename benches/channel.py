import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import Channel, emit, falling_steps

RAMP = 20e-6
WAIT = 0.5e-3
# hits after the wait: (offset, electrons, expected to fire)
TRAIN = [(0e-6, 300.0, False), (20e-6, 1500.0, True), (40e-6, 3000.0, True),
         (60e-6, 6000.0, True), (80e-6, 15000.0, True), (82e-6, 1500.0, True),
         (110e-6, 50000.0, True), (160e-6, 1500.0, True)]
RISING = [1, 2, 3, 4]           # ToT must rise along these hits
TAIL = 30e-6
SETTLED = 1e-3          # volts of OUT from its level before the train, about 7 % of a 1000 e- threshold


def judge(time, hit, level):
    """Count missed, extra and misordered hits of the train."""
    start = RAMP + WAIT
    window = time >= start - 10e-6
    if np.max(hit[window & (time < start)]) > level:
        print("HIT is high before the train")
        return 1, []
    edges = measure.pulses(time[window], hit[window], level)
    errors = 0
    widths = []
    bounds = [start + offset for offset, _, _ in TRAIN] + [start + TRAIN[-1][0] + TAIL]
    for index, (offset, electrons, expected) in enumerate(TRAIN):
        inside = [(rise, fall) for rise, fall in edges if bounds[index] <= rise < bounds[index + 1]]
        wanted = 1 if expected else 0
        if len(inside) != wanted:
            print(f"hit {index} ({electrons:.0f} e-): {len(inside)} pulses, expected {wanted}")
            errors += 1
        widths.append(inside[0][1] - inside[0][0] if len(inside) == 1 else float("nan"))
    stray = [rise for rise, _ in edges if rise < bounds[0]]
    if stray:
        print(f"{len(stray)} pulses before the first hit")
        errors += len(stray)
    for earlier, later in zip(RISING, RISING[1:]):
        if not widths[later] > widths[earlier]:
            print(f"ToT does not rise from hit {earlier} to hit {later}")
            errors += 1
    return errors, widths


def settle_time(time, out):
    """Time from the ramp's end until OUT stays within SETTLED of its level before the train.

    The slow loop pulls LO down from near VDD with the tail less LO's load, so it starts more
    slowly in hole mode, where the load is three quarters of the tail.
    """
    start = RAMP + WAIT
    rest = (time >= start - 10e-6) & (time < start)
    if np.count_nonzero(rest) < 2:
        raise measure.MeasureError("no rest before the train")
    level = float(np.mean(out[rest]))
    before = time < start
    away = np.nonzero(before & (np.abs(out - level) > SETTLED))[0]
    if len(away) == 0:
        return 0.0
    last = away[-1]
    if time[last] >= start - 10e-6:
        raise measure.MeasureError("OUT is still moving in the rest before the train")
    return max(0.0, float(time[last + 1]) - RAMP)


def main():
    channel = Channel("whole channel from a supply ramp", params={"ramp": 1},
                      supply="Vdd vdd_src 0 PWL(0 {vdd*ramp} " f"{RAMP:g}" " {vdd})")
    vth = channel.tune_threshold(1000.0)

    channel.params["ramp"] = 0
    hits = [(RAMP + WAIT + offset, electrons) for offset, electrons, _ in TRAIN]
    # a train of holes rises from a low start, as one of electrons falls from a high one
    start = 0.2 if channel.holes else 1.8
    channel.load(step=falling_steps(hits, channel.electrons_per_volt, start=start,
                                    holes=channel.holes), guess=False)
    stop = RAMP + WAIT + TRAIN[-1][0] + TAIL
    wave = channel.transient(stop=stop, step=20e-9)
    errors, widths = judge(wave["time"], wave["hit"], channel.vdd / 2)
    for (offset, electrons, expected), width in zip(TRAIN, widths):
        if expected and np.isfinite(width):
            print(f"ToT at {offset * 1e6:.0f} us, {electrons:.0f} e-: {width * 1e9:.1f} ns")
    emit("vth_mv", vth * 1e3)
    emit("settle_us", settle_time(wave["time"], wave["xdut.out"]) * 1e6)
    emit("errors", errors)


if __name__ == "__main__":
    main()
