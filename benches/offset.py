"""Static threshold offset of one mismatch sample, split into its preamplifier and
discriminator parts.

At rest the preamplifier holds OUT at its baseline, and the discriminator trips where VTH
crosses OUT plus its own input-referred offset. A DC sweep of VTH finds that trip level with
the sample's mismatch and without it, and the OUT baseline is read in both: the baseline's
move is the preamplifier's part, the rest the discriminator's. The figures are in millivolts
at the discriminator's input; a design bench, with no row of its own.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import Channel, emit

SPAN = (0.60, 0.90)          # volts of VTH, around the baseline at every corner
STEP = 0.1e-3                # volts; the trip is interpolated between points


def trip(channel):
    """VTH at which HIT crosses VDD/2 in a rising sweep, and OUT at rest.

    HIT falls through the sweep with electrons and rises with holes, where the discriminator's
    inputs are exchanged.
    """
    channel.spice.command("destroy all")
    channel.spice.command("save hit xdut.out")
    channel.spice.command(f"dc vth {SPAN[0]:g} {SPAN[1]:g} {STEP:g}")
    vth = channel.spice.vector("v-sweep")
    hit = channel.spice.vector("hit")
    out = channel.spice.vector("xdut.out")
    direction = 1 if channel.holes else -1
    if not (direction * hit[-1] > direction * channel.vdd / 2 > direction * hit[0]):
        change = "rise" if channel.holes else "fall"
        raise SystemExit(f"HIT did not {change} across the sweep ({hit[0]:.3f} V to {hit[-1]:.3f} V)")
    levels = measure.crossings(vth, hit, channel.vdd / 2, direction)
    if len(levels) != 1:
        raise SystemExit(f"HIT crossed VDD/2 {len(levels)} times in the sweep")
    level = float(levels[0])
    return level, float(np.median(out))


def main():
    channel = Channel("static offset")
    channel.mismatch(False)
    nominal_trip, nominal_out = trip(channel)
    channel.mismatch(True)
    sample_trip, sample_out = trip(channel)
    emit("baseline_mv", (sample_out - nominal_out) * 1e3)
    emit("disc_mv", ((sample_trip - sample_out) - (nominal_trip - nominal_out)) * 1e3)
    emit("offset_mv", (sample_trip - nominal_trip) * 1e3)
    emit("nominal_trip_mv", (nominal_trip - nominal_out) * 1e3)


if __name__ == "__main__":
    main()
