import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from egrix import noise
from egrix.bench import emit, environment, read_figures

PREAMP = "xdut.xpixel.xpreamp"
GAIN_ERROR = 0.01       # the deck's own test for .noise at the operating point of .ac


def netlist(path):
    with open(path) as handle:
        return noise.subcircuit(handle.read(), "egrix_preamp")


def main():
    folder = environment("SIGNOFF_DIR")
    printed = read_figures(os.path.join(folder, "run.log"))
    if not printed.get("noise_gain_error", 1.0) < GAIN_ERROR or "noise_uv" not in printed:
        raise SystemExit("no noise shares: the deck gave no ENC from this noise analysis")

    drawn = netlist(environment("SIGNOFF_NETLIST"))
    groups = noise.map_roles(netlist(os.path.join(ROOT, "cells", "egrix_preamp.spice")), drawn,
                             noise.PREAMP_ROLES)
    devices, total = noise.device_noise(noise.read_raw(os.path.join(folder, "noise_totals.raw")))
    # the deck prints six digits of the same total, so a stale summary cannot pass
    if abs(total * 1e6 / printed["noise_uv"] - 1) > 1e-5:
        raise SystemExit(f"the summary's total of {total * 1e6:.6g} uV is not the deck's "
                         f"{printed['noise_uv']:.6g} uV")

    with open(os.path.join(folder, "noise_groups.csv"), "w") as handle:
        handle.writelines(f"{device.name},{groups[device.name.lower()]}\n" for device in drawn)
    mos = [device.name for device in drawn if noise.is_mos(device)]
    for group, percent in noise.shares(devices, total, PREAMP, groups, required=mos).items():
        emit(f"noise_share_{group}_pct", percent)


if __name__ == "__main__":
    try:
        main()
    except noise.NoiseError as error:
        raise SystemExit(f"no noise shares: {error}")
