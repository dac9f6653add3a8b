import pytest

from egrix import netlist

DAC_UNITS = "\n".join(
    f"X{index} BIT{min(index.bit_length() - 1, 3)} NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4"
    for index in range(1, 16))

NETLIST = f"""* egrix_trimdac, extracted by magic
.subckt egrix_trimdac TRIM0 NB_TRIM VSS
{DAC_UNITS}
XD1 NB_TRIM NB_TRIM NB_TRIM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 $ dummy
.ends
* egrix_preamp
.subckt egrix_preamp IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 OUT VB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ; load
XC1 IN OUT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
"""


@pytest.fixture
def path(tmp_path):
    name = tmp_path / "channel.spice"
    name.write_text(NETLIST)
    return str(name)


def test_devices_of_the_listed_blocks(path):
    found = netlist.devices(path, {"egrix_preamp"})
    assert found == [("egrix_preamp", "xm1", "nfet_01v8", 2.0, 0.5),
                     ("egrix_preamp", "xm2", "pfet_01v8", 1.5, 8.0)]


def test_a_block_without_mos_fails(path):
    with pytest.raises(SystemExit):
        netlist.devices(path, {"egrix_preamp", "egrix_disc"})


def test_dac_units_and_bit0(path):
    assert netlist.bit0_unit(path) == "x1"
    units = netlist.dac_units(path)
    assert len(units) == 16 and "xd1" in units


def test_dac_with_a_unit_missing_fails(tmp_path):
    name = tmp_path / "short.spice"
    name.write_text(NETLIST.replace("X15 BIT3", "X15 OTHER").replace("X15 OTHER NB_TRIM", "X15 OTHER VB"))
    with pytest.raises(SystemExit):
        netlist.dac_units(str(name))


def test_gates_by_instance(path):
    assert netlist.gates(path, "egrix_preamp") == {"xm1": "in", "xm2": "vb", "xc1": "out"}


def test_netlist_kind(path, tmp_path):
    assert netlist.netlist_kind(path) == ("extracted layout of egrix_trimdac and schematic of "
                                          "egrix_preamp")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt nothing A\n.ends\n")
    with pytest.raises(SystemExit):
        netlist.netlist_kind(str(empty))
