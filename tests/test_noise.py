import math
import os

import pytest

from egrix import noise
from egrix.noise import NoiseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SCHEMATIC = """
.subckt amp IN OUT BIAS VDD VSS
* INPUT
XMin mid IN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.3 ad=2.9 as=2.9 ; two fingers when drawn
XMload1 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20
XMload2 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8
+ W=0.5 L=20
XMcas OUT VDD mid VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3
XCf IN OUT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends amp
"""

DRAWN = """
.subckt amp IN OUT BIAS VDD VSS
X0 VSS IN mid VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3
X2 VDD BIAS OUT VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
X3 VDD BIAS OUT VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
X4 mid VDD OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3
X5 IN OUT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 mid mid mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3
Cw0 IN OUT 1.2e-17
.ends amp
"""

ROLES = {"XMin": "input", "XMload1": "loads", "XMload2": "loads", "XMcas": "cascode",
         "XCf": "rest"}
ORDER = ("input_channel", "input_flicker", "loads", "cascode", "rest")


def drawn(text=DRAWN):
    return noise.subcircuit(text, "amp")


def schematic():
    return noise.subcircuit(SCHEMATIC, "amp")


def mos(path, **generators):
    """onoise vectors of one MOS, its total being the power sum of its generators."""
    name = f"onoise_total.m.{path}.msky130_fd_pr__nfet_01v8"
    vectors = {f"{name}.{key}": value for key, value in generators.items()}
    vectors[name] = math.sqrt(sum(value ** 2 for value in generators.values()))
    return vectors


def summary():
    """A channel's noise2 vectors, 100 (uV)^2 in all and 39 of it outside the amplifier."""
    vectors = {}
    vectors |= mos("xdut.xamp.x0", id=4e-6, **{"1overf": 2e-6}, rd=1e-6)
    vectors |= mos("xdut.xamp.x1", id=4e-6, **{"1overf": 2e-6}, rd=1e-6)
    vectors |= mos("xdut.xamp.x2", id=3e-6)
    vectors |= mos("xdut.xamp.x3", id=2e-6, igs=math.sqrt(5) * 1e-6)
    vectors |= mos("xdut.xamp.x4", id=1e-6)
    vectors |= mos("xdut.xamp.x6", id=0.0)
    vectors |= mos("xdut.xbias.x0", id=math.sqrt(30) * 1e-6)
    vectors |= {"onoise_total_rref": 3e-6, "onoise_total_rref_thermal": 3e-6,
                "onoise_total_rref_1overf": 0.0}
    vectors |= {"inoise_total": 1.0, "rms": 1e-5}
    vectors["onoise_total"] = math.sqrt(sum(value ** 2 for name, value in vectors.items()
                                            if name.count(".") == 5 or name == "onoise_total_rref"))
    return vectors


# NETLISTS

def test_subcircuit_joins_lines_and_drops_comments_and_wiring():
    devices = schematic()
    assert [device.name for device in devices] == ["XMin", "XMload1", "XMload2", "XMcas", "XCf"]
    assert devices[2].params == {"w": 0.5, "l": 20.0}
    assert devices[0].nets == ("mid", "in", "vss", "vss")
    assert [device.name for device in drawn()][-1] == "X6"


def test_subcircuit_refuses_an_unknown_element_and_a_missing_cell():
    with pytest.raises(NoiseError, match="no rule"):
        noise.subcircuit(DRAWN.replace("Cw0", "Rw0"), "amp")
    with pytest.raises(NoiseError, match="no subcircuit"):
        noise.subcircuit(DRAWN, "preamp")


def test_numbers_take_spice_suffixes():
    assert noise.number("0.3u") == pytest.approx(0.3e-6)
    assert noise.number("2meg") == pytest.approx(2e6)
    assert noise.number("258.29999") == pytest.approx(258.29999)


# MAPPING

def test_fingers_swapped_terminals_units_and_dummies_map_to_their_groups():
    groups = noise.map_roles(schematic(), drawn(), ROLES)
    assert groups == {"x0": "input", "x1": "input", "x2": "loads", "x3": "loads",
                      "x4": "cascode", "x5": "rest", "x6": "rest"}


def test_the_schematic_maps_onto_itself():
    groups = noise.map_roles(schematic(), schematic(), ROLES)
    assert groups == {name.lower(): group for name, group in ROLES.items()}


def test_a_drawn_device_on_other_nets_is_refused():
    with pytest.raises(NoiseError, match="X4 mid vdd in"):
        noise.map_roles(schematic(), drawn(DRAWN.replace("X4 mid VDD OUT", "X4 mid VDD IN")), ROLES)


def test_a_missing_finger_and_a_wrong_length_are_refused():
    with pytest.raises(NoiseError, match="come to 10 in the schematic and 5"):
        noise.map_roles(schematic(), [device for device in drawn() if device.name != "X1"], ROLES)
    with pytest.raises(NoiseError, match="has L 0.5"):
        noise.map_roles(schematic(), drawn(DRAWN.replace("w=2 l=0.3", "w=2 l=0.5")), ROLES)


def test_groups_must_cover_the_schematic_exactly_and_agree_on_shared_nets():
    with pytest.raises(NoiseError, match="XMcas is in no group"):
        noise.map_roles(schematic(), drawn(), {k: v for k, v in ROLES.items() if k != "XMcas"})
    with pytest.raises(NoiseError, match="lacks: xmextra"):
        noise.map_roles(schematic(), drawn(), ROLES | {"XMextra": "rest"})
    with pytest.raises(NoiseError, match="not their group"):
        noise.map_roles(schematic(), drawn(), ROLES | {"XMload2": "rest"})


