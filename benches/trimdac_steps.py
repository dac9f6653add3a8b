import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import ELECTRONS, IB_TRIM_CEILING, ROOT, emit, environment, trim_levels
from egrix.spice import Session

# DISCRIMINATOR LOAD VOLTAGES (TRIM_A, TRIM_B) at its static trip point with the DAC at code 0,
# from benches/disc_idle.sp at each corner on the schematics of commit 3a9c614
IDLE = {
    "tt": (0.5591, 0.6871),
    "ss_cold": (0.6082, 0.4585),
    "ss_hot": (0.5553, 0.5528),
    "ff_cold": (0.5505, 0.8435),
    "ff_hot": (0.5057, 0.9392),
}
VCAS = ELECTRONS["vth"]      # the channel's VTH
BITS = ("trim0", "trim1", "trim2", "trim3", "trim_sign")
SAVED = ("vtrim_a#branch", "vtrim_b#branch", "xdut.sum", "xdut.steer")


def deck(trim_a, trim_b):
    lines = ["* trim DAC steps", f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}", f".include {ROOT}/cells/egrix_bias.spice",
             "Vdd VDD 0 {vdd}",
             "Xbias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD 0 egrix_bias",
             f".param pol=0 ib_trim={IB_TRIM_CEILING:g}",
             f".include {ROOT}/benches/fixture/bench_currents.spice"]
    for name in BITS:
        lines += [f"V{name} {name}_src 0 0", f"R{name} {name}_src {name.upper()} 1k"]
    lines += [f"Vcas VCAS 0 {VCAS}", f"Vtrim_a TRIM_A 0 {trim_a}", f"Vtrim_b TRIM_B 0 {trim_b}",
              "Xdut TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN IB_TRIM VCAS TRIM_A TRIM_B VDD 0 egrix_trimdac",
              ".end"]
    path = os.path.join(environment("SIGNOFF_DIR"), "steps.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    corner = environment("SIGNOFF_CORNER")
    if corner not in IDLE:
        raise SystemExit(f"no discriminator load voltages for corner {corner}")
    vdd = float(environment("SIGNOFF_VDD"))
    folder = environment("SIGNOFF_DIR")
    os.chdir(folder)
    spice = Session(open(os.path.join(folder, "ngspice.log"), "w", buffering=1))
    spice.load(deck(*IDLE[corner]))

    # OPERATING POINT AT EACH CODE
    # "-0" is the sign low with no bit set, the zero of the negative half for its bit weights.
    def differential(levels):
        for name in BITS:
            spice.command(f"alter v{name} dc = {levels[name] * vdd:.6g}")
        spice.command("save " + " ".join(SAVED))
        spice.command("op")
        source_a, source_b, sum_level, steer = (spice.vector(name)[0] for name in SAVED)
        # I(TRIM_B) - I(TRIM_A), where a pin's current into the DAC is minus its source's branch
        return source_a - source_b, sum_level, steer - sum_level

    current, sum_level, cascode = {}, {}, {}
    for code in list(range(-15, 16)) + ["-0"]:
        levels = trim_levels(0 if code == "-0" else code)
        if code == "-0":
            levels["trim_sign"] = 0
        current[code], sum_level[code], cascode[code] = differential(levels)

    # STEPS against half an LSB in the code's direction
    lsb = (current[15] - current[-15]) / 30
    steps = np.diff([current[code] for code in range(-15, 16)])
    emit("errors", int(np.sum(steps < lsb / 2)))
    emit("lsb_na", lsb * 1e9)
    emit("smallest_step_lsb", float(np.min(steps)) / lsb)
    for bit in range(4):
        emit(f"bit{bit}_plus_na", (current[1 << bit] - current[0]) * 1e9)
        emit(f"bit{bit}_minus_na", (current["-0"] - current[-(1 << bit)]) * 1e9)
    emit("sum_min_mv", min(sum_level[-15], sum_level[15]) * 1e3)
    emit("cascode_vds_min_mv", min(cascode[-15], cascode[15]) * 1e3)


if __name__ == "__main__":
    main()
