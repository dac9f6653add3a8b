import csv
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from egrix import measure
from egrix.bench import (DECIDE_STEP, EXTREME_CODES, IB_TRIM_CEILING, code_name, emit, environment,
                         mirrored, trim_levels)
from egrix.spice import Session

START = 100e-9          # the pulse starts after the operating point
DECIDE = 300e-9         # a threshold run lasts this long after the pulse starts
# fire decisions run at DECIDE_STEP: the trips at tt and ss_cold came within 0.013 mV of those
# at MAX_STEP, and walk within 0.05 ns
ARRIVAL = 600e-9
MAX_STEP = 0.5e-9
EDGE = 10e-12           # between the source's segments
SPAN = (-0.06, 0.15)    # VTH from 60 mV below to 150 mV above OUT's baseline
RESOLUTION = 2e-5
SOURCE_R = 220e3        # Rout of benches/fixture/discriminator.spice
FIXTURE_C = 45e-15      # Cout of the same fixture


def table(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def pulses(corner):
    """OUT's excursions at the corner, {charge: (time, volts)}, its baseline in volts, and OUT's
    capacitance on the preamplifier's side (benches/zout.sp at 300 MHz), which the fixture's Cout
    is topped up to."""
    shapes = {}
    for row in table("preamp_pulses.csv"):
        if row["corner"] == corner:
            shapes.setdefault(int(row["charge_e"]), []).append((float(row["time_ns"]) * 1e-9,
                                                                float(row["out_mv"]) * 1e-3))
    rows = [row for row in table("preamp_baselines.csv") if row["corner"] == corner]
    if not shapes or len(rows) != 1:
        raise SystemExit(f"no pulses recorded at {corner}")
    return ({q: np.array(points).T for q, points in shapes.items()},
            float(rows[0]["baseline_mv"]) * 1e-3, float(rows[0]["preamp_c_ff"]) * 1e-15)


def source_points(time, excursion, tau):
    """PWL of the source behind the output impedance that puts the excursion itself on OUT.

    Each segment of the recorded shape gets its slope times the node's time constant added,
    so the R-C of OUT undoes it.
    """
    slopes = np.diff(excursion) / np.diff(time)
    points = [(0.0, 0.0)]
    before = 0.0
    for k, slope in enumerate(slopes):
        t = START + time[k]
        points.append((t, excursion[k] + tau * before))
        points.append((t + EDGE, excursion[k] + tau * slope))
        before = slope
    points.append((START + time[-1], excursion[-1] + tau * before))
    points.append((START + time[-1] + EDGE, excursion[-1]))
    return points


def pwl(name, node, points):
    values = [f"{t:.6g} {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 PWL("]
    lines += ["+ " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)]
    return lines + ["+ )"]


