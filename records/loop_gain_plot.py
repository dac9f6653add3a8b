import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import read_figures

SOURCE = "records/loop_gain_plot.py"
LOOP_FILE = "csa_loop.txt"
COLUMNS = ("frequency", "gain_db", "phase_deg")
LEAST_POINTS = 20
# ngspice interpolates its meas linearly between the same points, so the two readings of one
# curve differ only by that interpolation
FC_TOLERANCE = 0.01         # of the crossover
MARGIN_TOLERANCE_DEG = 0.5
MODES = {0: "electrons", 1: "holes (POL high)"}


def read_loop(path):
    """POL and the CSA loop's gain and phase against frequency from the stability deck's file."""
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing: run the stability bench")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2 or lines[0][:2] != ["#", "pol"] or len(lines[0]) != 3:
        raise SystemExit(f"{path}: the first line is not '# pol LEVEL'")
    try:
        level = float(lines[0][2])
    except ValueError:
        raise SystemExit(f"{path}: POL level {lines[0][2]!r} is not a number")
    if not any(abs(level - pol) < 0.01 for pol in MODES):
        raise SystemExit(f"{path}: POL level {level} is neither low nor high")
    if tuple(lines[1]) != COLUMNS:
        raise SystemExit(f"{path}: columns {' '.join(lines[1])}, not {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[2:], start=3):
        if len(fields) != len(COLUMNS):
            raise SystemExit(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SystemExit(f"{path}, line {number}: not a number in {' '.join(fields)}")
    data = np.array(rows)
    if len(rows) < LEAST_POINTS:
        raise SystemExit(f"{path}: {len(rows)} points, fewer than {LEAST_POINTS}")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: a value is not finite")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise SystemExit(f"{path}: frequency is not positive and rising")
    return {"pol": round(level), "frequency": data[:, 0], "gain_db": data[:, 1],
            "phase_deg": data[:, 2]}


def crossover(frequency, gain_db, phase_deg):
    """The last fall of the gain through 0 dB, the phase there and the phase margin.

    As the deck's meas does, both are interpolated linearly in frequency.
    """
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if falls.size == 0:
        raise SystemExit("the loop gain never falls through 0 dB")
    k = falls[-1]
    magnitude = 10 ** (gain_db[k:k + 2] / 20)
    share = (magnitude[0] - 1) / (magnitude[0] - magnitude[1])
    fc = frequency[k] + share * (frequency[k + 1] - frequency[k])
    if abs(phase_deg[k + 1] - phase_deg[k]) > 180:
        raise SystemExit("the phase wraps at the crossover")
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return fc, phase, 180 - abs(phase)


def runs(folder, corner):
    """Each mode's curve at one corner, checked against the figures that its deck printed.

    folder is a stability run's --out folder; returns {pol: (loop, fc in Hz, margin in deg)}.
    """
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "stability", f"{corner}*", LOOP_FILE))):
        run = os.path.dirname(path)
        if os.path.basename(run) != corner and not os.path.basename(run).startswith(corner + "_"):
            continue
        loop = read_loop(path)
        if loop["pol"] in found:
            raise SystemExit(f"two runs at {corner} with POL {loop['pol']}: {found[loop['pol']][3]} and {run}")
        log = os.path.join(run, "run.log")
        if not os.path.isfile(log):
            raise SystemExit(f"{log} is missing")
        figures = read_figures(log)
        missing = [name for name in ("csa_fc_mhz", "csa_pm_deg") if name not in figures]
        if missing:
            raise SystemExit(f"{log} has no {', '.join(missing)}")
        fc, _, margin = crossover(loop["frequency"], loop["gain_db"], loop["phase_deg"])
        printed_fc, printed_margin = figures["csa_fc_mhz"] * 1e6, figures["csa_pm_deg"]
        if abs(fc / printed_fc - 1) > FC_TOLERANCE or abs(margin - printed_margin) > MARGIN_TOLERANCE_DEG:
            raise SystemExit(f"{path}: crossover {fc / 1e6:.3f} MHz and margin {margin:.2f} deg, "
                             f"against {printed_fc / 1e6:.3f} MHz and {printed_margin:.2f} deg printed")
        found[loop["pol"]] = (loop, printed_fc, printed_margin, run)
    missing = [MODES[pol] for pol in MODES if pol not in found]
    if missing:
        raise SystemExit(f"no stability run at {corner} in {folder} for {' and '.join(missing)}")
    return {pol: found[pol][:3] for pol in sorted(found)}


def netlist_view(folder):
    """Whether the run simulated the preamplifier's schematic or its extracted netlist."""
    netlists = os.path.join(folder, "netlists")
    schematic = os.path.isfile(os.path.join(netlists, "egrix_preamp.schematic.spice"))
    extracted = os.path.isfile(os.path.join(netlists, "egrix_preamp.spice"))
    if schematic == extracted:
        raise SystemExit(f"{netlists} does not tell the schematic from the extracted netlist")
    return "schematic" if schematic else "every drawn block extracted"


def plot(curves, corner, view, path):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 5.2))
    for pol, (loop, fc, margin) in curves.items():
        frequency = loop["frequency"]
        # a break where ph() wraps, rather than a vertical line across the plot
        phase = loop["phase_deg"].copy()
        phase[1:][np.abs(np.diff(phase)) > 180] = np.nan
        label = f"{MODES[pol]}: {fc / 1e6:.2f} MHz, {margin:.1f} deg"
        line, = gain_axes.semilogx(frequency, loop["gain_db"], label=label)
        phase_axes.semilogx(frequency, phase, color=line.get_color())
        phase_at = -180 + margin if np.interp(fc, frequency, loop["phase_deg"]) < 0 else 180 - margin
        gain_axes.plot([fc], [0], "o", color=line.get_color())
        phase_axes.plot([fc, fc], [phase_at, math.copysign(180, phase_at)], color=line.get_color(),
                        linewidth=2.5, alpha=0.6)
        phase_axes.plot([fc], [phase_at], "o", color=line.get_color())
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    phase_axes.axhline(-180, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title(f"CSA loop gain at {corner}, Tian's method")
    gain_axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize=8)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylim(-200, 200)
    phase_axes.set_yticks(range(-180, 181, 90))
    phase_axes.grid(True, which="both", alpha=0.3)
    figure.text(0.99, 0.01, f"{view}, {corner}; the bar is the phase margin at the crossover\n"
                f"made by {SOURCE}", ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=110, metadata={"Software": SOURCE})
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(f"usage: {SOURCE} STABILITY_RUN CORNER PNG")
    folder, corner, path = sys.argv[1:]
    curves = runs(folder, corner)
    plot(curves, corner, netlist_view(folder), path)
    for pol, (_, fc, margin) in curves.items():
        print(f"{MODES[pol]}: crossover {fc / 1e6:.3f} MHz, phase margin {margin:.2f} deg")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
