import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import search
from egrix.measure import MeasureError
from egrix.bench import FINGERPRINT, Channel, emit, polarity_parameter, trim_levels
from egrix.search import TARGET

TRIMMED_HALF = 200.0         # electrons; where a trimmed threshold is looked for first
LOWEST = 20.0                # electrons; a pixel that fires below this is measured through VTH
STOP = search.SEARCH_END + 7e-6
SAME_DRAW = 50e-6            # volts; another draw moves these nodes by millivolts, and the
                             # comparator node of a pixel at its trip point by microvolts

# IB_TRIM AND LSB OF THE CHIP'S RULE AT TT
# Typed in from the make population record (doc/records/population.rst, the model bench at tt on the
# tree it names), as the tester sets them before the search: rule_ib_trim_na and
# rule_search_lsb_e, the LSB of the channel's own threshold search at that current.
IB_TRIM = 9.26e-9
SEARCH_LSB = 119.55
# the same rule applied to the population in hole mode
HOLE_IB_TRIM = 9.69e-9
HOLE_SEARCH_LSB = 121.56


def same_draw(reference, values, stage):
    worst = float(np.max(np.abs(values - reference)))
    if worst > SAME_DRAW:
        moved = ", ".join(f"{name} {delta * 1e3:+.3f} mV"
                          for name, delta in zip(FINGERPRINT, values - reference)
                          if abs(delta) > SAME_DRAW)
        raise SystemExit(f"{stage}: operating point moved ({moved}), not the same draw")


class NominalSlope:
    """The nominal pixel's slope of VTH against charge, tuned only for a pixel that needs it.

    A pixel that fires below the lowest charge is measured through VTH, and only that needs
    the nominal pixel tuned at twice the target; most samples never do.
    """

    def __init__(self, channel, vth):
        self.channel, self.vth, self.value = channel, vth, None

    def __call__(self):
        if self.value is None:
            self.channel.mismatch(False)
            double = self.channel.tune_threshold(2 * TARGET)
            self.channel.mismatch(True)
            self.channel.set(vth=self.vth)
            self.value = (double - self.vth) / TARGET
        return self.value


def measured_threshold(channel, vth, slope, near=None):
    """Threshold by charge; for a pixel that fires below the lowest charge, through VTH.

    The second way finds the VTH at which 1000 e- just fires and goes back to the
    population's VTH along the nominal pixel's slope of VTH against charge.
    """
    try:
        return channel.threshold(low=LOWEST, high=4000.0, resolution=2.0, near=near)
    except MeasureError as error:
        if "low end" not in str(error):
            raise
    own = channel.tune_threshold(TARGET)
    channel.set(vth=vth)
    threshold = TARGET - (own - vth) / slope()
    print(f"threshold below {LOWEST:.0f} e-, taken through VTH: {threshold:.1f} e-")
    return threshold


def main():
    holes = polarity_parameter() == 1
    ib_trim, search_lsb = (HOLE_IB_TRIM, HOLE_SEARCH_LSB) if holes else (IB_TRIM, SEARCH_LSB)
    channel = Channel("trim search over mismatch", params={"ib_trim": ib_trim})

    # POPULATION SET-UP on the nominal pixel, as the tester tunes VTH and the injection scale
    channel.mismatch(False)
    vth, volts_per_electron = search.tester_setup(channel)
    channel.mismatch(True)
    reference = channel.fingerprint()
    emit("vth_mv", vth * 1e3)

    slope = NominalSlope(channel, vth)
    untrimmed = measured_threshold(channel, vth, slope)

    # SEARCH through the logic
    # d_cosim cannot run a second transient, so the logic has a deck of its own in this
    # session. Reloading the same channel netlist draws the same mismatch from the seed, and
    # the operating point is compared to prove it.
    search.load_search(channel, volts_per_electron, lsb=search_lsb,
                       save=("hit", "vq#branch") + search.OUTPUTS + FINGERPRINT)
    wave = channel.transient(stop=STOP, step=20e-9)
    same_draw(reference, np.array([wave[name][0] for name in FINGERPRINT]), "search deck")
    errors, k, notes = search.review(wave, channel.vdd)
    for note in notes:
        print(note)
    if k is None:
        raise SystemExit("the search did not finish")
    code = k - 16
    print(f"untrimmed threshold {untrimmed:.1f} e-, search ended at code {code:+d}", flush=True)

    # TRIMMED THRESHOLD at the code the logic chose, in the first deck reloaded at code 0
    channel.params.pop("check_step")
    channel.load(drivers=True, extra="", save=("hit", "xdut.out", "vq#branch"))
    same_draw(reference, channel.fingerprint(), "trimmed deck")
    channel.set(**trim_levels(code))
    trimmed = measured_threshold(channel, vth, slope,
                                 near=(TARGET - TRIMMED_HALF, TARGET + TRIMMED_HALF))

    emit("ib_trim_na", ib_trim * 1e9)
    emit("lsb_e", search_lsb)
    emit("untrimmed_e", untrimmed)
    emit("code", code)
    emit("code_magnitude", abs(code))
    emit("decision_errors", errors)
    emit("out_of_range", int(search.level(wave, "oor", wave["time"][-1], channel.vdd)))
    emit("threshold_e", trimmed)


if __name__ == "__main__":
    main()
