import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.special import ndtr  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import model  # noqa: E402
from egrix.bench import read_figures  # noqa: E402
from egrix.population import tree_commit  # noqa: E402
from egrix.provenance import header  # noqa: E402

SOURCE = "records/scurve_record.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURES = ("enc_e", "width_e", "width_error_pct", "fifty_e", "fifty_error_e", "offset_e",
           "noise_free_fifty_e", "injections", "strays", "quiet_threshold_e", "quiet_hits",
           "quiet_rate_hz", "quiet_rate_low_hz", "quiet_rate_high_hz", "second_threshold_e",
           "second_hits", "second_rate_hz", "second_rate_low_hz", "second_rate_high_hz",
           "worker_cpu_s")


def corner_run(root, corner):
    folder = os.path.join(root, corner, "spec", "scurve", corner)
    figures = read_figures(os.path.join(folder, "command.log"))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"{folder}: no {', '.join(missing)}")
    record = np.load(os.path.join(folder, "scurve_record.npz"))
    parameters = model.Parameters.from_record(
        np.load(os.path.join(root, "model", "spec", "model", corner, "model_record.npz")))
    return figures, record, parameters


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def ratio(model_rate, figures, name):
    return model_rate / figures[f"{name}_rate_hz"] if figures[f"{name}_hits"] else float("inf")


def workers(root, corner):
    folder = os.path.join(root, corner, "spec", "scurve", corner)
    count = len([name for name in os.listdir(folder) if name.startswith("worker")])
    if not count:
        raise SystemExit(f"{folder}: no worker folders")
    return count


