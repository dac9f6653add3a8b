import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import IB_TRIM_CEILING, ROOT, emit, environment
from egrix.spice import Session

LINES = ["IB_PRE", "IB_KRUM", "PB_KRUM", "IB_DISC", "IB_TRIM"]
RAMP = 20e-6
WAIT = 0.5e-3
STOP = RAMP + WAIT
TOLERANCE = 0.01            # of each line's operating point
MAX_STEP = 0.2e-6


def deck(vdd):
    fixture = os.path.join(ROOT, "benches", "fixture")
    lines = ["* bias block from a supply ramp, four pixels on its lines",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f"Vdd vdd_src 0 DC {vdd} PWL(0 0 {RAMP:g} {vdd})",
             "Rdd vdd_src VDD 1",
             f".param pol=0 ib_trim={IB_TRIM_CEILING:g}",
             f".include {os.path.join(fixture, 'bench_currents.spice')}",
             f".include {os.path.join(fixture, 'bias_load.spice')}",
             "Xdut IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD 0 egrix_bias",
             ".end"]
    path = os.path.join(environment("SIGNOFF_DIR"), "startup.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def settling(time, wave, target):
    """Time from the ramp's start after which the wave stays within TOLERANCE of target."""
    time, wave = measure.record(time, wave)
    measure.finite(target=target)
    off = np.abs(wave - target) > TOLERANCE * abs(target)
    if not off.any():
        return 0.0
    last = np.nonzero(off)[0][-1]
    if last == len(time) - 1:
        return time[-1]
    return time[last + 1]


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    folder = environment("SIGNOFF_DIR")
    os.chdir(folder)
    spice = Session(open(os.path.join(folder, "ngspice.log"), "w", buffering=1))
    spice.load(deck(vdd))

    # OPERATING POINT at full supply
    spice.command("op")
    if abs(spice.vector("vdd")[0] - vdd) > 1e-3:
        raise SystemExit("the operating point is not at full supply")
    target = {}
    for line in LINES:
        value = float(spice.vector(line.lower())[0])
        if not 0.05 * vdd < value < 0.95 * vdd:
            raise SystemExit(f"{line} sits at {value:.4g} V at the operating point")
        target[line] = value
    spice.destroy_plots()

    # SUPPLY RAMP
    spice.command("save vdd " + " ".join(line.lower() for line in LINES))
    spice.command(f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}")
    time = spice.vector("time")
    if time[-1] < STOP * (1 - 1e-6):
        raise SystemExit(f"the transient stopped at {time[-1]:.4g} s")
    if abs(spice.vector("vdd")[0]) > 1e-3:
        raise SystemExit("the transient does not start from a supply at 0 V")

    errors = 0
    for line in LINES:
        time, wave = measure.record(spice.vector("time"), spice.vector(line.lower()))
        settled = float(np.interp(STOP, time, wave))
        error = abs(settled - target[line]) / abs(target[line])
        errors += error > TOLERANCE
        name = line.lower()
        emit(f"{name}_op_mv", target[line] * 1e3)
        emit(f"{name}_mv", settled * 1e3)
        emit(f"{name}_error_pct", error * 100)
        emit(f"{name}_settle_us", settling(time, wave, target[line]) * 1e6)
    emit("errors", errors)


if __name__ == "__main__":
    main()
