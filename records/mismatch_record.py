"""Writes the untrimmed-spread record of `make mismatch` from its signoff run folders."""
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import read_figures  # noqa: E402
from egrix.measure import sigma_interval  # noqa: E402
from egrix.provenance import header  # noqa: E402

SOURCE = "records/mismatch_record.py"


def one(folder, bench, corner="tt"):
    logs = glob.glob(os.path.join(folder, "spec", bench, corner, "command.log"))
    if len(logs) != 1:
        raise SystemExit(f"no single {bench} log under {folder}")
    return read_figures(logs[0])


def main():
    offset_run, model_run, out = sys.argv[1], sys.argv[2], sys.argv[3]
    logs = sorted(glob.glob(os.path.join(offset_run, "spec", "offset", "tt_sample_*", "command.log")))
    samples = [read_figures(log) for log in logs]
    if len(samples) < 30 or any(not {"offset_mv", "baseline_mv", "disc_mv"} <= set(s) for s in samples):
        raise SystemExit(f"{len(samples)} offset samples, or a sample without its figures")
    model = one(model_run, "model")
    slope = model["threshold_slope_uv_per_e"] * 1e-3      # mV per electron
    rows = []
    for name, title in (("offset_mv", "Threshold offset"), ("baseline_mv", "OUT baseline"),
                        ("disc_mv", "Discriminator")):
        values = np.array([s[name] for s in samples])
        sigma, low, high = sigma_interval(values)
        rows.append((title, sigma, low, high))
    total, low, high = rows[0][1:]
    lines = [
        header("mismatch", SOURCE, f"the runs in {os.path.normpath(offset_run)} and "
               f"{os.path.normpath(model_run)}"), "",
        "Untrimmed threshold spread", "==========================", "",
        f"The offset bench ran {len(samples)} fixed-seed mismatch samples at tt on the channel as "
        "signoff/egrix.toml builds it (the drawn blocks extracted, the rest schematic). Each sample's "
        "static trip point is split into the OUT baseline's move and the discriminator's own part. "
        f"Millivolts become electrons through the threshold slope of the model bench's run at tt "
        f"({slope * 1e3:.2f} uV/e), and the 95 % interval of each sigma is the chi-square interval.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Part", "     - Sigma (mV)", "     - 95 % interval (mV)", "     - Sigma (e-)",
        "     - 95 % interval (e-)"]
    for title, sigma, low_mv, high_mv in rows:
        lines += [f"   * - {title}", f"     - {sigma:.2f}", f"     - {low_mv:.2f} to {high_mv:.2f}",
                  f"     - {sigma / slope:.0f}", f"     - {low_mv / slope:.0f} to {high_mv / slope:.0f}"]
    model_sigma = model["offset_sigma_e"]
    inside = low / slope <= model_sigma <= high / slope
    lines += ["", f"The model bench's offset spread at tt, from its gate-shift budget, is "
              f"{model_sigma:.0f} e- rms, {'inside' if inside else 'outside'} that interval."]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
