import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import tail  # noqa: E402
from egrix.measure import MeasureError  # noqa: E402



def femto(value):
    """approx for capacitances, which lie below pytest's default absolute tolerance."""
    return pytest.approx(value, rel=1e-6, abs=1e-21)


# EXTRACTED NETLIST

HEADER = ".subckt egrix_preamp IN OUT FB BO BI LO LI CAL VREF_KRUM NB_KRUM NB_LOAD PB_KRUM VDD VSS"
DEVICES = {
    "tail": "X51 tail NB_KRUM tail_stack VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.145 w=1 l=20",
    "m1": "X32 IN VREF_KRUM tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.145 w=1 l=2",
    "m2": "X29 LO FB tail VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29\n+ as=0.29 ps=2.58 w=1 l=2",
    "dummy": "X50 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=1.16 w=1 l=2",
    "other": "X11 tail_stack NB_KRUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20",
    "mim": "X33 IN FB sky130_fd_pr__cap_mim_m3_1 l=1.65 w=1.65",
}
WIRING = ["Cw35 FB tail 4.4e-16", "Cw67 NB_KRUM tail 5e-16", "Cw99 VSS tail 2.3e-15",
          "Cw77 OUT tail 1.3e-17", "Cw100 VSS tail_stack 2.7e-17", "Cw61 LO tail 0.2f"]


def netlist(devices=DEVICES, wiring=WIRING):
    other = ["* egrix_disc, extracted by Magic", ".subckt egrix_disc OUT VSS",
             "X0 tail OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends"]
    lines = other + ["* egrix_preamp, extracted by Magic", HEADER, *devices.values(), *wiring,
                     ".ends egrix_preamp"]
    return "\n".join(lines) + "\n"


def test_roles_and_wiring_of_a_known_subcircuit():
    devices, capacitors = tail.subcircuit(netlist())
    roles = tail.tail_devices(devices)
    assert {role: [device[0] for device in found] for role, found in roles.items()} == {
        "tail": ["x51"], "m1": ["x32"], "m2": ["x29"], "dummy": ["x50"]}
    assert roles["m2"][0][1] == ["lo", "fb", "tail", "vss"]
    assert roles["m2"][0][3]["as"] == "0.29"
    fixed, moving = tail.wiring(capacitors)
    assert fixed == femto(5e-16 + 2.3e-15 + 0.2e-15)
    assert moving == femto(4.4e-16 + 1.3e-17)


def test_a_netlist_without_the_tail_fails():
    devices = {key: line.replace("tail", "other") for key, line in DEVICES.items()}
    with pytest.raises(MeasureError):
        tail.tail_devices(tail.subcircuit(netlist(devices))[0])


@pytest.mark.parametrize("role", ["m2", "m1", "tail"])
def test_a_missing_device_fails(role):
    devices = {key: line for key, line in DEVICES.items() if key != role}
    with pytest.raises(MeasureError):
        tail.tail_devices(tail.subcircuit(netlist(devices))[0])


def test_two_candidates_fail():
    devices = dict(DEVICES, second=DEVICES["m1"].replace("X32", "X60"))
    with pytest.raises(MeasureError):
        tail.tail_devices(tail.subcircuit(netlist(devices))[0])


def test_an_unknown_net_or_device_on_the_tail_fails():
    for key, line in (("stray", "X70 tail PB_KRUM somewhere VSS sky130_fd_pr__nfet_01v8 w=1 l=1"),
                      ("gate", "X71 IN tail VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1"),
                      ("mim", "X72 tail VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1"),
                      ("wide", "X73 tail tail tail VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2")):
        with pytest.raises(MeasureError):
            tail.tail_devices(tail.subcircuit(netlist(dict(DEVICES, **{key: line})))[0])
    with pytest.raises(MeasureError):
        tail.wiring(tail.subcircuit(netlist(wiring=WIRING + ["Cw5 somewhere tail 1e-16"]))[1])


def test_a_schematic_or_garbled_netlist_fails():
    with pytest.raises(MeasureError):
        tail.wiring(tail.subcircuit(netlist(wiring=["Cw100 VSS tail_stack 2.7e-17"]))[1])
    with pytest.raises(MeasureError):
        tail.subcircuit(netlist(wiring=WIRING + ["Cw1 VSS tail lots"]))
    with pytest.raises(MeasureError):
        tail.subcircuit(netlist().replace(".ends egrix_preamp", ""))
    with pytest.raises(MeasureError):
        tail.subcircuit(netlist().replace("egrix_preamp", "egrix_other"))


def test_spice_numbers():
    assert tail.spice_number("5.224e-17") == femto(5.224e-17)
    assert tail.spice_number("0.3f") == femto(0.3e-15)
    assert tail.spice_number("2MEG") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        tail.spice_number("e-3")


# DEVICE CAPACITANCE

def matrix(entries):
    """A full matrix from the off-diagonal entries, its diagonal set so every row sums to zero."""
    full = {}
    for row in tail.TERMINALS:
        off = {column: entries.get(row + column, 0.0) for column in tail.TERMINALS if column != row}
        full.update({"c" + row + column: value for column, value in off.items()})
        full["c" + row + row] = -sum(off.values())
    return full


SOURCE = matrix({"sg": -3.2e-15, "sd": -0.1e-15, "sb": -0.8e-15, "gs": -5.4e-15, "gd": -0.2e-15,
                 "gb": -1.9e-15, "ds": 2.7e-15, "dg": -2.2e-15, "db": -0.5e-15, "bs": -1.3e-15,
                 "bg": -1.9e-15})
