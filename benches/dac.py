import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import DEFAULTS, IB_TRIM_CEILING, Channel, code_shifts, emit

CODES = (-15, 15)
# The ceiling is searched first, on the fresh channel, so its figures are those of a bench that
# measures the ceiling alone.
CURRENTS = (IB_TRIM_CEILING, 8.5e-9, 7.5e-9)
# Code 0 is taken with the sign bit clear, as a fresh channel holds it. Code +0 trips about
# 0.3 mV of VTH away at tt and would move both shifts and the slope.
CODE_ZERO = {key: DEFAULTS[key] for key in ("trim0", "trim1", "trim2", "trim3", "trim_sign")}


def current_name(current):
    return f"{current * 1e9:.1f}".replace(".", "p") + "na"


def main():
    channel = Channel("trim DAC range against IB_TRIM")

    # SEARCHES AT EACH CURRENT
    found = {}
    for current in CURRENTS:
        channel.set(ib_trim=current, **CODE_ZERO)
        found[current] = code_shifts(channel, CODES)

    # LSB AND RANGE AT EACH CURRENT
    # Every current's VTH shifts are converted with the ceiling's slope. Code 0 draws no DAC
    # current, so the slope does not depend on IB_TRIM, yet a later search's own slope differs
    # from the first by up to 0.8 % (ff_cold) through the step's calibration and the 20 uV grain.
    slope, shift = found[IB_TRIM_CEILING]
    lsb = {}
    for current in CURRENTS:
        own_slope, own_shift = found[current]
        volts = {code: own_shift[code] * own_slope for code in CODES}
        lsb[current] = (volts[15] - volts[-15]) / slope / 30
        emit(f"lsb_{current_name(current)}_e", lsb[current])
        emit(f"range_{current_name(current)}_e", min(-volts[-15], volts[15]) / slope)

    # CEILING
    emit("slope_uv_per_e", slope * 1e6)
    emit("shift_minus15_e", shift[-15])
    emit("shift_plus15_e", shift[15])
    emit("lsb_e", lsb[IB_TRIM_CEILING])
    emit("range_e", min(-shift[-15], shift[15]))

    # LINEARITY
    # The proportional line passes through the ceiling's LSB, where the rows are held, so its
    # deviation is the error of scaling those figures down to the chip's own IB_TRIM.
    nanoamps = np.array(CURRENTS) * 1e9
    steps = np.array([lsb[current] for current in CURRENTS])
    proportional = lsb[IB_TRIM_CEILING] * nanoamps / (IB_TRIM_CEILING * 1e9)
    gradient, intercept = np.polyfit(nanoamps, steps, 1)
    fitted = gradient * nanoamps + intercept
    emit("lsb_e_per_na", gradient)
    emit("lsb_intercept_e", intercept)
    emit("lsb_proportional_pct", 100 * np.max(np.abs(steps / proportional - 1)))
    emit("lsb_linear_pct", 100 * np.max(np.abs(steps / fitted - 1)))


if __name__ == "__main__":
    main()
