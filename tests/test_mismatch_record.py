import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "records"))

import mismatch_record as generator  # noqa: E402

COUNT = 30


def standard(values):
    values = np.asarray(values, float)
    return (values - values.mean()) / values.std(ddof=1)


# exactly unit sample sigma, so each part's sigma is its scale
LINEAR = standard(np.arange(COUNT))
SQUARE = standard(np.arange(COUNT) ** 2)
ELECTRONS = {"offset_mv": 5.0 * LINEAR, "baseline_mv": 3.0 * SQUARE, "disc_mv": 4.0 * LINEAR}
# holes move the same pixel's threshold the other way
HOLES = {"offset_mv": -6.0 * LINEAR, "baseline_mv": 2.0 * SQUARE, "disc_mv": 5.0 * SQUARE}
LINEAR_SQUARE = np.corrcoef(LINEAR, SQUARE)[0, 1]


# MODEL RUN NETLIST with Magic's names, the discriminator's pair and load drawn as fingers
# each row is block, name, drain, gate, source, kind, W, L, electron part and hole part
DEVICES = [
    ("egrix_preamp", "x38", "in", "vref_krum", "tail", "nfet", 1, 2, 96, 120),
    ("egrix_preamp", "x35", "lo", "fb", "tail", "nfet", 1, 2, 128, 160),
    ("egrix_preamp", "x63", "tail", "tail", "tail", "nfet", 1, 2, 0, 0),
    ("egrix_preamp", "x64", "tail", "nb_krum", "tail_stack", "nfet", 1, 20, 36, 60),
    ("egrix_preamp", "x14", "tail_stack", "nb_krum", "vss", "nfet", 1, 20, 48, 80),
    ("egrix_preamp", "x20", "lo", "pol", "lo_c0", "nfet", 0.42, 0.5, 0, 0),
    ("egrix_preamp", "x30", "vdd", "lo", "vdd", "pfet", 20, 20, 0, 0),
    ("egrix_bias", "x53", "pb_krum", "ib_krum", "half_stack", "nfet", 1, 20, 36, 60),
    ("egrix_bias", "x52", "half_stack", "ib_krum", "vss", "nfet", 1, 20, 48, 80),
    ("egrix_bias", "x44", "ib_krum", "ib_krum", "krum_stack", "nfet", 1, 20, 30, 30),
    ("egrix_bias", "x43", "krum_stack", "ib_krum", "vss", "nfet", 1, 20, 40, 40),
    ("egrix_bias", "x27", "vss", "ib_krum", "vss", "nfet", 12, 12, 0, 0),
    ("egrix_bias", "x18", "vdd", "pb_krum", "vdd", "pfet", 12, 12, 0, 0),
    ("egrix_disc", "x22", "tail", "g1", "trim_a", "nfet", 2, 1, 60, 60),
    ("egrix_disc", "x40", "trim_a", "g1", "tail", "nfet", 2, 1, 60, 60),
    ("egrix_disc", "x18", "tail", "g2", "trim_b", "nfet", 2, 1, 60, 60),
    ("egrix_disc", "x43", "trim_b", "g2", "tail", "nfet", 2, 1, 60, 60),
    ("egrix_disc", "x14", "trim_b", "trim_b", "vdd", "pfet", 0.5, 4, 40, 40),
    ("egrix_disc", "x39", "vdd", "trim_b", "trim_b", "pfet", 0.5, 4, 40, 40),
    ("egrix_disc", "x27", "vdd", "trim_b", "trim_a", "pfet", 0.5, 4, 40, 40),
    ("egrix_disc", "x45", "trim_a", "trim_b", "vdd", "pfet", 0.5, 4, 40, 40),
]
# LO's load, its third stack on only with holes, and the quarter-current diodes
for stack, top in (("a", "lo"), ("b", "lo"), ("c", "lo_c0")):
    for unit in range(1, 5):
        drain = top if unit == 1 else f"net_{stack}{unit - 1}"
        source = "vdd" if unit == 4 else f"net_{stack}{unit}"
        DEVICES.append(("egrix_preamp", f"x1{stack}{unit}", drain, "pb_krum", source, "pfet", 1, 16,
                        0 if stack == "c" else 10, 10))
