"""Writes the untrimmed-spread record of `make mismatch` from its signoff run folders."""
import glob
import math
import os
import re
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import read_figures  # noqa: E402
from egrix.measure import MeasureError, sigma_interval  # noqa: E402
from egrix.noise import NoiseError, is_mos, subcircuit  # noqa: E402
from egrix.population import tree_commit  # noqa: E402
from egrix.provenance import header  # noqa: E402

SOURCE = "records/mismatch_record.py"
LEAST_SAMPLES = 30
PARTS = (("offset_mv", "Threshold offset"), ("baseline_mv", "OUT baseline"),
         ("disc_mv", "Discriminator"))
BUDGET_COLUMNS = "block device kind W L trip_mv_per_mv baseline_mv_per_mv sigma_mv part_e share_pct"
# parts are printed to 0.1 carrier, so their sum of squares meets the model's total this closely
TOTAL_TOLERANCE = 0.01


# folder is the run folder under spec/offset, before _sample_N
Mode = namedtuple("Mode", "name folder slope total budget unit")
ELECTRONS = Mode("electrons", "tt", "threshold_slope_uv_per_e", "offset_sigma_e", "budget", "e-")
HOLES = Mode("holes", "tt_pol_1.0", "threshold_slope_holes_uv_per_e", "offset_sigma_holes_e",
             "budget_holes", "h+")

# BUDGET GROUPS
# Extracted devices carry Magic's names, so a group is found by its connections in the netlist
# that the model bench simulated: the MOS of one kind with the gate on one of its gate nets, whose
# channels chain to an anchor net through nets other than the rails. Its summed gate area must
# equal the schematic's, which also holds for a device drawn as fingers.
Group = namedtuple("Group", "title block kind gates anchors schematic area")

GROUPS = (
    Group("Krummenacher pair", "egrix_preamp", "nfet", {"vref_krum", "fb"}, {"tail"}, "XM1, XM2", 4.0),
    Group("Krummenacher tail", "egrix_preamp", "nfet", {"nb_krum"}, {"tail"}, "XMtail1, XMtail2", 40.0),
    Group("Tail copy in the bias block", "egrix_bias", "nfet", {"ib_krum"}, {"pb_krum"},
          "XMhalf1, XMhalf2", 40.0),
    Group("LO's load", "egrix_preamp", "pfet", {"pb_krum"}, {"lo", "lo_c0"}, "XMlo_a1 to XMlo_c4", 192.0),
    Group("Quarter-current diodes", "egrix_bias", "pfet", {"pb_krum"}, {"pb_krum"}, "XMq_a1 to XMq_d4",
          256.0),
    Group("Discriminator input pair", "egrix_disc", "nfet", {"g1", "g2"}, {"tail"}, "XM1, XM2", 8.0),
    Group("Discriminator load", "egrix_disc", "pfet", {"trim_b"}, {"trim_a", "trim_b"}, "XLA, XLB", 8.0),
)
RAILS = {"vdd", "vss"}
AREA_TOLERANCE = 0.01      # as LVS compares W and L


def figures(log, wanted):
    try:
        found = read_figures(log)
    except ValueError as error:
        raise SystemExit(f"{log}: a figure is not a number ({error})")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    bad = [name for name in wanted if not math.isfinite(found[name])]
    if bad:
        raise SystemExit(f"{log}: {', '.join(bad)} not finite")
    return found


# OFFSET SAMPLES

def offset_samples(run, mode):
    """Each sample's figures by sample number; the numbers must run from 1 without a gap."""
    pattern = os.path.join(run, "spec", "offset", f"{mode.folder}_sample_*", "command.log")
    found = {}
    for log in glob.glob(pattern):
        match = re.search(rf"{re.escape(mode.folder)}_sample_(\d+){re.escape(os.sep)}command\.log$", log)
        if match:
            found[int(match.group(1))] = figures(log, [name for name, _ in PARTS])
    if len(found) < LEAST_SAMPLES:
        raise SystemExit(f"{len(found)} {mode.name} offset samples under {run}, "
                         f"{LEAST_SAMPLES} or more are needed")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise SystemExit(f"{mode.name} offset samples under {run} are not numbered 1 to {len(found)}")
    return found


def spreads(samples):
    """Sigma and its 95 % interval of each part, in mV."""
    result = {}
    for name, _ in PARTS:
        values = [samples[number][name] for number in sorted(samples)]
        try:
            result[name] = sigma_interval(values)
        except MeasureError as error:
            raise SystemExit(f"{name}: {error}")
    return result


# MODEL BENCH

def model_log(run):
    logs = glob.glob(os.path.join(run, "spec", "model", "tt", "command.log"))
    if len(logs) != 1:
        raise SystemExit(f"no single model log at tt under {run}")
    return logs[0]