DRAIN = matrix({"dg": -38e-15, "ds": 38.8e-15, "db": -10.2e-15, "gd": -9e-15, "bd": -3.6e-15})
JUNCTIONS = {"d": 0.6e-15, "s": 0.4e-15}
OVERLAPS = {"d": 0.25e-15, "s": 0.26e-15}


def test_a_source_on_the_tail_with_its_gate_fixed():
    parts = tail.device_capacitance(["in", "vref_krum", "tail", "vss"], SOURCE, False, JUNCTIONS, OVERLAPS)
    assert parts["intrinsic"] == femto(4.1e-15)
    assert parts["overlap"] == femto(0.26e-15)
    assert parts["junction"] == femto(0.4e-15)
    assert parts["coupling"] == 0.0


def test_the_gate_on_fb_moves_with_the_tail():
    parts = tail.device_capacitance(["lo", "fb", "tail", "vss"], SOURCE, False, JUNCTIONS, OVERLAPS)
    assert parts["intrinsic"] == femto(0.9e-15)
    assert parts["overlap"] == 0.0
    assert parts["coupling"] == femto(3.2e-15 + 0.26e-15)


def test_a_drain_on_the_tail_reads_its_own_row():
    parts = tail.device_capacitance(["tail", "nb_krum", "tail_stack", "vss"], DRAIN, False, JUNCTIONS, OVERLAPS)
    assert parts["intrinsic"] == femto(9.4e-15)
    assert parts["overlap"] == femto(0.25e-15)
    assert parts["junction"] == femto(0.6e-15)


def test_an_exchanged_instance_reads_the_same_channel():
    forward = tail.device_capacitance(["in", "vref_krum", "tail", "vss"], SOURCE, False, JUNCTIONS, OVERLAPS)
    exchanged = tail.device_capacitance(["tail", "vref_krum", "in", "vss"], SOURCE, True,
                                        {"d": 0.4e-15, "s": 0.6e-15}, {"d": 0.26e-15, "s": 0.25e-15})
    assert exchanged == femto(forward)


def test_a_dummy_counts_its_body_and_both_junctions():
    dummy = matrix({"gb": -3.6e-15, "db": -0.03e-15, "sb": -0.03e-15, "gd": -0.4e-15, "dg": -0.1e-15})
    parts = tail.device_capacitance(["tail", "tail", "tail", "vss"], dummy, False, JUNCTIONS, OVERLAPS)
    assert parts["intrinsic"] == femto(3.66e-15)
    assert parts["junction"] == femto(1.0e-15)
    assert parts["overlap"] == 0.0


def test_a_garbled_matrix_fails():
    broken = dict(SOURCE, css=2 * SOURCE["css"])
    with pytest.raises(MeasureError):
        tail.device_capacitance(["in", "vref_krum", "tail", "vss"], broken, False, JUNCTIONS, OVERLAPS)
    missing = {key: value for key, value in SOURCE.items() if key != "csg"}
    with pytest.raises(MeasureError):
        tail.device_capacitance(["in", "vref_krum", "tail", "vss"], missing, False, JUNCTIONS, OVERLAPS)
    with pytest.raises(MeasureError):
        tail.device_capacitance(["in", "vref_krum", "tail", "vss"], dict(SOURCE, csg=float("nan")),
                                False, JUNCTIONS, OVERLAPS)


# FIGURES

def test_ratio_and_coupling_on_known_numbers():
    assert tail.slew_ratio(28e-15, 1.18e6, 24e-9) == pytest.approx(1.3767, rel=1e-4)
    assert tail.coupling(5.4e-15, 28e-15) == pytest.approx(0.16168, rel=1e-4)
    for arguments in ((0.0, 1.18e6, 24e-9), (28e-15, -1.18e6, 24e-9), (28e-15, 1.18e6, float("nan"))):
        with pytest.raises(MeasureError):
            tail.slew_ratio(*arguments)
    with pytest.raises(MeasureError):
        tail.coupling(0.0, 28e-15)


def pulse(rise, fall, peak=0.12, baseline=0.72):
    """OUT at rest, a linear rise and a linear fall to the baseline, slopes in V/s."""
    time = np.arange(0.0, 1e-6, 1e-9)
    top = tail.STEP_TIME + round(peak / rise * 1e9) * 1e-9
    end = top + peak / fall
    return time, baseline + np.interp(time, [0, tail.STEP_TIME, top, end, 1e-6], [0, 0, peak, 0, 0])


def test_the_return_slope_is_the_fall_in_both_orders():
    for rise, fall in ((5e6, 1.2e6), (1.2e6, 5e6)):
        slope, peak, upper, lower = tail.return_slope(*pulse(rise, fall))
        assert slope == pytest.approx(fall, rel=1e-3)
        assert peak == pytest.approx(0.12, rel=1e-3)
        assert lower - upper == pytest.approx(0.6 * 0.12 / fall, rel=1e-3)


def test_a_return_that_is_missing_or_inverted_fails():
    time, out = pulse(5e6, 1.2e6)
    with pytest.raises(MeasureError):
        tail.return_slope(time[time < 180e-9], out[time < 180e-9])
    with pytest.raises(MeasureError):
        tail.return_slope(time, 1.44 - out)
    with pytest.raises(MeasureError):
        tail.return_slope(time, np.where(time > 300e-9, np.nan, out))
    with pytest.raises(MeasureError):
        tail.return_slope(time, out, high=0.2, low=0.8)