for stack in "abcd":
    for unit in range(1, 5):
        drain = "pb_krum" if unit == 1 else f"q_{stack}{unit - 1}"
        source = "vdd" if unit == 4 else f"q_{stack}{unit}"
        DEVICES.append(("egrix_bias", f"x2{stack}{unit}", drain, "pb_krum", source, "pfet", 1, 16, 5, 10))
# the rest of the variance, 250 e- and 300 h+ in all
REST = ("egrix_disc", "x8", "dec", "trim_a", "vss", "nfet", 0.42, 0.5)
TOTALS = (250.0, 300.0)
PORTS = {"egrix_preamp": "IN OUT FB LO VREF_KRUM NB_KRUM PB_KRUM POL VDD VSS",
         "egrix_bias": "IB_KRUM PB_KRUM VDD VSS", "egrix_disc": "OUT VTH TRIM_A TRIM_B NB_DISC VDD VSS"}


def everything():
    """Every device with its parts, the last one holding the rest of each mode's variance."""
    held = [sum(device[8 + mode] ** 2 for device in DEVICES) for mode in (0, 1)]
    return DEVICES + [REST + tuple(math.sqrt(total ** 2 - part) for total, part in zip(TOTALS, held))]


def write_netlist(path, devices):
    lines = ["* The cells of bench model"]
    for block, ports in PORTS.items():
        body = [f"X{name[1:]} {drain.upper()} {gate.upper()} {source.upper()} "
                f"{'VDD' if kind == 'pfet' else 'VSS'} sky130_fd_pr__{kind}_01v8 ad=0.29 pd=2.58\n"
                f"+ as=0.29 ps=2.58 w={width} l={length}"
                for owner, name, drain, gate, source, kind, width, length, *_ in devices if owner == block]
        lines += [f"* {block}, extracted by Magic", f".subckt {block} {ports}", *body,
                  "X900 IN OUT sky130_fd_pr__cap_mim_m3_1 l=1 w=1", "Cw0 IN OUT 1.2e-16", f".ends {block}"]
    path.write_text("\n".join(lines) + "\n")


def budget_lines(label, devices, mode, total):
    lines = [f"{label}: {generator.BUDGET_COLUMNS}"]
    for block, name, drain, gate, source, kind, width, length, *parts in sorted(devices, key=lambda d: -d[8 + mode]):
        lines.append(f"{label}: {block} {name} {kind}_01v8 {width:g} {length:g} 0.0000 0.5000 3.020 "
                     f"{parts[mode]:.1f} {100 * (parts[mode] / total) ** 2:.1f}")
    return lines


def write_model(folder, electron_slope=20.0, hole_slope=15.0, hole_total=None, budget_edit=None,
                netlist_edit=None):
    devices = everything()
    lines = budget_lines("budget", devices, 0, TOTALS[0])
    lines += [f"threshold_slope_uv_per_e = {electron_slope:g}", f"offset_sigma_e = {TOTALS[0]:g}"]
    lines += budget_lines("budget_holes", devices, 1, TOTALS[1])
    lines += [f"threshold_slope_holes_uv_per_e = {hole_slope:g}",
              f"offset_sigma_holes_e = {hole_total if hole_total is not None else TOTALS[1]:g}"]
    if budget_edit:
        lines = budget_edit(lines)
    log = folder / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(lines) + "\n")
    write_netlist(log.parent / "cells.spice", netlist_edit(devices) if netlist_edit else devices)


def write_offsets(folder, prefix, parts, count=COUNT):
    for number in range(1, count + 1):
        log = folder / "spec" / "offset" / f"{prefix}_sample_{number}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"{name} = {values[number - 1]:.10g}\n" for name, values in parts.items())
                       + "nominal_trip_mv = 1.9\n")


@pytest.fixture
def runs(tmp_path):
    write_offsets(tmp_path / "offset", "tt", ELECTRONS)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model")
    return tmp_path


def run(folder):
    record = folder / "mismatch.rst"
    generator.main(["mismatch_record.py", str(folder / "offset"), str(folder / "offset_holes"),
                    str(folder / "model"), str(record), "abc1234"])
    return record.read_text()


def row(text, title, cells):
    lines = text.splitlines()
    start = lines.index(f"   * - {title}")
    return [line.strip()[1:].strip() for line in lines[start + 1:start + 1 + cells]]


