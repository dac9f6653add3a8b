import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import Channel, emit, trim_levels

TARGET = 1000.0
SLOPE_CHARGE = 1500.0
CODES = (-15, 15)
SPAN = (-0.06, 0.15)         # volts of VTH below VREF_KRUM; at +15 the target fires below the baseline


def main():
    channel = Channel("trim DAC range")

    # THRESHOLD SLOPE AT CODE 0
    # a code shifts the comparator's trip point, so each code's shift is read as the VTH that
    # keeps the target firing, and converted with the threshold's own slope in volts per electron
    vth = {0: channel.tune_threshold(TARGET, span=SPAN)}
    slope = (channel.tune_threshold(SLOPE_CHARGE, span=SPAN) - vth[0]) / (SLOPE_CHARGE - TARGET)
    if not slope > 0:
        raise SystemExit("VTH did not rise with charge")

    # BOTH ENDS
    for code in CODES:
        channel.set(**trim_levels(code))
        vth[code] = channel.tune_threshold(TARGET, span=SPAN)
    shift = {code: (vth[0] - vth[code]) / slope for code in CODES}

    emit("slope_uv_per_e", slope * 1e6)
    emit("shift_minus15_e", shift[-15])
    emit("shift_plus15_e", shift[15])
    emit("lsb_e", (shift[15] - shift[-15]) / 30)
    emit("range_e", min(-shift[-15], shift[15]))


if __name__ == "__main__":
    main()
