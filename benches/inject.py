import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure, search
from egrix.bench import ELECTRONS, HOLES, emit, environment
from egrix.spice import Session

# TESTER LEVELS
# VCAL_HI is the tester's, and VCAL_LO follows the tester's injection scale at tt.
VCAL_HI = ELECTRONS["vcal_hi"]
LEVELS = {
    "target": VCAL_HI - search.VOLTS_PER_ELECTRON * search.TARGET,
    "search": VCAL_HI - search.VOLTS_PER_ELECTRON * (search.TARGET + search.LSB / 2),
    "check": VCAL_HI - search.VOLTS_PER_ELECTRON * (search.TARGET - search.LSB / 2),  # one LSB less
    "large": 0.9,
}
# Hole mode exchanges the levels, so that INJ's rise carries holes. The switches' feedthrough
# keeps its sign while the signal flips, so the row is judged in both orders.
HOLE_LEVELS = {f"holes_{name}": 2 * VCAL_HI - level for name, level in LEVELS.items()}
HELD = 0.6                  # IN's level
ON_LIMIT = 12.0             # electrons off Cinj (VCAL_HI - VCAL_LO), INJ_EN high
OFF_LIMIT = 10.0            # electrons moved, INJ_EN low
SETTLED = 1.0               # electrons of the final charge for the settling time

# TIMELINE (s)
# Cinj is measured on the same MIM first: the held node steps down and back by CALIBRATION
# with the high switch on, so CAL returns to VCAL_HI and all the step's charge is Cinj's.
EDGE = 1e-9
CALIBRATION = 0.1
BEFORE, AFTER = 10e-9, 190e-9
CALIBRATION_EDGES = (100e-9, 300e-9)
ENABLE_EDGES = (500e-9, 1100e-9)
INJECT_EDGES = (700e-9, 900e-9)         # INJ_EN high
IDLE_EDGES = (1300e-9, 1500e-9)         # INJ_EN low
STOP = 1700e-9
# The saved current is integrated here, so the step must be fine: at tt the worst edge was
# 0.12 e- off at 5 ps, 0.10 e- at 10 ps, 0.90 e- at 20 ps and 5.4 e- at 50 ps.
MAX_STEP = 10e-12


