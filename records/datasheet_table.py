"""Writes the datasheet's electrical characteristics in both modes from one CI run and make holes.

    python3 records/datasheet_table.py BUILD_SIGNOFF BUILD_HOLES COMMIT doc/records/datasheet_characteristics.rst
"""
import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from egrix.bench import read_figures  # noqa: E402
from holes_record import trim_samples  # noqa: E402
from egrix.provenance import header  # noqa: E402

SOURCE = "records/datasheet_table.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# (parameter, conditions, electron row, hole row, unit, digits, source)
ROWS = [
    ("ENC, an estimate from .noise", "100 fF, no leakage", "enc", "enc_holes", "e- rms", 1,
     "channel; limit 180"),
    ("Time over threshold", "6000 carriers, 1000 threshold, worst of codes -15, 0, +15", "tot",
     "tot_holes", "ns", 1, "channel; limit 200"),
    ("Time walk", "1200 to 6000 carriers, worst of the same codes", "walk", "walk_holes", "ns", 1,
     "channel; limit 100"),
    ("Threshold shift with leakage", "0 to 1 nA, out of IN for electrons, into IN for holes",
     "leakage_shift", "leakage_shift_holes", "e-", 1, "channel; limit 100"),
    ("Supply power", "idle, DAC at full code and its mode's IB_TRIM ceiling", "power",
     "power_holes", "uW", 2, "channel, tt only; limit 9"),
    ("CSA phase margin", "", "csa_phase_margin", "csa_phase_margin_holes", "deg", 1,
     "channel; limit 60"),
    ("Booster phase margin", "", "booster_phase_margin", "booster_phase_margin_holes", "deg", 1,
     "channel; limit 45"),
    ("Leakage loop phase margin", "", "leakage_loop_phase_margin",
     "leakage_loop_phase_margin_holes", "deg", 1, "channel; limit 45"),
    ("Model ToT error", "6000 carriers, 1000 threshold", "model_tot", "model_tot_holes", "%", 2,
     "model bench against the channel; limit 10"),
]

# model bench figures at every corner: (parameter, conditions, electron, hole, unit, digits);
# a hole figure of None was not taken with POL high, and digits "e" prints two significant figures
MODEL = [
    ("DAC step at 9.5 nA", "nominal pixel, the model bench's own search", "lsb_e", "lsb_holes_e",
     "carriers", 1),
    ("IB_TRIM by the chip's rule", "99.99 % of offsets within their own full-scale shift",
     "rule_ib_trim_na", "rule_ib_trim_holes_na", "nA", 2),
    ("DAC step at the rule's IB_TRIM", "nominal pixel", "rule_search_lsb_e",
     "rule_search_lsb_holes_e", "carriers", 1),
    ("Offset spread before trim", "the model's budget of device mismatch", "offset_sigma_e",
     "offset_sigma_holes_e", "carriers rms", 0),
    ("Model LSB against the channel's search", "nominal pixel", "lsb_difference_pct",
     "lsb_difference_holes_pct", "%", 2),
    ("S-curve width of the model's decision noise", "1000 threshold, an estimate from .noise",
     "decision_width_e", "decision_width_holes_e", "carriers rms", 1),
    ("Trimmed spread, model population", "10,000 pixels, 330 injections a decision, the rule's "
     "IB_TRIM", "trimmed_rms_e", None, "e- rms", 1),
    ("Model population in range", "the same", "in_range_percent", None, "%", 2),
    ("Noise hits at threshold", "the same population, mean a pixel, an estimate from .noise",
     "noise_hit_rate_hz", None, "Hz", "e"),
]


def spec_values(build):
    """{row: {corner: value}} from the channel configuration's table of values."""
    path = os.path.join(build, "egrix", "spec", "values.csv")
    if not os.path.exists(path):
        raise SystemExit(f"no {path}: run the channel's configuration first")
    found = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = re.split(r"[ ,]", record["where"].strip())[0]
            if corner not in CORNERS:
                raise SystemExit(f"{path}: no corner in {record['where']!r}")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return found