# KNOWN ANSWER

def test_spreads_in_both_modes(runs):
    text = run(runs)
    assert text.startswith(".. Generated by make mismatch through records/mismatch_record.py from the "
                           f"runs in {runs / 'offset'}, {runs / 'offset_holes'} and {runs / 'model'} "
                           "on abc1234.")
    # the chi-square interval of 30 samples is 0.796 to 1.344 of sigma
    assert row(text, "Threshold offset", 5) == ["5.00 (3.98 to 6.72)", "250 (199 to 336)",
                                                "6.00 (4.78 to 8.07)", "400 (319 to 538)", "-1.00"]
    assert row(text, "OUT baseline", 5)[2:] == ["2.00 (1.59 to 2.69)", "133 (106 to 179)", "1.00"]
    assert row(text, "Discriminator", 5)[:2] == ["4.00 (3.19 to 5.38)", "200 (159 to 269)"]
    assert row(text, "Discriminator", 5)[4] == f"{LINEAR_SQUARE:.2f}"
    assert row(text, "Model budget, threshold offset", 5) == ["5.00", "250", "4.50", "300", ""]
    assert "20.00 uV/e- and 15.00 uV/h+" in text
    assert "The electron figure lies inside its samples' interval and the hole figure outside." in text
    assert "ran 30 fixed-seed mismatch samples" in text


def test_hole_budget_groups_largest_first(runs):
    text = run(runs)
    body = text.split("Largest parts in hole mode")[1]
    titles = [line[len("   * - "):] for line in body.splitlines() if line.startswith("   * - ")][1:]
    assert titles == ["Krummenacher pair", "Discriminator input pair", "Krummenacher tail",
                      "Tail copy in the bias block", "Discriminator load", "Quarter-current diodes",
                      "LO's load", "Every other device", "All devices"]
    assert row(body, "Krummenacher pair", 6) == ["egrix_preamp XM1, XM2", "2", "160", "41.0", "200", "44.4"]
    # four fingers of 60 e-
    assert row(body, "Discriminator input pair", 6)[1:] == ["4", "120", "23.0", "120", "16.0"]
    assert row(body, "Krummenacher tail", 6)[1:] == ["2", "60", "5.8", "100", "11.1"]
    # the IB_KRUM diode's 50 e- and the bias dummy stay out
    assert row(body, "Tail copy in the bias block", 6)[1:] == ["2", "60", "5.8", "100", "11.1"]
    assert row(body, "Quarter-current diodes", 6)[1:] == ["16", "20", "0.6", "40", "1.8"]
    # eight load devices of 10 e- with electrons, twelve with holes
    assert row(body, "LO's load", 6) == ["egrix_preamp XMlo_a1 to XMlo_c4", "12", "28", "1.3", "35", "1.3"]
    # the groups hold 54800 of 62500 e- squared and 83600 of 90000 h+ squared
    assert row(body, "Every other device", 6) == ["", "8", "88", "12.3", "80", "7.1"]
    assert row(body, "All devices", 6) == ["", "50", "250", "100", "300", "100"]


def test_both_inside(tmp_path):
    write_offsets(tmp_path / "offset", "tt", ELECTRONS)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model", hole_slope=20.0)
    text = run(tmp_path)
    assert row(text, "Threshold offset", 5)[3] == "300 (239 to 403)"
    assert "Both lie inside the samples' intervals." in text


# INPUTS THAT MUST FAIL

def longer(parts):
    return {name: np.append(values, 0.0) for name, values in parts.items()}


def test_missing_sample_fails(tmp_path):
    write_offsets(tmp_path / "offset", "tt", longer(ELECTRONS), count=COUNT + 1)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model")
    (tmp_path / "offset" / "spec" / "offset" / "tt_sample_7" / "command.log").unlink()
    with pytest.raises(SystemExit, match="not numbered 1 to 30"):
        run(tmp_path)


def test_sample_without_a_figure_fails(runs):
    log = runs / "offset" / "spec" / "offset" / "tt_sample_3" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("disc_mv")))
    with pytest.raises(SystemExit, match="no disc_mv"):
        run(runs)


def test_garbled_figure_fails(runs):
    log = runs / "offset" / "spec" / "offset" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("offset_mv = ", "offset_mv = 1.2.", 1))
    with pytest.raises(SystemExit, match="not a number"):
        run(runs)


