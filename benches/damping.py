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
TAIL = "xdut.xpixel.xpreamp.tail"     # the Krummenacher tail, kept with the waves


def return_figures(found, charges=CHARGES, threshold=THRESHOLD):
    """Each charge's return over its own peak and its second lobe over a threshold's height,
    then the worse of each over the charges.

    found maps each charge to its pulse_return shape with the delivered electrons. The height
    of a threshold hit comes from the smallest charge, where OUT is linear.
    """
    missing = [charge for charge in charges if charge not in found]
    if missing:
        raise measure.MeasureError("no pulse for " + ", ".join(f"{charge:.0f}" for charge in missing))
    for charge in charges:
        shape = found[charge]
        measure.finite(**{key: shape[key] for key in ("peak", "undershoot", "lobe", "electrons")})
        if not shape["peak"] > 0 or not shape["electrons"] > 0:
            raise measure.MeasureError(f"the pulse of {charge:.0f} has no peak or no charge")
        if shape["undershoot"] < 0 or shape["lobe"] < 0:
            raise measure.MeasureError(f"the return of {charge:.0f} is not a magnitude")
    small = found[min(charges)]
    gain = small["peak"] / small["electrons"]
    height = threshold * gain
    figures = {"gain_uv_per_e": gain * 1e6}
    for charge in charges:
        tag = f"{charge:.0f}e"
        figures[f"undershoot_{tag}_pct"] = 100 * found[charge]["undershoot"] / found[charge]["peak"]
        figures[f"lobe_{tag}_pct"] = 100 * found[charge]["lobe"] / height
    tags = [f"{charge:.0f}e" for charge in charges]
    figures["undershoot_pct"] = max(figures[f"undershoot_{tag}_pct"] for tag in tags)
    figures["undershoot_e"] = max(found[charge]["undershoot"] for charge in charges) / gain
    figures["second_lobe_pct"] = max(figures[f"lobe_{tag}_pct"] for tag in tags)
    return figures


def main():
    channel = Channel("return of OUT after a hit", save=("hit", "xdut.out", "vq#branch", TAIL))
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
                        f"hit_{tag}": wave["hit"], f"tail_{tag}": wave[TAIL]})
    np.savez(os.path.join(channel.folder, "damping_waves.npz"), **records)

    carrier = "holes" if channel.holes else "e-"
    for electrons in CHARGES:
        shape = found[electrons]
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

    for name, value in return_figures(found).items():
        emit(name, value)


if __name__ == "__main__":
    main()
