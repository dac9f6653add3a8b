import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import IMPLANT, STRAP, WELL, Canvas, Mos, poly_contact, tap, vias  # noqa: E402

# DEVICE SIZES (um), one line a device of cells/egrix_inject.spice
GATE = dict(w=0.84, l=0.15)          # XMnand_p1, XMnand_p2, XMnand_n1, XMnand_n2, XMinv_p
INVERTER_N = dict(w=0.42, l=0.15)    # XMinv_n
SWITCH = dict(w=1, l=0.15)           # XMhigh_n, XMhigh_p, XMlow_n, XMlow_p

GDS = "build/gds/egrix_inject.gds"


def gate_contact(c, gate_x, length, x, y):
    """A poly contact at (x, y) on a stub from the gate that starts at gate_x."""
    c.box("poly", min(x - STRAP / 2, gate_x), y - STRAP / 2, max(x + STRAP / 2, gate_x + length), y + STRAP / 2)
    poly_contact(c, x, y)


def draw():
    c = Canvas()
    m1 = lambda *points: c.wire("met1", points, 0.23)
    m2 = lambda *points: c.wire("met2", points)
    m3 = lambda *points: c.wire("met3", points, 0.3)

    # FLOORPLAN
    # Inputs enter on the left, the select logic sits beside them, the four switches stand in
    # one column on the right with their gates towards the logic and CAL on their right strips.
    vss_y = (0.125, 0.535)
    vdd_y = (8.7, 9.11)
    well_y = 4.5
    n_y, p_y = 1.2, 7.0
    switch_x = 5.0

    # SELECT LOGIC
    # NAND2 with INJ_EN and INJ on two continuous poly columns, the inverter on a third.
    nand_x = 1.0
    nand_n = Mos(c, "n", nand_x, n_y, GATE["w"], GATE["l"], 2, metal=[True, False, True])
    nand_p = Mos(c, "p", nand_x, p_y, GATE["w"], GATE["l"], 2)
    inverter_x = nand_n.right + 0.27
    inverter_n = Mos(c, "n", inverter_x, n_y, INVERTER_N["w"], INVERTER_N["l"], 1)
    inverter_p = Mos(c, "p", inverter_x, p_y, GATE["w"], GATE["l"], 1)
    # one implant over each row, so the gap between the diffusions leaves no narrow slot
    for kind, device in (("nsdm", nand_n), ("psdm", nand_p)):
        c.box(kind, nand_x - IMPLANT, device.bottom - IMPLANT, inverter_n.right + IMPLANT, device.top + IMPLANT)
    for bottom, top in ((nand_n, nand_p), (inverter_n, inverter_p)):
        for gx in bottom.gates:
            c.box("poly", gx, bottom.top, gx + GATE["l"], top.bottom)

    inj_en = (0.7, 2.7)
    inj = (nand_n.gates[1] + 0.13, 3.3)
    gate_contact(c, nand_n.gates[0], GATE["l"], *inj_en)
    gate_contact(c, nand_n.gates[1], GATE["l"], *inj)
    m1((0.115, inj_en[1]), inj_en)
    m1((0.115, inj[1]), inj)

    # select_b from the NAND outputs on met2, to the inverter gate and the switch column
    select_b_y = 4.1
    select_b_pad = (inverter_x + 0.1, select_b_y)
    gate_contact(c, inverter_n.gates[0], INVERTER_N["l"], *select_b_pad)
    nand_out_n, nand_out_p = nand_n.strips[2], nand_p.strips[1]
    vias(c, nand_out_n, n_y + GATE["w"] / 2, "met1", "met2")
    vias(c, nand_out_p, p_y + GATE["w"] / 2, "met1", "met2")
    vias(c, select_b_pad[0], select_b_y, "met1", "met2")
    m2((nand_out_n, n_y + GATE["w"] / 2), (nand_out_n, select_b_y))
    m2((nand_out_p, p_y + GATE["w"] / 2), (nand_out_p, select_b_y))

    # select from the inverter outputs
    select_x = inverter_n.strips[1]
    m1((select_x, inverter_n.bottom), (select_x, inverter_p.top))

    # SWITCH COLUMN, bottom up: XMlow_n, XMhigh_n, XMhigh_p, XMlow_p
    # The high devices face each other, so VCAL_HI joins them on a short met1 link and
    # VCAL_LO crosses over it on met2; each gate is strapped on its far side from that link.
    rows = [("n", 1.2, "bottom", "select", "VCAL_LO"), ("n", 2.7, "top", "select_b", "VCAL_HI"),
            ("p", 5.5, "bottom", "select", "VCAL_HI"), ("p", 7.0, "top", "select_b", "VCAL_LO")]
    pad_x = switch_x - 0.305
    switches, pads = [], []
    for kind, y, side, net, level in rows:
        device = Mos(c, kind, switch_x, y, SWITCH["w"], SWITCH["l"], 1)
        pads.append((net, device.strap([0], side, [pad_x])))
        switches.append(device)
    level_x, cal_x = switches[0].strips
    for kind, lower, upper in (("nsdm", switches[0], switches[1]), ("psdm", switches[2], switches[3])):
        c.box(kind, switch_x - IMPLANT, lower.bottom - IMPLANT, lower.right + IMPLANT, upper.top + IMPLANT)
    right_edge = switches[0].right + WELL
    middle = [device.bottom + SWITCH["w"] / 2 for device in switches]

    # gate buses: select_b nearer the column, select beyond it
    select_b_bus, select_bus = switch_x - 0.9, switch_x - 1.5
    select_pads = [y for net, y in pads if net == "select"]
    select_b_pads = [y for net, y in pads if net == "select_b"]
    m1((select_b_bus, select_b_pads[0]), (select_b_bus, select_b_pads[1]))
    m1((select_bus, select_pads[0]), (select_bus, select_pads[1]))
    for y in select_b_pads:
        m1((select_b_bus, y), (pad_x, y))
    m1((select_bus, select_pads[0]), (pad_x, select_pads[0]))
    # the upper select pad lies beside the select_b bus, so it steps over on met2
    vias(c, pad_x, select_pads[1], "met1", "met2")
    vias(c, select_bus, select_pads[1], "met1", "met2")
    m2((select_bus, select_pads[1]), (pad_x, select_pads[1]))
    m1((select_x, 3.1), (select_bus, 3.1))
    m2((nand_out_p, select_b_y), (select_b_bus, select_b_y))
    vias(c, select_b_bus, select_b_y, "met1", "met2")

    # VCAL_HI link between the high devices, out on met3 from a jog between the pads
    jog_y = 4.6
    m1((level_x, switches[1].top), (level_x, switches[2].bottom))
    m1((level_x, jog_y), (pad_x, jog_y))
    vias(c, pad_x, jog_y, "met1", "met3")
    m3((0.25, jog_y), (pad_x, jog_y))

    # VCAL_LO over both outer devices on met2, out on met3 from the lower one
    vias(c, level_x, middle[0], "met1", "met3")
    vias(c, level_x, middle[3], "met1", "met2")
    m2((level_x, middle[0]), (level_x, middle[3]))
    m3((0.25, middle[0]), (level_x, middle[0]))
    for y in (middle[0], jog_y):
        vias(c, 0.25, y, "met2", "met3")
        c.box("met2", 0, y - 0.2, 0.45, y + 0.2)

    # CAL down the right strips and out to the right edge
    m1((cal_x, switches[0].bottom), (cal_x, switches[3].top))
    cal_y = middle[1]
    c.box("met1", cal_x, cal_y - 0.145, right_edge, cal_y + 0.145)

    # SUPPLIES
    tap(c, "p", IMPLANT, vss_y[0], right_edge - IMPLANT, vss_y[1])
    tap(c, "n", WELL, vdd_y[0], right_edge - WELL, vdd_y[1])
    c.box("nwell", 0, well_y, right_edge, vdd_y[1] + WELL)
    vss_rail, vdd_rail = sum(vss_y) / 2, sum(vdd_y) / 2
    for y in (vss_rail, vdd_rail):
        c.box("met1", 0, y - 0.145, right_edge, y + 0.145)
    for x in (nand_n.strips[0], inverter_n.strips[0]):
        m1((x, n_y), (x, vss_rail))
    for x in (nand_p.strips[0], nand_p.strips[2], inverter_p.strips[0]):
        m1((x, p_y + GATE["w"]), (x, vdd_rail))

    # PORT LABELS
    for text, layer, (x, y) in (
            ("INJ", "met1", (0.1, inj[1])), ("INJ_EN", "met1", (0.1, inj_en[1])),
            ("VCAL_HI", "met2", (0.1, jog_y)), ("VCAL_LO", "met2", (0.1, middle[0])),
            ("CAL", "met1", (right_edge - 0.1, cal_y)),
            ("VDD", "met1", (0.4, vdd_rail)), ("VSS", "met1", (0.4, vss_rail))):
        c.label(text, layer, x, y)
    return c


if __name__ == "__main__":
    box = draw().write(GDS, "egrix_inject")
    print(f"{GDS}: {box.width():.2f} x {box.height():.2f} um")
