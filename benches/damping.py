import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import MAX_STEP, STEP_TIME, Channel, emit

CHARGES = (1500.0, 6000.0)
OVERLOAD = 50000.0
RECORD = 2.5e-6         # the second lobe peaks within 0.5 us at every corner
THRESHOLD = 1000.0


def main():
    channel = Channel("return of OUT after a hit")
    channel.tune_threshold(THRESHOLD)

    # OUT falls for holes, so each pulse is measured on its own side
    found = {}
    records = {}
    for electrons in CHARGES + (OVERLOAD,):
        wave = channel.hit_at(electrons, stop=STEP_TIME + RECORD, step=MAX_STEP)
        found[electrons] = measure.pulse_return(wave["time"], wave["xdut.out"], STEP_TIME,
                                                channel.sign)
        found[electrons]["electrons"] = wave["electrons"]
        tag = f"{electrons:.0f}"
        records.update({f"time_{tag}": wave["time"], f"out_{tag}": wave["xdut.out"],
                        f"hit_{tag}": wave["hit"]})
    np.savez(os.path.join(channel.folder, "damping_waves.npz"), **records)

    # the OUT height of a threshold hit, from the smaller charge where OUT is linear
    small = found[CHARGES[0]]
    gain = small["peak"] / small["electrons"]
    height = THRESHOLD * gain
    carrier = "holes" if channel.holes else "e-"
    undershoot_pct = []
    lobe_pct = []
    for electrons in CHARGES:
        shape = found[electrons]
        undershoot_pct.append(100 * shape["undershoot"] / shape["peak"])
        lobe_pct.append(100 * shape["lobe"] / height)
        tag = f"{electrons:.0f}e"
        print(f"{electrons:.0f} {carrier}: peak {shape['peak'] * 1e3:.1f} mV, undershoot "
              f"{shape['undershoot'] * 1e3:.1f} mV at {shape['undershoot_at'] * 1e9:.0f} ns, "
              f"second lobe {shape['lobe'] * 1e3:.2f} mV at {shape['lobe_at'] * 1e9:.0f} ns")
        emit(f"peak_{tag}_mv", shape["peak"] * 1e3)
        emit(f"undershoot_{tag}_mv", shape["undershoot"] * 1e3)
        emit(f"undershoot_{tag}_ns", shape["undershoot_at"] * 1e9)
        emit(f"lobe_{tag}_mv", shape["lobe"] * 1e3)
    overload = found[OVERLOAD]
    print(f"{OVERLOAD:.0f} {carrier}: undershoot {overload['undershoot'] * 1e3:.1f} mV at "
          f"{overload['undershoot_at'] * 1e9:.0f} ns")
    emit("undershoot_overload_mv", overload["undershoot"] * 1e3)

    emit("gain_uv_per_e", gain * 1e6)
    emit("undershoot_pct", max(undershoot_pct))
    emit("undershoot_e", max(found[electrons]["undershoot"] for electrons in CHARGES) / gain)
    emit("second_lobe_pct", max(lobe_pct))


if __name__ == "__main__":
    main()