def budget(log, mode):
    """The model bench's budget rows of one mode, as {(block, device): (part, gate area)}."""
    label = f"{mode.budget}:"
    heads, parts = 0, {}
    with open(log) as handle:
        lines = handle.readlines()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0] != label:
            continue
        if " ".join(fields[1:]) == BUDGET_COLUMNS:
            heads += 1
            continue
        if len(fields) != 11:
            raise SystemExit(f"{log}, line {number}: {len(fields) - 1} budget fields, not 10")
        try:
            values = [float(field) for field in fields[4:]]
        except ValueError:
            raise SystemExit(f"{log}, line {number}: not a number in {line.strip()}")
        key = (fields[1], fields[2])
        if key in parts:
            raise SystemExit(f"{log}, line {number}: {key[0]} {key[1]} listed twice")
        width, length, part = values[0], values[1], values[5]
        if not math.isfinite(part) or part < 0:
            raise SystemExit(f"{log}, line {number}: part {part} is not a finite magnitude")
        parts[key] = (part, width * length)
    if heads != 1 or not parts:
        raise SystemExit(f"{log}: {heads} {label} headers and {len(parts)} rows, "
                         "one header and its rows are needed")
    return parts


def model_mode(log, mode):
    found = figures(log, (mode.slope, mode.total))
    slope = found[mode.slope]
    if slope <= 0:
        raise SystemExit(f"{log}: {mode.slope} = {slope:g}, a positive slope is needed")
    parts = budget(log, mode)
    total = found[mode.total]
    summed = math.sqrt(sum(part ** 2 for part, _ in parts.values()))
    if abs(summed / total - 1) > TOTAL_TOLERANCE:
        raise SystemExit(f"{log}: the {mode.budget} parts add to {summed:.1f} {mode.unit} rms, "
                         f"not the {mode.total} of {total:.1f}")
    return slope * 1e-3, total, parts        # mV a carrier


def netlist_devices(netlist, blocks):
    """{block: [Device]} of the MOS in each block of the simulated netlist."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"no netlist of the model run: {error}")
    try:
        return {block: [device for device in subcircuit(text, block) if is_mos(device)]
                for block in blocks}
    except NoiseError as error:
        raise SystemExit(f"{netlist}: {error}")


def members(group, devices):
    """Names of the group's devices, by gate, kind and chained channels from its anchors."""
    candidates = [device for device in devices
                  if device.model.endswith(f"{group.kind}_01v8") and device.nets[1] in group.gates]
    reached, chosen = set(group.anchors), set()
    grown = True
    while grown:
        grown = False
        for device in candidates:
            channel = {device.nets[0], device.nets[2]}
            if device.name.lower() not in chosen and channel & reached:
                chosen.add(device.name.lower())
                reached |= channel - RAILS
                grown = True
    return chosen


def groups(parts, devices):
    """Each group's root-sum-square part and drawn device count, and the rest's part and count."""
    left = dict(parts)
    rows = []
    for group in GROUPS:
        names = members(group, devices[group.block])
        missing = [name for name in names if (group.block, name) not in parts]
        if missing:
            raise SystemExit(f"{group.title}: {', '.join(sorted(missing))} not in the budget")
        area = sum(parts[(group.block, name)][1] for name in names)
        if abs(area / group.area - 1) > AREA_TOLERANCE:
            raise SystemExit(f"{group.title}: {len(names)} devices of {area:g} um2 in {group.block}, "
                             f"the schematic's {group.schematic} hold {group.area:g} um2")
        rows.append((group, len(names),
                     math.sqrt(sum(left.pop((group.block, name))[0] ** 2 for name in names))))
    rest = math.sqrt(sum(part ** 2 for part, _ in left.values()))
    return rows, rest, len(left)


# RECORD