def spoken(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def write(root, out, runs, commit, cpu_minutes, count):
    width_rows, hit_rows = [], []
    skipped = [corner for corner in CORNERS if corner not in runs]
    for corner, (figures, _, parameters) in runs.items():
        width = model.decision_width_e(parameters)
        width_rows.append([
            corner, f"{figures['enc_e']:.1f}",
            f"{figures['width_e']:.1f} +- {figures['width_e'] * figures['width_error_pct'] / 100:.1f}",
            f"{figures['width_e'] / figures['enc_e']:.3f}",
            f"{figures['offset_e']:+.1f} +- {figures['fifty_error_e']:.1f}",
            f"{width:.1f}", f"{100 * (width / figures['width_e'] - 1):+.1f} %"])
        for name in ("quiet", "second"):
            level = figures[f"{name}_threshold_e"]
            rate = float(model.noise_hit_rate_hz(level, parameters))
            hit_rows.append([
                corner, f"{level:.0f}", f"{figures[f'{name}_hits']:.0f}",
                f"{figures[f'{name}_rate_hz'] / 1e3:.1f} ({figures[f'{name}_rate_low_hz'] / 1e3:.1f}"
                f" to {figures[f'{name}_rate_high_hz'] / 1e3:.1f})",
                f"{rate / 1e3:.1f}", f"{ratio(rate, figures, name):.2f}"])
    title = "S-curve and noise hits on transistors"
    text = [
        header("scurve", SOURCE, f"the runs in {os.path.normpath(root)} on {commit}"), "",
        title, "=" * len(title), "",
        f"The scurve bench (benches/noisy_scurve.py) was run at {spoken(runs)} on the channel with "
        f"every drawn block extracted, on the tree of {commit}, and the model bench at the same "
        "corners. "
        + (f"It was not run at {spoken(skipped)} for this record. " if skipped else "") +
        f"ngspice's devices are silent in transient, so each of the bench's {count} workers drives a "
        "seeded record of the input-referred density at the charge source, and one of the "
        "discriminator's own input-referred density at VTH, both from the bench's own .noise run "
        "at its corner. The records are 10 ns a point up to 25 MHz. Every figure here is an "
        "estimate from .noise. The S-curve takes 1400 injections, each returned 0.5 us later and "
        "1.4 us from the next, at charges near 1.6 ENC either side of the threshold with a few at "
        "0 and 3 ENC, in a shuffled order. An error-function fit gives the 50 % point and the "
        "width with their standard errors, and the offset is the 50 % point less that of the "
        "same train with no noise. The noise hits are counted with no charge at about 2.5 and "
        "3 ENC, each record sized for about 200 hits by the Rice rate of OUT's noise alone, "
        "which overstates the count, and the interval is the count's exact 95 % interval. The "
        f"scurve runs took {cpu_minutes:.0f} CPU-minutes in their workers.", "",
        "Width", "-----", "",
        "The model's width is its decision noise at OUT through the pole of its rising delay at "
        "the least overdrive, over the threshold's pulse through the same pole (egrix/model.py).",
        ""]
    text += table(["Corner", "ENC (e-)", "Width (e-)", "Width over ENC", "Offset (e-)",
                   "Model width (e-)", "Model against transistors"], width_rows)
    text += ["Noise hits", "----------", "",
             "The model's rate is Rice's rate of its decision noise at the same threshold.", ""]
    text += table(["Corner", "Threshold (e-)", "Hits", "Rate (kHz, 95 % interval)",
                   "Model (kHz)", "Model over count"], hit_rows)
    lines = [line if line.startswith((" ", ".", "=", "-")) or not line else textwrap.fill(line, 96)
             for line in text]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def finish(figure, path, what):
    figure.text(0.99, 0.01, f"{what}; made by {SOURCE}", ha="right", va="bottom", fontsize=7,
                color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110, metadata={"Software": SOURCE})
    plt.close(figure)


def plots(runs, folder, worst):
    # S-CURVE AT TT with its fit and the model's
    figures, record, parameters = runs["tt"]
    charges, fired = record["charges"], record["fired"]
    mu, width = record["fit"][:2]
    edges = np.linspace(charges.min(), charges.max(), 25)
    index = np.digitize(charges, edges)
    centres, fractions, counts = [], [], []
    for bin_index in np.unique(index):
        keep = index == bin_index
        centres.append(charges[keep].mean())
        fractions.append(fired[keep].mean())
        counts.append(keep.sum())
    centres, fractions, counts = map(np.array, (centres, fractions, counts))
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    errors = 100 * np.sqrt(np.maximum(fractions * (1 - fractions), 1e-4) / counts)
    axes.errorbar(centres, 100 * fractions, yerr=errors, fmt="o", ms=3,
                  label=f"transistors, {charges.size} injections")
    grid = np.linspace(charges.min(), charges.max(), 300)
    axes.plot(grid, 100 * ndtr((grid - mu) / width), label=f"fit, width {width:.0f} e-")
    noise_free = float(record["noise_free"])
    model_width = model.decision_width_e(parameters)
    axes.plot(grid, 100 * ndtr((grid - noise_free) / model_width), "--",
              label=f"model, width {model_width:.0f} e-")
    axes.set_xlabel("injected charge (e-)")
    axes.set_ylabel("injections that fire (%)")
    axes.set_title("S-curve at a 1000 e- threshold, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, os.path.join(folder, "datasheet_s_curve.png"),
           "extracted blocks, seeded noise from .noise, tt")

    # NOISE-HIT RATE AGAINST THRESHOLD
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in ("tt", worst):
        figures, _, parameters = runs[corner]
        thresholds = np.linspace(250.0, 1100.0, 200)
        line, = axes.semilogy(thresholds, model.noise_hit_rate_hz(thresholds, parameters),
                              label=f"model, {corner}")
        for name in ("quiet", "second"):
            rate = figures[f"{name}_rate_hz"]
            low, high = figures[f"{name}_rate_low_hz"], figures[f"{name}_rate_high_hz"]
            axes.errorbar([figures[f"{name}_threshold_e"]], [rate],
                          yerr=[[rate - low], [high - rate]], fmt="o", color=line.get_color())
    axes.axhline(1.0, color="0.6", linestyle=":")
    axes.set_ylim(1e-4, 1e7)
    axes.set_xlabel("threshold (e-)")
    axes.set_ylabel("noise hits a pixel (Hz)")
    axes.set_title("Noise-hit rate, model and counts on transistors")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, os.path.join(folder, "datasheet_noise_hits.png"),
           "model from .noise; points counted on transistors")


def main():
    root, out = sys.argv[1], sys.argv[2]
    # a third argument names the tree of runs that are written up again later
    commit = sys.argv[3] if len(sys.argv) > 3 else tree_commit()
    # make scurve SCURVE_CORNERS="tt ss_hot" runs some corners; tt is always needed for the plots
    corners = [corner for corner in CORNERS if os.path.isdir(os.path.join(root, corner))]
    if "tt" not in corners:
        raise SystemExit(f"{root}: no run at tt")
    runs = {corner: corner_run(root, corner) for corner in corners}
    cpu = sum(figures["worker_cpu_s"] for figures, _, _ in runs.values()) / 60
    counts = {workers(root, corner) for corner in corners}
    if len(counts) != 1:
        raise SystemExit(f"the corners ran with {sorted(counts)} workers")
    write(root, out, runs, commit, cpu, counts.pop())
    worst = max(corners, key=lambda corner: runs[corner][0]["width_e"])
    plots(runs, os.path.dirname(out), worst)


if __name__ == "__main__":
    main()
