import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import model

SOURCE = "records/datasheet_plots.py"
THRESHOLD = 1000.0


def load(runs):
    """The model bench's record and the datasheet bench's curves from their tt run folders."""
    record = np.load(os.path.join(runs, "model", "spec", "model", "tt", "model_record.npz"))
    parameters = model.Parameters.from_record(record)
    curves = np.load(os.path.join(runs, "transistors", "spec", "datasheet", "tt",
                                  "transistor_curves.npz"))
    return record, parameters, curves


def finish(figure, path, what):
    figure.text(0.99, 0.01, f"{what}, tt; made by {SOURCE}", ha="right", va="bottom",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110, metadata={"Software": SOURCE})
    plt.close(figure)


def main():
    runs, out = sys.argv[1], sys.argv[2]
    record, parameters, curves = load(runs)

    # TOT AGAINST CHARGE
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    charge = np.geomspace(1200.0, 20000.0, 200)
    axes.plot(charge, [model.tot_s(q, THRESHOLD, parameters) * 1e9 for q in charge],
              label="model")
    axes.plot(curves["charge_e"], curves["tot_s"] * 1e9, "o", label="transistors")
    axes.set_xscale("log")
    axes.set_xlabel("charge (e-)")
    axes.set_ylabel("time over threshold (ns)")
    axes.set_title("ToT at a 1000 e- threshold")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    finish(figure, os.path.join(out, "datasheet_tot.png"),
           "transistors with every drawn block extracted, and the model")

    # NOISE AT OUT
    frequency, density = record["frequency"], record["density"]
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.loglog(frequency, density * 1e9, label="OUT")
    pole = float(record["decision_pole_hz"])
    axes.loglog(frequency, record["decision_density"] / np.sqrt(1 + (frequency / pole) ** 2) * 1e9,
                label=f"decision noise through its {pole * 1e-6:.1f} MHz pole")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/sqrt(Hz))")
    axes.set_title("Output noise, 100 fF, no leakage (.noise)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    finish(figure, os.path.join(out, "datasheet_noise.png"), "estimate from .noise")

    # DAC TRANSFER
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    codes = np.arange(-15, 16)
    axes.plot(codes, model.dac_shift_e(codes, parameters.dac_weights_e), ".-", label="model")
    axes.plot(curves["codes"], curves["shift_e"], "o", label="transistors")
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold shift (e-)")
    axes.set_title("Trim DAC on the nominal pixel")
    axes.grid(True, alpha=0.3)
    axes.legend()
    finish(figure, os.path.join(out, "datasheet_dac.png"),
           "transistors with every drawn block extracted, and the model")

    # THRESHOLDS OF THE POPULATION
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    bins = np.arange(-1000.0, 3000.0, 20.0)
    axes.hist(record["untrimmed_e"], bins=bins, histtype="step", label="code 0")
    axes.hist(record["trimmed_e"], bins=bins, histtype="step", label="trimmed")
    axes.set_xlabel("threshold (e-)")
    axes.set_ylabel("pixels")
    axes.set_title(f"Thresholds of {record['untrimmed_e'].size:,} model pixels")
    axes.grid(True, alpha=0.3)
    axes.legend()
    finish(figure, os.path.join(out, "datasheet_thresholds.png"),
           "model population trimmed by the search in Verilator")


if __name__ == "__main__":
    main()
