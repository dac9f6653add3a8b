"""Writes the trimmed-spread record of `make dispersion` from its signoff run folder."""
import argparse
import glob
import os
import re
import sys
import textwrap

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import read_figures  # noqa: E402
from egrix.measure import sigma_interval  # noqa: E402
from egrix.population import tree_commit  # noqa: E402
from egrix.provenance import header  # noqa: E402
from egrix.search import TARGET  # noqa: E402

SOURCE = "records/dispersion_record.py"
RANGE_LIMIT = 12
FIGURES = ("ib_trim_na", "lsb_e", "untrimmed_e", "code", "threshold_e", "out_of_range",
           "decision_errors")


def samples(folder, given=None):
    logs = glob.glob(os.path.join(folder, "spec", "trim_mc", "tt_sample_*", "command.log"))
    found = []
    for log in logs:
        figures = dict(given or {}, **read_figures(log))
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise SystemExit(f"{log}: no {', '.join(missing)}")
        number = int(re.search(r"tt_sample_(\d+)", log).group(1))
        found.append((number, figures))
    if len(found) < 30:
        raise SystemExit(f"{len(found)} trim_mc samples under {folder}, 30 at least are needed")
    return [figures for _, figures in sorted(found)]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("seed")
    parser.add_argument("--tree", default=None, help="the repository that the run was made in")
    parser.add_argument("--commit", default=None, help="the commit that the run was made on, when "
                        "the record is written on a later tree")
    parser.add_argument("--settings", help="IB_TRIM in nA and LSB in e- of a run whose bench "
                        "printed neither, as 9.5,123")
    args = parser.parse_args()
    run, out, seed = args.run, args.out, args.seed
    commit = args.commit or (tree_commit(args.tree) if args.tree else tree_commit())
    given = None
    if args.settings:
        ib_trim, lsb = (float(value) for value in args.settings.split(","))
        given = {"ib_trim_na": ib_trim, "lsb_e": lsb}
    found = samples(run, given)
    settings = {(f["ib_trim_na"], f["lsb_e"]) for f in found}
    if len(settings) != 1:
        raise SystemExit(f"the samples ran at {len(settings)} settings of IB_TRIM and LSB")
    ib_trim, lsb = settings.pop()
    untrimmed = np.array([f["untrimmed_e"] for f in found])
    codes = np.array([int(f["code"]) for f in found])
    trimmed = np.array([f["threshold_e"] for f in found])
    flagged = np.array([f["out_of_range"] for f in found]) > 0
    errors = int(sum(f["decision_errors"] for f in found))
    charge = TARGET + lsb / 2
    residual = charge - trimmed
    outside = np.abs(trimmed - TARGET) > lsb / 2
    stepped = codes != 0
    step = (trimmed[stepped] - untrimmed[stepped]) / codes[stepped]

    sigma, low, high = sigma_interval(trimmed)
    raw, raw_low, raw_high = sigma_interval(untrimmed)
    step_spread = float(np.std(step, ddof=1) / np.mean(step))

    lines = [
        header("dispersion", SOURCE, f"the runs in {os.path.normpath(run)} on {commit}"), "",
        "Trimmed threshold spread on transistors", "=======================================", "",
        f"The trim_mc bench ran {len(found)} mismatch samples at tt (signoff's seed {seed}, which "
        f"CI does not use) on the tree of {commit}, the channel as signoff/egrix.toml "
        "builds it with every drawn block extracted. Each sample is one pixel. The tester's "
        "set-up tunes VTH on the nominal pixel, the search runs through the logic on "
        f"transistors with one injection a decision, IB_TRIM is {ib_trim:g} nA and the search "
        f"charge is the target plus half of an LSB of {lsb:g} e- ({charge:g} e-). The 95 % "
        "interval of each sigma is the chi-square interval of the sample sigma.", "",
        "Results", "-------", ""]
    lines += table(["Figure", "Value", "95 % interval"], [
        ["Trimmed spread (e- rms)", f"{sigma:.1f}", f"{low:.1f} to {high:.1f}"],
        ["Untrimmed spread (e- rms)", f"{raw:.0f}", f"{raw_low:.0f} to {raw_high:.0f}"],
        ["Trimmed mean (e-)", f"{trimmed.mean():.1f}", ""],
        ["Largest code magnitude", f"{np.abs(codes).max()}", ""],
        [f"Pixels beyond code {RANGE_LIMIT} (trim_range's limit on CI's 30 samples)",
         f"{int((np.abs(codes) > RANGE_LIMIT).sum())} of {len(found)}", ""],
        ["Pixels outside half an LSB of the target", f"{int(outside.sum())} of {len(found)}", ""],
        ["Residual below the search charge (e-)",
         f"{residual.min():.0f} to {residual.max():.0f}", ""],
        ["Step per code, mean (e-)", f"{np.mean(step):.1f}", ""],
        ["Step per code, relative spread (%)", f"{100 * step_spread:.1f}", ""],
        ["Pixels out of range", f"{int(flagged.sum())}", ""],
        ["Decision errors of the logic", f"{errors}", ""]])
    lines += [
        "A pixel's step is its trimmed less its untrimmed threshold over its code, the mean "
        "step of the units that its code sets, in its own electrons. The residual is how far "
        "below the search charge the trimmed threshold lies, nominally between 0 and one LSB.", "",
        "Codes", "-----", ""]
    used = sorted(set(codes.tolist()))
    lines += table(["Code"] + [f"{code:+d}" if code else "0" for code in used],
                   [["Pixels"] + [f"{int((codes == code).sum())}" for code in used]])
    lines += ["Pixels", "------", ""]
    lines += table(["Sample", "Untrimmed (e-)", "Code", "Trimmed (e-)", "Step (e-)",
                    "Residual (e-)"],
                   [[f"{index + 1}", f"{u:.1f}", f"{c:+d}" if c else "0", f"{t:.1f}",
                     f"{(t - u) / c:.1f}" if c else "", f"{r:.1f}"]
                    for index, (u, c, t, r) in enumerate(zip(untrimmed, codes, trimmed, residual))])
    text = [line if line.startswith((" ", ".")) else textwrap.fill(line, 96) for line in lines]
    with open(out, "w") as handle:
        handle.write("\n".join(text).rstrip() + "\n")
    print("\n".join(text[:40]))


if __name__ == "__main__":
    main()