def test_every_preamplifier_device_has_a_group():
    with open(os.path.join(ROOT, "cells", "egrix_preamp.spice")) as handle:
        devices = noise.subcircuit(handle.read(), "egrix_preamp")
    groups = noise.map_roles(devices, devices, noise.PREAMP_ROLES)
    assert set(groups.values()) <= {"input", *noise.GROUPS}
    assert groups["xminput"] == "input" and groups["xmn"] == "m_n"
    assert list(groups.values()).count("loads") == 28


# NOISE SUMMARY

def test_raw_file_of_one_point_is_read(tmp_path):
    path = tmp_path / "noise_totals.raw"
    path.write_text("Title: * run\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: 3\n"
                    "No. Points: 1\nVariables:\n\t0\tv(onoise_total)\tvoltage\n"
                    "\t1\tv(onoise_total_rq)\tvoltage\n\t2\tv(onoise_total_rq_thermal)\tvoltage\n"
                    "Values:\n 0\t2.5e-03\n\t1.0e-06\n\t1.0e-06\n")
    assert noise.read_raw(path) == {"onoise_total": 2.5e-3, "onoise_total_rq": 1e-6,
                                    "onoise_total_rq_thermal": 1e-6}
    path.write_text(path.read_text().replace("\t1.0e-06\n\t1.0e-06\n", "\t1.0e-06\n"))
    with pytest.raises(NoiseError, match="2 names and 2 values for 3|3 names and 2 values"):
        noise.read_raw(path)


def test_device_noise_splits_totals_from_generators():
    devices, total = noise.device_noise(summary())
    assert total == pytest.approx(1e-5)
    assert set(devices) == {f"m.xdut.xamp.x{n}.msky130_fd_pr__nfet_01v8" for n in (0, 1, 2, 3, 4, 6)} | {
        "m.xdut.xbias.x0.msky130_fd_pr__nfet_01v8", "rref"}
    assert devices["rref"] == {"total": 3e-6, "thermal": 3e-6, "1overf": 0.0}
    assert devices["m.xdut.xamp.x3.msky130_fd_pr__nfet_01v8"]["total"] == pytest.approx(3e-6)


def test_device_noise_refuses_sums_that_do_not_close():
    vectors = summary()
    vectors["onoise_total.m.xdut.xamp.x4.msky130_fd_pr__nfet_01v8.id"] = 2e-6
    with pytest.raises(NoiseError, match="generators of m.xdut.xamp.x4"):
        noise.device_noise(vectors)
    vectors = summary()
    vectors["onoise_total"] *= 1.01
    with pytest.raises(NoiseError, match="devices add up"):
        noise.device_noise(vectors)
    vectors = summary()
    vectors["onoise_total.m.xdut.xamp.x4.msky130_fd_pr__nfet_01v8.newgen"] = 1e-7
    with pytest.raises(NoiseError, match="devices add up"):
        noise.device_noise(vectors)


def test_shares_are_known_and_add_to_one_hundred():
    groups = noise.map_roles(schematic(), drawn(), ROLES)
    devices, total = noise.device_noise(summary())
    found = noise.shares(devices, total, "xdut.xamp", groups, required=["X0", "X1", "X6"],
                         order=ORDER)
    # the input's rd (2 x 1), the bias (30) and rref (9) go to the rest
    assert found == pytest.approx({"input_channel": 32.0, "input_flicker": 8.0, "loads": 18.0,
                                   "cascode": 1.0, "rest": 41.0})
    assert sum(found.values()) == pytest.approx(100.0)


def test_shares_refuse_an_unmapped_or_silent_device():
    groups = noise.map_roles(schematic(), drawn(), ROLES)
    devices, total = noise.device_noise(summary())
    with pytest.raises(NoiseError, match="x4.msky130_fd_pr__nfet_01v8 is in xdut.xamp and in no group"):
        noise.shares(devices, total, "xdut.xamp", {k: v for k, v in groups.items() if k != "x4"},
                     order=ORDER)
    with pytest.raises(NoiseError, match="no noise of xdut.xamp.x7"):
        noise.shares(devices, total, "xdut.xamp", groups, required=["X7"], order=ORDER)
    with pytest.raises(NoiseError, match="no noise of xdut.xpreamp.x0"):
        noise.shares(devices, total, "xdut.xpreamp", groups, required=["X0"], order=ORDER)


STACKS = """
.subckt pair A G VDD
XMa1 A G a1 VDD pfet W=1 L=16
XMa2 a1 G VDD VDD pfet W=1 L=16
XMb1 A G b1 VDD pfet W=1 L=16
XMb2 b1 G VDD VDD pfet W=1 L=16
.ends pair
"""
STACKS_DRAWN = """
.subckt pair A G VDD
X0 A G net_1 VDD pfet w=1 l=16
X1 net_1 G VDD VDD pfet w=1 l=16
X2 net_2 G VDD VDD pfet w=1 l=16
X3 A G net_2 VDD pfet w=1 l=16
.ends pair
"""


def test_equal_stacks_with_unnamed_inner_nets_match_as_a_set():
    roles = {"XMa1": "upper", "XMb1": "upper", "XMa2": "lower", "XMb2": "lower"}
    groups = noise.map_roles(noise.subcircuit(STACKS, "pair"), noise.subcircuit(STACKS_DRAWN, "pair"), roles)
    assert groups == {"x0": "upper", "x3": "upper", "x1": "lower", "x2": "lower"}
    # a lower device drawn on the output is still refused
    wrong = STACKS_DRAWN.replace("X2 net_2 G VDD", "X2 A G VDD")
    with pytest.raises(NoiseError, match="matches no schematic device|come to"):
        noise.map_roles(noise.subcircuit(STACKS, "pair"), noise.subcircuit(wrong, "pair"), roles)