class Discriminator:
    def __init__(self):
        self.folder = environment("SIGNOFF_DIR")
        self.corner = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.shapes, self.baseline, preamp_c = pulses(self.corner)
        os.chdir(self.folder)
        self.log = open(os.path.join(self.folder, "ngspice.log"), "w", buffering=1)
        self.spice = Session(self.log)
        extra = preamp_c - FIXTURE_C
        common = [
            "* Egrix discriminator and trim DAC alone, time walk",
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {ROOT}/cells/egrix_bias.spice",
            "Vdd vdd_src 0 {vdd}",
            "Rdd vdd_src VDD 1",
            f".param pol=0 ib_trim={IB_TRIM_CEILING:g}",
            f".include {ROOT}/benches/fixture/discriminator.spice",
            f"Cpreamp OUT 0 {extra:.6g}",
            f"Vth vth_src 0 {self.baseline:.6g}",
            "Rth vth_src VTH 1k",
            "Cth VTH 0 10p",
            f"Vbase base 0 {self.baseline:.6g}",
        ]
        self.load(common + ["Vidle out_src base 0", "Iprobe 0 OUT dc 0 ac 1"])
        self.tau = SOURCE_R * self.node_capacitance()

        # one pulse at a time, chosen by the gains of three sources in series
        pulse = []
        nodes = ["out_src"] + [f"sum{k}" for k in range(len(self.shapes) - 1)] + ["base"]
        for k, (charge, (time, excursion)) in enumerate(sorted(self.shapes.items())):
            pulse.append(f"Ep{charge} {nodes[k]} {nodes[k + 1]} p{charge} 0 0")
            pulse += pwl(f"Vp{charge}", f"p{charge}", source_points(time, excursion, self.tau))
        self.load(common + pulse)
        self.chosen = None

    def load(self, lines):
        path = os.path.join(self.folder, "walk.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines + [".end"]) + "\n")
        self.spice.load(path)

    def node_capacitance(self):
        """OUT's whole capacitance at the operating point, read from |Z| at 300 MHz."""
        self.spice.command("save out")
        self.spice.command("ac lin 1 300meg 300meg")
        impedance = abs(self.spice.vector("out")[0])
        self.spice.command("destroy all")
        return 1 / (2 * math.pi * 300e6 * impedance)

    def code(self, code):
        for name, level in trim_levels(code).items():
            source = "vts" if name == "trim_sign" else "vt" + name[-1]
            self.spice.command(f"alter {source} = {level * self.vdd:.9g}")

    def run(self, charge, vth, stop, step=MAX_STEP):
        if self.chosen != charge:
            for other in self.shapes:
                self.spice.command(f"alter ep{other} gain = {1 if other == charge else 0}")
            self.chosen = charge
        self.spice.command(f"alter vth = {vth:.9g}")
        self.spice.command("destroy all")
        self.spice.command("save hit out")
        self.spice.command(f"tran {step:g} {stop:g}")
        return self.spice.vector("time"), self.spice.vector("hit")

    def fires(self, charge, vth):
        time, hit = self.run(charge, vth, START + DECIDE, DECIDE_STEP)
        return bool(np.max(hit) > self.vdd / 2)

    def trip(self, charge=1000, near=None):
        """Highest VTH at which the pulse still fires, by bisection on its distance below.

        near, a (low, high) range of VTH where it is expected, is tried first.
        """
        inner = None if near is None else (self.baseline - near[1], self.baseline - near[0])
        low, high = measure.bisect(lambda below: self.fires(charge, self.baseline - below),
                                   -SPAN[1], -SPAN[0], RESOLUTION, 24, near=inner)
        return self.baseline - high

    def arrival(self, charge, vth):
        time, hit = self.run(charge, vth, START + ARRIVAL)
        edges = measure.crossings(time, hit, self.vdd / 2, 1)
        if len(edges) != 1 or hit[0] > self.vdd / 2:
            raise SystemExit(f"{charge} e- gave {len(edges)} rising edges")
        return edges[0] - START

    def deviation(self, charge):
        """Largest distance of OUT in the last run from the recorded shape, while the pulse lasts."""
        time, out = self.spice.vector("time"), self.spice.vector("out")
        shape_time, excursion = self.shapes[charge]
        during = (time > START) & (time < START + shape_time[np.argmax(excursion)] * 3)
        recorded = self.baseline + np.interp(time[during] - START, shape_time, excursion)
        return float(np.max(np.abs(out[during] - recorded)))


def main():
    bench = Discriminator()
    emit("out_node_ff", bench.tau / SOURCE_R * 1e15)
    found, trips = {}, {}
    for code in EXTREME_CODES:
        bench.code(code)
        vth = trips[code] = bench.trip(near=mirrored(trips, code))
        emit(f"vth_{code_name(code)}_mv", (vth - bench.baseline) * 1e3)
        found[code] = abs(bench.arrival(1200, vth) - bench.arrival(6000, vth)) * 1e9
        emit(f"walk_ns_{code_name(code)}", found[code])
        if code == 0:
            emit("out_error_mv", bench.deviation(6000) * 1e3)
    emit("walk_ns", max(found.values()))


if __name__ == "__main__":
    main()