def pwl(start, edges, high):
    """A source that toggles between start and high at each edge time, with EDGE ramps."""
    points, level = [(0.0, start)], start
    for time in edges:
        following = high if level == start else start
        points += [(time, level), (time + EDGE, following)]
        level = following
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def deck(vdd):
    lines = ["* injection switch charge into a held node",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             "Vdd VDD 0 {vdd}",
             f"Vinj inj_src 0 {pwl(0.0, INJECT_EDGES + IDLE_EDGES, vdd)}",
             "Rinj inj_src INJ 1k",
             f"Vinjen injen_src 0 {pwl(0.0, ENABLE_EDGES, vdd)}",
             "Rinjen injen_src INJ_EN 1k",
             f"Vcalhi vcalhi_src 0 {VCAL_HI}",
             "Rcalhi vcalhi_src VCAL_HI 1k",
             "Ccalhi VCAL_HI 0 10p",
             f"Vcallo vcallo_src 0 {LEVELS['target']:.9g}",
             "Rcallo vcallo_src VCAL_LO 1k",
             "Ccallo VCAL_LO 0 10p",
             "Xdut INJ INJ_EN VCAL_HI VCAL_LO CAL VDD 0 egrix_inject",
             # Cinj of cells/egrix_preamp.spice, its top plate on the held node as on IN
             "Xcinj HELD CAL sky130_fd_pr__cap_mim_m3_1 W=1 L=1",
             f"Vheld HELD 0 {pwl(HELD, CALIBRATION_EDGES, HELD - CALIBRATION)}",
             ".end"]
    path = os.path.join(environment("SIGNOFF_DIR"), "inject.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def delivered(time, current, edge):
    """Charge that the held source puts on the top plate over an edge's window, and the time
    after the edge from which it stays within SETTLED electrons of that charge."""
    start, end = edge - BEFORE, edge + AFTER
    window = (time >= start) & (time <= end)
    t, i = time[window], -current[window]
    if t.size < 2 or t[0] > start + MAX_STEP or t[-1] < end - MAX_STEP:
        raise measure.MeasureError(f"the record does not cover the edge at {edge * 1e9:.0f} ns")
    # rshunt draws about 0.6 pA from the held node, 0.75 e- over a window, so the steady
    # current before the edge is taken off
    quiet = t < edge
    if quiet.sum() < 2:
        raise measure.MeasureError(f"no record before the edge at {edge * 1e9:.0f} ns")
    i = i - measure.charge(t[quiet], i[quiet]) / (t[quiet][-1] - t[quiet][0])
    running = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    total = running[-1]
    off = np.abs(running - total) > SETTLED * measure.ELECTRON
    settle = t[off][-1] - edge if off.any() else 0.0
    return total, max(settle, 0.0)


def main():
    # one deck carries both modes' levels on a single VCAL_HI
    if HOLES["vcal_hi"] != VCAL_HI:
        raise SystemExit("the tester's VCAL_HI differs between the modes, and the bench holds one")
    vdd = float(environment("SIGNOFF_VDD"))
    folder = environment("SIGNOFF_DIR")
    os.chdir(folder)
    spice = Session(open(os.path.join(folder, "ngspice.log"), "w", buffering=1))
    spice.load(deck(vdd))

    errors = {"": 0, "_holes": 0}
    enable_errors = 0
    worst = {"error": 0.0, "idle": 0.0, "enable": 0.0, "settle": 0.0, "error_holes": 0.0,
             "idle_holes": 0.0}
    for name, vcal_lo in {**LEVELS, **HOLE_LEVELS}.items():
        mode = "_holes" if name in HOLE_LEVELS else ""
        spice.command(f"alter vcallo = {vcal_lo:.9g}")
        spice.command("destroy all")
        spice.command("save vheld#branch")
        spice.command(f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}")
        time, current = measure.record(spice.vector("time"), spice.vector("vheld#branch"))
        if time[-1] < STOP * (1 - 1e-6):
            raise SystemExit(f"{name}: the transient stopped at {time[-1]:.4g} s")

        # CINJ at this corner, from the held node's own step
        down, _ = delivered(time, current, CALIBRATION_EDGES[0])
        up, _ = delivered(time, current, CALIBRATION_EDGES[1])
        cinj = 0.5 * (down / -CALIBRATION + up / CALIBRATION)
        if not cinj > 0:
            raise SystemExit(f"{name}: the calibration step delivered no charge")
        emit(f"{name}_cinj_ff", cinj * 1e15)
        emit(f"{name}_vcal_lo_mv", vcal_lo * 1e3)

        # INJ WITH INJ_EN HIGH, against Cinj (VCAL_HI - VCAL_LO) in the edge's direction
        expected = cinj * (VCAL_HI - vcal_lo) / measure.ELECTRON
        for edge, sign, label in zip(INJECT_EDGES, (1, -1), ("rise", "fall")):
            charge, settle = delivered(time, current, edge)
            charge /= measure.ELECTRON
            error = abs(charge - sign * expected)
            emit(f"{name}_{label}_e", abs(charge))
            emit(f"{name}_{label}_error_e", error)
            errors[mode] += error > ON_LIMIT
            worst["error" + mode] = max(worst["error" + mode], error)
            worst["settle"] = max(worst["settle"], settle)
        emit(f"{name}_expected_e", expected)

        # INJ WITH INJ_EN LOW, and INJ_EN's own edges with INJ low
        for group, edges, limit in (("idle", IDLE_EDGES, OFF_LIMIT), ("enable", ENABLE_EDGES, OFF_LIMIT)):
            for edge, label in zip(edges, ("rise", "fall")):
                moved = abs(delivered(time, current, edge)[0] / measure.ELECTRON)
                emit(f"{name}_{group}_{label}_e", moved)
                if group == "idle":
                    errors[mode] += moved > limit
                    worst["idle" + mode] = max(worst["idle" + mode], moved)
                else:
                    enable_errors += moved > limit
                    worst[group] = max(worst[group], moved)

    emit("charge_error_e", worst["error"])
    emit("idle_charge_e", worst["idle"])
    emit("enable_charge_e", worst["enable"])
    emit("enable_errors", enable_errors)
    emit("settle_ns", worst["settle"] * 1e9)
    emit("errors", errors[""])
    emit("charge_error_holes_e", worst["error_holes"])
    emit("idle_charge_holes_e", worst["idle_holes"])
    emit("errors_holes", errors["_holes"])


if __name__ == "__main__":
    main()
