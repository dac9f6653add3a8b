import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from egrix import measure
from egrix.bench import STEP_TIME, Channel, emit, polarity_parameter
from disc_walk import pulses as recorded_pulses

CHARGES = (1000, 1200, 6000)
RECORD = 1.5e-6
STEP = 0.25e-9
TOLERANCE = 0.0025      # of each pulse's peak
SUMMARY = ("corner", "baseline_mv", "vth_mv") + tuple(f"delivered_{q}_e" for q in CHARGES)


def table(corner, vth, waves):
    """OUT's excursion above its baseline from the charge step on, decimated, as table rows."""
    rows, summary = [], {"corner": corner, "vth_mv": f"{vth * 1e3:.4f}"}
    for electrons, (time, out, delivered) in waves.items():
        idle = (time > 0.5 * STEP_TIME) & (time < STEP_TIME)
        baseline = float(np.mean(out[idle]))
        after = time >= STEP_TIME
        t, excursion = time[after] - STEP_TIME, out[after] - baseline
        kept = measure.simplify(t, excursion, TOLERANCE * np.max(excursion))
        rows += [(corner, electrons, f"{t[k] * 1e9:.3f}", f"{excursion[k] * 1e3:.4f}") for k in kept]
        summary["baseline_mv"] = f"{baseline * 1e3:.4f}"
        summary[f"delivered_{electrons}_e"] = f"{delivered:.1f}"
    return rows, summary


def main():
    # The snapshot in tests/cases and the walk bench that replays it hold electron pulses, and
    # the table reads OUT above its baseline, so a run with POL high is refused.
    if polarity_parameter() != 0:
        raise SystemExit("the pulses bench runs in electron mode only: the pulses recorded in "
                         "tests/cases are electron mode's")
    channel = Channel("preamplifier pulses at OUT")
    vth = channel.tune_threshold(1000.0)
    emit("vth_mv", vth * 1e3)
    waves = {}
    for electrons in CHARGES:
        channel.set(qstep=-electrons / channel.electrons_per_volt)
        wave = channel.transient(stop=STEP_TIME + RECORD, step=STEP)
        waves[electrons] = (wave["time"], wave["xdut.out"], channel.injected(wave))
        emit(f"delivered_{electrons}_e", waves[electrons][2])
    corner = os.environ["SIGNOFF_CORNER"]
    rows, summary = table(corner, vth, waves)
    with open(os.path.join(channel.folder, "pulses.csv"), "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    with open(os.path.join(channel.folder, "baseline.csv"), "w", newline="") as handle:
        csv.writer(handle).writerow([summary[key] for key in SUMMARY])
    np.savez(os.path.join(channel.folder, "pulses.npz"), vth=vth,
             **{f"q{q}_{name}": value for q, (t, v, _) in waves.items() for name, value in (("time", t), ("out", v))})
    emit("baseline_mv", float(summary["baseline_mv"]))
    emit("points", len(rows))

    # SNAPSHOT in tests/cases that the discriminator's walk bench replays, against this run
    shapes, baseline, _ = recorded_pulses(corner)
    peak = max(float(row[3]) for row in rows if row[1] == 6000)
    emit("recorded_baseline_mv", baseline * 1e3)
    emit("peak_6000_mv", peak)
    emit("recorded_peak_6000_mv", float(np.max(shapes[6000][1])) * 1e3)


if __name__ == "__main__":
    main()
