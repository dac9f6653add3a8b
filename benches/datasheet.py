import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import DAC_SPAN, STEP_TIME, Channel, code_shifts, emit, environment

TARGET = 1000.0
CHARGES = (1200.0, 1500.0, 2000.0, 3000.0, 4500.0, 6000.0, 8000.0, 10000.0, 15000.0, 20000.0)
CODES = (-15, -12, -8, -4, 0, 4, 8, 12, 15)


def main():
    folder = environment("SIGNOFF_DIR")
    channel = Channel("datasheet curves")

    # TOT AGAINST CHARGE at a 1000 e- threshold
    channel.tune_threshold(TARGET, span=DAC_SPAN)
    charges, widths = [], []
    for charge in CHARGES:
        wave = channel.hit_at(charge, stop=STEP_TIME + 2.5e-6)
        after = wave["time"] > STEP_TIME / 2
        widths.append(measure.pulse_width(wave["time"][after], wave["hit"][after], channel.vdd / 2))
        charges.append(wave["electrons"])
        emit(f"tot_{charge:.0f}e_ns", widths[-1] * 1e9)

    # DAC TRANSFER, each code's threshold through the VTH that fires 1000 e-
    _, shift = code_shifts(channel, CODES, TARGET)
    shifts = [shift[code] for code in CODES]
    for code in CODES:
        emit(f"shift_{'m' if code < 0 else 'p'}{abs(code)}_e", shift[code])

    np.savez(os.path.join(folder, "transistor_curves.npz"), charge_e=np.array(charges),
             tot_s=np.array(widths), codes=np.array(CODES), shift_e=np.array(shifts))


if __name__ == "__main__":
    main()