def test_too_few_samples_fail(tmp_path):
    write_offsets(tmp_path / "offset", "tt", ELECTRONS, count=COUNT - 1)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES, count=COUNT - 1)
    write_model(tmp_path / "model")
    with pytest.raises(SystemExit, match="29 electrons offset samples"):
        run(tmp_path)


def test_unequal_sample_counts_fail(tmp_path):
    write_offsets(tmp_path / "offset", "tt", longer(ELECTRONS), count=COUNT + 1)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model")
    with pytest.raises(SystemExit, match="same samples"):
        run(tmp_path)


def test_hole_run_in_place_of_electrons_fails(tmp_path):
    write_offsets(tmp_path / "offset", "tt_pol_1.0", HOLES)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model")
    with pytest.raises(SystemExit, match="0 electrons offset samples"):
        run(tmp_path)


def test_missing_model_log_fails(runs):
    (runs / "model" / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(SystemExit, match="no single model log"):
        run(runs)


def test_missing_slope_fails(runs):
    log = runs / "model" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("threshold_slope_holes_uv_per_e = 15\n", ""))
    with pytest.raises(SystemExit, match="no threshold_slope_holes_uv_per_e"):
        run(runs)


def test_negative_slope_fails(tmp_path):
    write_offsets(tmp_path / "offset", "tt", ELECTRONS)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model", hole_slope=-15.0)
    with pytest.raises(SystemExit, match="positive slope"):
        run(tmp_path)


def test_budget_that_misses_the_total_fails(tmp_path):
    write_offsets(tmp_path / "offset", "tt", ELECTRONS)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model", hole_total=600.0)
    with pytest.raises(SystemExit, match="budget_holes parts add to 300.0"):
        run(tmp_path)


def edited(folder, edit):
    write_offsets(folder / "offset", "tt", ELECTRONS)
    write_offsets(folder / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(folder / "model", budget_edit=edit)


def test_short_budget_line_fails(tmp_path):
    edited(tmp_path, lambda lines: [line.rsplit(" ", 1)[0] if " x64 " in line else line
                                    for line in lines])
    with pytest.raises(SystemExit, match="9 budget fields"):
        run(tmp_path)


def test_budget_without_its_header_fails(tmp_path):
    edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("budget_holes: block")])
    with pytest.raises(SystemExit, match="0 budget_holes: headers"):
        run(tmp_path)


def test_renamed_group_device_fails(tmp_path):
    edited(tmp_path, lambda lines: [line.replace(" x52 ", " x52b ") for line in lines])
    with pytest.raises(SystemExit, match="Tail copy in the bias block: x52 not in the budget"):
        run(tmp_path)


def test_group_short_of_its_area_fails(tmp_path):
    write_offsets(tmp_path / "offset", "tt", ELECTRONS)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model", netlist_edit=lambda devices: [
        device for device in devices if device[:2] != ("egrix_disc", "x40")])
    with pytest.raises(SystemExit, match="Discriminator input pair: 3 devices of 6 um2"):
        run(tmp_path)


def test_missing_netlist_fails(runs):
    (runs / "model" / "spec" / "model" / "tt" / "cells.spice").unlink()
    with pytest.raises(SystemExit, match="no netlist of the model run"):
        run(runs)


def test_netlist_without_a_block_fails(tmp_path):
    write_offsets(tmp_path / "offset", "tt", ELECTRONS)
    write_offsets(tmp_path / "offset_holes", "tt_pol_1.0", HOLES)
    write_model(tmp_path / "model", netlist_edit=lambda devices: [
        device for device in devices if device[0] != "egrix_bias"])
    netlist = tmp_path / "model" / "spec" / "model" / "tt" / "cells.spice"
    text = netlist.read_text()
    netlist.write_text(text[:text.index("* egrix_bias")] + text[text.index("* egrix_disc"):])
    with pytest.raises(SystemExit, match="no subcircuit egrix_bias"):
        run(tmp_path)


def test_device_listed_twice_fails(tmp_path):
    edited(tmp_path, lambda lines: lines + [next(line for line in lines if " x45 " in line)])
    with pytest.raises(SystemExit, match="listed twice"):
        run(tmp_path)