def table(head, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def with_interval(sigma, low, high, scale, digits):
    return f"{sigma / scale:.{digits}f} ({low / scale:.{digits}f} to {high / scale:.{digits}f})"


def agreement(electrons, holes):
    """Whether each mode's model figure lies in its samples' interval, as a sentence."""
    inside = [low / slope <= total <= high / slope for total, (_, low, high), slope in (electrons, holes)]
    if all(inside):
        return "Both lie inside the samples' intervals."
    if not any(inside):
        return "Both lie outside the samples' intervals."
    first, second = ("electron", "hole") if inside[0] else ("hole", "electron")
    return f"The {first} figure lies inside its samples' interval and the {second} figure outside."


def render(runs, electrons, holes, devices, commit="the working tree"):
    """The record's lines from each mode's (samples, slope in mV, model total, budget)."""
    count = len(electrons[0])
    e_spread, h_spread = spreads(electrons[0]), spreads(holes[0])
    e_slope, e_total, e_parts = electrons[1:]
    h_slope, h_total, h_parts = holes[1:]
    numbers = sorted(electrons[0])
    lines = [header("mismatch", SOURCE, "the runs in " + ", ".join(runs[:-1]) + " and " + runs[-1]
                    + f" on {commit}"), "",
             "Untrimmed threshold spread", "==========================", "",
             f"The offset bench ran {count} fixed-seed mismatch samples at tt in each mode, with POL "
             "low for electrons and high for holes, on the channel as signoff/egrix.toml builds it "
             "(the drawn blocks extracted, the rest schematic). A sample number is a seed, so sample "
             "N is the same pixel in both modes. Each sample's static trip point is split into the "
             "OUT baseline's move and the discriminator's own part. Millivolts become carriers "
             "through each mode's threshold slope from the model bench's run at tt "
             f"({e_slope * 1e3:.2f} uV/e- and {h_slope * 1e3:.2f} uV/h+), and the 95 % interval "
             "of each sigma is the chi-square interval.", ""]
    rows = []
    for name, title in PARTS:
        pair = np.corrcoef([electrons[0][number][name] for number in numbers],
                           [holes[0][number][name] for number in numbers])[0, 1]
        rows.append([title, with_interval(*e_spread[name], 1, 2),
                     with_interval(*e_spread[name], e_slope, 0),
                     with_interval(*h_spread[name], 1, 2), with_interval(*h_spread[name], h_slope, 0),
                     f"{pair:.2f}"])
    rows.append(["Model budget, threshold offset", f"{e_total * e_slope:.2f}", f"{e_total:.0f}",
                 f"{h_total * h_slope:.2f}", f"{h_total:.0f}", ""])
    lines += table(["Part", "Electrons, sigma (mV)", "Electrons, sigma (e-)", "Holes, sigma (mV)",
                    "Holes, sigma (h+)", "Correlation of the modes"], rows)
    verdict = agreement((e_total, e_spread["offset_mv"], e_slope), (h_total, h_spread["offset_mv"], h_slope))
    lines += [f"The model bench's gate-shift budget gives {e_total:.0f} e- rms with electrons and "
              f"{h_total:.0f} h+ rms with holes. {verdict} The last column is the correlation "
              "coefficient of the same pixel's figures in the two modes.", ""]

    if set(e_parts) != set(h_parts):
        raise SystemExit("the two budgets do not list the same devices")
    e_groups, e_rest, _ = groups(e_parts, devices)
    h_groups, h_rest, left = groups(h_parts, devices)
    lines += ["Largest parts in hole mode", "--------------------------", "",
              "The model bench lists each matched device's part of the offset spread in each mode. "
              "Its largest parts with holes are grouped below, beside the same devices with "
              "electrons. A group's part is the root sum of squares of its devices' parts, and its "
              "share is its fraction of the offset variance. The drawn devices are those of the "
              "netlist that the model bench simulated.", ""]
    order = sorted(range(len(GROUPS)), key=lambda index: -h_groups[index][2])
    rows = []
    for index in order:
        group, drawn, h_part = h_groups[index]
        e_part = e_groups[index][2]
        rows.append([group.title, f"{group.block} {group.schematic}", f"{drawn}", f"{e_part:.0f}",
                     f"{100 * (e_part / e_total) ** 2:.1f}", f"{h_part:.0f}",
                     f"{100 * (h_part / h_total) ** 2:.1f}"])
    rows.append(["Every other device", "", f"{left}", f"{e_rest:.0f}", f"{100 * (e_rest / e_total) ** 2:.1f}",
                 f"{h_rest:.0f}", f"{100 * (h_rest / h_total) ** 2:.1f}"])
    rows.append(["All devices", "", f"{len(h_parts)}", f"{e_total:.0f}", "100", f"{h_total:.0f}", "100"])
    lines += table(["Part", "Schematic devices", "Drawn devices", "Electrons (e- rms)", "Share (%)",
                    "Holes (h+ rms)", "Share (%)"], rows)
    return lines


def main(argv):
    if len(argv) not in (5, 6):
        raise SystemExit("usage: mismatch_record.py OFFSET_RUN OFFSET_HOLES_RUN MODEL_RUN RECORD [COMMIT]")
    offset_run, holes_run, model_run, out = argv[1:5]
    # the tree that the runs were made on, when the record is written on another
    commit = argv[5] if len(argv) == 6 else tree_commit()
    electrons = offset_samples(offset_run, ELECTRONS)
    holes = offset_samples(holes_run, HOLES)
    if len(electrons) != len(holes):
        raise SystemExit(f"{len(electrons)} electron samples and {len(holes)} hole samples; "
                         "both modes need the same samples")
    log = model_log(model_run)
    devices = netlist_devices(os.path.join(os.path.dirname(log), "cells.spice"),
                              {group.block for group in GROUPS})
    lines = render([os.path.normpath(run) for run in (offset_run, holes_run, model_run)],
                   (electrons, *model_mode(log, ELECTRONS)), (holes, *model_mode(log, HOLES)), devices,
                   commit)
    text = "\n".join(lines).rstrip("\n") + "\n"
    with open(out, "w") as handle:
        handle.write(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv)