def model_values(build):
    found = {}
    for corner in CORNERS:
        log = os.path.join(build, "egrix", "spec", "model", corner, "command.log")
        if not os.path.exists(log):
            raise SystemExit(f"no model bench run at {corner}: {log}")
        found[corner] = read_figures(log)
    return found


def number(value, digits):
    return f"{value:.1e}" if digits == "e" else f"{value:.{digits}f}"


def cell(values, digits, corners=CORNERS):
    """Min (corner), typ, max (corner) text of {corner: value}."""
    present = [corner for corner in corners if corner in values]
    if not present:
        return "", "", ""
    typical = number(values["tt"], digits) if "tt" in values else ""
    if len(present) == 1:
        return "", typical, ""
    low = min(present, key=lambda corner: values[corner])
    high = max(present, key=lambda corner: values[corner])
    return (f"{number(values[low], digits)} ({low})", typical,
            f"{number(values[high], digits)} ({high})")


def spread_text(values, digits):
    low, typical, high = cell(values, digits)
    return " / ".join(part if part else "-" for part in (low, typical, high))


def trim_rows(build_holes):
    samples = trim_samples(os.path.join(build_holes, "trim_mc"))
    return {"dispersion": float(np.std([s["threshold_e"] for s in samples], ddof=1)),
            "dispersion_mean": float(np.mean([s["threshold_e"] for s in samples])),
            "trim_range": float(max(abs(s["code"]) for s in samples)),
            "untrimmed": float(np.std([s["untrimmed_e"] for s in samples], ddof=1))}


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 20 20 22 22 7 9", "",
             "   * - Parameter", "     - Conditions", "     - Electrons, min / typ / max",
             "     - Holes, min / typ / max", "     - Unit", "     - Source"]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {text}" for text in row[1:]]
    return lines + [""]


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: datasheet_table.py BUILD_SIGNOFF BUILD_HOLES COMMIT OUT.rst")
    build, build_holes, commit, out = sys.argv[1:]
    values = spec_values(build)
    model = model_values(build)
    holes_trim = trim_rows(build_holes)

    rows = []
    for name, conditions, electron, hole, unit, digits, source in ROWS:
        for row in (electron, hole):
            if row not in values:
                raise SystemExit(f"the run has no row {row}")
        pick = {row: {corner: max(v) for corner, v in values[row].items()} for row in (electron, hole)}
        rows.append([name, conditions, spread_text(pick[electron], digits),
                     spread_text(pick[hole], digits), unit, source])
    for name, conditions, electron, hole, unit, digits in MODEL:
        figures = [figure for figure in (electron, hole) if figure]
        pick = {figure: {corner: model[corner][figure] for corner in CORNERS if figure in model[corner]}
                for figure in figures}
        for figure, found in pick.items():
            if len(found) != len(CORNERS):
                raise SystemExit(f"the model bench printed {figure} at {len(found)} corners")
        holes = spread_text(pick[hole], digits) if hole else "not taken with POL high"
        rows.append([name, conditions, spread_text(pick[electron], digits), holes, unit,
                     "model bench, from the channel's transistors"])
    for name, conditions, row, unit, digits, limit in [
            ("Threshold spread after trim", "1000 target, 30 mismatch samples, IB_TRIM by the rule",
             "dispersion", "carriers rms", 1, "limit 40"),
            ("Mean trimmed threshold", "the same samples", "dispersion_mean", "carriers", 1,
             "940 to 1060"),
            ("Trim codes used", "the same samples", "trim_range", "", 0, "limit 12"),
            ("Threshold spread before trim", "the same samples", "untrimmed", "carriers rms", 0,
             "reported")]:
        electron = values[row]["tt"]
        rows.append([name, conditions, f"- / {max(electron):.{digits}f} / -",
                     f"- / {holes_trim[row]:.{digits}f} / -", unit,
                     f"channel, tt only; electrons in CI, holes in make holes; {limit}"])

    lines = [header("characteristics", SOURCE, f"the CI run of {commit} and make holes"), ""]
    lines += table(rows)
    with open(out, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
