"""Writes the record of `make holes` from its signoff run folders."""
import glob
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import read_figures  # noqa: E402
from egrix.measure import sigma_interval  # noqa: E402
from egrix.population import tree_commit  # noqa: E402
from egrix.provenance import header  # noqa: E402

SOURCE = "records/holes_record.py"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def limits(config):
    with open(os.path.join(ROOT, "signoff", f"{config}.limits.toml"), "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def bound_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def status(row, value):
    met = row.get("min", -np.inf) <= value <= row.get("max", np.inf)
    return "met" if met else "missed"


def figures(log, wanted):
    found = read_figures(log)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return found


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def trim_samples(folder):
    logs = glob.glob(os.path.join(folder, "spec", "trim_mc", "tt_pol_1.0_sample_*", "command.log"))
    found = []
    for log in logs:
        number = int(re.search(r"tt_pol_1.0_sample_(\d+)", log).group(1))
        found.append((number, figures(log, ("ib_trim_na", "lsb_e", "untrimmed_e", "code",
                                             "threshold_e", "out_of_range", "decision_errors"))))
    if len(found) != 30:
        raise SystemExit(f"{len(found)} hole-mode trim_mc samples under {folder}, 30 are needed")
    return [values for _, values in sorted(found)]


def island_runs(folder):
    runs = {}
    for corner in CORNERS:
        log = os.path.join(folder, "spec", "island", f"{corner}_pol_1.0", "command.log")
        if not os.path.exists(log):
            raise SystemExit(f"no hole-mode island run at {corner}: {log}")
        runs[corner] = figures(log, ("errors", "disturbance_e", "power_pixel_uw"))
    return runs


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: holes_record.py BUILD_HOLES OUT.rst [COMMIT OF THE RUNS]")
    build, out = sys.argv[1:3]
    channel_rows, island_rows = limits("egrix"), limits("island")
    # a record written again from the same run folders names the commit they were made on
    commit = sys.argv[3] if len(sys.argv) == 4 else tree_commit()

    samples = trim_samples(os.path.join(build, "trim_mc"))
    settings = {(f["ib_trim_na"], f["lsb_e"]) for f in samples}
    if len(settings) != 1:
        raise SystemExit(f"the samples ran at {len(settings)} settings of IB_TRIM and LSB")
    ib_trim, lsb = settings.pop()
    trimmed = np.array([f["threshold_e"] for f in samples])
    untrimmed = np.array([f["untrimmed_e"] for f in samples])
    codes = np.array([int(f["code"]) for f in samples])
    flagged = int(sum(f["out_of_range"] > 0 for f in samples))
    errors = int(sum(f["decision_errors"] for f in samples))
    sigma, low, high = sigma_interval(trimmed)
    raw, raw_low, raw_high = sigma_interval(untrimmed)
    magnitude = int(np.abs(codes).max())

    island = island_runs(os.path.join(build, "island"))
    headroom = figures(os.path.join(build, "headroom", "spec", "headroom", "ss_cold_pol_1.0",
                                    "command.log"),
                       ("pulse_swing_mv", "pulse_margin_mv", "margin_minus15_mv", "margin_0_mv",
                        "margin_plus15_mv"))

    lines = [
        header("holes", SOURCE, f"the runs in {os.path.normpath(build)} on {commit}"), "",
        "Hole-mode rows outside CI", "=========================", "",
        f"make holes ran on the tree of {commit}, with POL high, the tester's VCAL levels "
        "exchanged and every drawn block extracted, except the headroom bench, which names "
        "devices as in the schematic and runs on it. The trimmed spread takes 30 mismatch "
        "samples at tt with the seeds of CI's own 30, so its pixels are the same draws as the "
        f"electron-mode row's. IB_TRIM is {ib_trim:g} nA and the search's LSB {lsb:g} h+, the "
        "chip's rule applied to the model population in hole mode. The island is extracted "
        "whole and hit in turn, as in electron mode. Charges are in holes (h+). The 95 % "
        "interval of each sigma is the chi-square interval of the sample sigma.", "",
        "Rows", "----", ""]
    rows = [
        ["dispersion", bound_text(channel_rows["dispersion"]), f"{sigma:.1f} h+ rms "
         f"({low:.1f} to {high:.1f})", status(channel_rows["dispersion"], sigma)],
        ["dispersion_mean", bound_text(channel_rows["dispersion_mean"]),
         f"{trimmed.mean():.1f} h+", status(channel_rows["dispersion_mean"], trimmed.mean())],
        ["trim_range", bound_text(channel_rows["trim_range"]), f"{magnitude}",
         status(channel_rows["trim_range"], magnitude)],
        ["untrimmed", "reported", f"{raw:.0f} h+ rms ({raw_low:.0f} to {raw_high:.0f})", ""]]
    worst = max(island.values(), key=lambda f: f["errors"])
    rows.append(["island function", bound_text(island_rows["function"]),
                 f"{int(worst['errors'])} at worst", status(island_rows["function"], worst["errors"])])
    lines += table(["Row", "Limit", "Hole mode", "Status"], rows)
    lines += [
        f"The search flagged {flagged} of 30 pixels out of range and made {errors} wrong "
        "decisions. Codes used:", ""]
    used = sorted(set(codes.tolist()))
    lines += table(["Code"] + [f"{code:+d}" if code else "0" for code in used],
                   [["Pixels"] + [f"{int((codes == code).sum())}" for code in used]])
    lines += ["Island", "------", ""]
    lines += table(["Corner", "Errors", "Neighbour disturbance (holes)", "Power a pixel (uW)"],
                   [[corner, f"{int(f['errors'])}", f"{f['disturbance_e']:.1f}",
                     f"{f['power_pixel_uw']:.2f}"] for corner, f in island.items()])
    lines += [
        "Headroom", "--------", "",
        "At ss_cold with POL high, OUT falls "
        f"{headroom['pulse_swing_mv']:.1f} mV for 6000 holes, and the least margin of "
        "|Vds| - |Vdsat| over that pulse among the signal path's saturated devices is "
        f"{headroom['pulse_margin_mv']:.1f} mV (the pull-up XPU, which DEC's flip takes out of "
        "saturation, left out). At idle the least margins are "
        f"{headroom['margin_minus15_mv']:.1f}, {headroom['margin_0_mv']:.1f} and "
        f"{headroom['margin_plus15_mv']:.1f} mV at codes -15, 0 and +15.", ""]
    text = [line if line.startswith((" ", ".")) else textwrap.fill(line, 96) for line in lines]
    with open(out, "w") as handle:
        handle.write("\n".join(text).rstrip() + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
