import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import Channel, code_shifts, emit

CODES = (-15, 15)


def main():
    channel = Channel("trim DAC range")
    slope, shift = code_shifts(channel, CODES)
    emit("slope_uv_per_e", slope * 1e6)
    emit("shift_minus15_e", shift[-15])
    emit("shift_plus15_e", shift[15])
    emit("lsb_e", (shift[15] - shift[-15]) / 30)
    emit("range_e", min(-shift[-15], shift[15]))


if __name__ == "__main__":
    main()
