import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import IMPLANT, STRAP, STRAP_GAP, WELL, Canvas, Mos, poly_contact, tap, vias  # noqa: E402

# DEVICE SIZES (um), one line a device of cells/egrix_trimdac.spice
UNIT = dict(w=1, l=8)                 # XU0_1 to XU3_8 and the dummies
SWITCH = dict(w=0.42, l=0.15)         # XS0 to XS3
CASCODE = dict(w=1, l=0.5, fingers=2)  # XC, W=2 drawn as two fingers around STEER
STEERING = dict(w=0.42, l=0.15)       # XSA and XSB
INVERTER_N = dict(w=0.42, l=0.15)     # XINVN
INVERTER_P = dict(w=0.42, l=0.15)     # XINVP

# UNIT ARRAY, bottom row first, left and right column: the bit of each unit, D a dummy
# Bit 3 has one unit in every row, and each bit is point-symmetric about the centre except
# bit 0, which faces the middle dummy.
ARRAY = ["DD",
         "32", "13", "32", "03", "3D", "23", "31", "23",
         "DD"]

GDS = "build/gds/egrix_trimdac.gds"


def draw():
    c = Canvas()
    m1 = lambda *points: c.wire("met1", points, 0.23)
    m2 = lambda *points: c.wire("met2", points)
    m3 = lambda *points: c.wire("met3", points, 0.3)

    # BIT BUSES between the columns, each above its switch strip
    left_x, right_x = 1.0, 12.8
    switch_x = (10.0, 11.5)
    bus = {0: switch_x[0], 1: switch_x[0] + 0.88, 2: switch_x[1], 3: switch_x[1] + 0.88}

    # UNIT ARRAY
    # Rows come in pairs around one gate strap, with a substrate tap above and below each pair,
    # so every unit has a tap on one side and the strap on the other.
    array_y = 6.2
    pair_pitch = 3.76
    right_edge = right_x + 8.58 + 0.8
    nb_trim_x = left_x - 0.5
    nb_trim_pads = []
    for pair in range(len(ARRAY) // 2 + 1):
        tap(c, "p", left_x - 0.15, array_y + pair * pair_pitch, right_edge, array_y + pair * pair_pitch + 0.41)
    for row, bits in enumerate(ARRAY):
        pair, upper = divmod(row, 2)
        base = array_y + pair * pair_pitch
        y = base + (2.41 if upper else 0.76)
        rail = base + (pair_pitch if upper else 0) + 0.205
        units = [Mos(c, "n", x, y, UNIT["w"], UNIT["l"], 1) for x in (left_x, right_x)]
        for unit in units:
            unit.strap([0], "bottom" if upper else "top", [])
        strap_y = y + UNIT["w"] + STRAP_GAP + STRAP / 2 if not upper else y - STRAP_GAP - STRAP / 2
        if not upper:
            c.box("poly", nb_trim_x - 0.165, strap_y - STRAP / 2, units[1].strips[1] + 0.165, strap_y + STRAP / 2)
            poly_contact(c, nb_trim_x, strap_y)
            nb_trim_pads.append((nb_trim_x, strap_y))
        middle = y + UNIT["w"] / 2
        for unit, bit in zip(units, bits):
            source, drain = unit.strips
            # A dummy has gate, source and drain on NB_TRIM, so it carries no current, LVS drops it
            # as shorted, and the strap stays whole.
            if bit == "D":
                for x in unit.strips:
                    poly_contact(c, x, strap_y)
                    m1((x, middle), (x, strap_y))
                continue
            m1((source, middle), (source, rail))
            if unit is units[0]:
                m1((drain, middle), (bus[int(bit)], middle))
                vias(c, bus[int(bit)], middle, "met1", "met2")
            else:
                # the right column reaches the buses on met3, over its own unit
                vias(c, drain, middle, "met1", "met3")
                vias(c, bus[int(bit)], middle, "met2", "met3")
                m3((drain, middle), (bus[int(bit)], middle))
    m1(nb_trim_pads[0], nb_trim_pads[-1])
    array_top = array_y + (len(ARRAY) // 2) * pair_pitch + 0.41

    # BIT SWITCHES, bit 0 and 1 sharing one SUM strip, bit 2 and 3 the other
    switch_y = 4.9
    switches = [Mos(c, "n", x - 0.145, switch_y, SWITCH["w"], SWITCH["l"], 2) for x in switch_x]
    trim_pads = {}
    for k, device in enumerate(switches):
        trim_pads[2 * k] = (device.strips[0] - 0.1, device.strap([0], "bottom", [device.strips[0] - 0.1]))
        pad_x = device.gate_centre(1) + 0.1
        trim_pads[2 * k + 1] = (pad_x, device.strap([1], "top", [pad_x]))
        for x in (device.strips[0], device.strips[2]):
            vias(c, x, switch_y + SWITCH["w"] / 2, "met1", "met2")
    c.box("nsdm", switches[0].x - IMPLANT, switch_y - IMPLANT, switches[1].right + IMPLANT,
          switch_y + SWITCH["w"] + IMPLANT)
    for bit, x in bus.items():
        top = max(array_y + (row // 2) * pair_pitch + (2.91 if row % 2 else 1.26)
                  for row, bits in enumerate(ARRAY) if str(bit) in bits)
        m2((x, switch_y + SWITCH["w"] / 2), (x, top))

    # CASCODE below the switches, its middle strip on STEER
    cascode_y = 2.32
    cascode = Mos(c, "n", 10.4 - 0.145, cascode_y, CASCODE["w"], CASCODE["l"], CASCODE["fingers"])
    vcas = (cascode.x - 0.45, cascode.strap(range(CASCODE["fingers"]), "top", [cascode.x - 0.45]))
    sum_y = 4.1
    m1((cascode.strips[0], sum_y), (cascode.strips[2], sum_y))
    for x in (cascode.strips[0], cascode.strips[2]):
        m1((x, cascode.top), (x, sum_y))
    for device in switches:
        m1((device.strips[1], sum_y), (device.strips[1], device.bottom + 0.1))

    # STEERING PAIR, its outputs either side of STEER
    steer_y = 1.0
    steering = Mos(c, "n", 10.75 - 0.145, steer_y, STEERING["w"], STEERING["l"], 2)
    trim_a, steer, trim_b = steering.strips
    m1((steer, steering.top), (steer, cascode.bottom))
    sign_n_pad = (trim_a - 0.4, steering.strap([0], "top", [trim_a - 0.4]))
    trim_sign_x = 12.4
    trim_sign = (trim_sign_x, steering.strap([1], "top", [trim_sign_x]))
    outputs = {"TRIM_A": (trim_a, 0.3), "TRIM_B": (trim_b, 0.3)}
    for x, _ in outputs.values():
        m1((x, 0.3), (x, steering.bottom))

    # SIGN INVERTER, gate on the TRIM_SIGN strap, PMOS above in the well
    inverter_x = 13.0
    n_inverter = Mos(c, "n", inverter_x, steer_y, INVERTER_N["w"], INVERTER_N["l"], 1)
    strap_y = n_inverter.strap([0], "top", [])
    c.box("poly", trim_sign_x, strap_y - STRAP / 2, n_inverter.gates[0] + INVERTER_N["l"], strap_y + STRAP / 2)
    p_y = n_inverter.top + 0.7
    p_inverter = Mos(c, "p", inverter_x, p_y, INVERTER_P["w"], INVERTER_P["l"], 1)
    c.box("poly", n_inverter.gates[0], strap_y, n_inverter.gates[0] + INVERTER_N["l"], p_y)
    sign_n = n_inverter.strips[0]
    m1((sign_n, n_inverter.bottom), (sign_n, p_inverter.top))
    vias(c, sign_n, sign_n_pad[1], "met1", "met2")
    vias(c, sign_n_pad[0], sign_n_pad[1], "met1", "met2")
    m2(sign_n_pad, (sign_n, sign_n_pad[1]))

    # SUPPLIES
    # VSS runs down the right edge as a tap strip; VDD is an n tap above the PMOS.
    vss_x = right_edge - 0.205
    tap(c, "p", right_edge - 0.41, steer_y, right_edge, array_y - 0.3)
    c.box("met1", vss_x - 0.145, array_y - 0.3, vss_x + 0.145, array_top)
    c.box("psdm", right_edge - 0.41 - IMPLANT, array_y - 0.3, right_edge + IMPLANT, array_y)
    m1((n_inverter.strips[1], steer_y + 0.21), (vss_x, steer_y + 0.21))
    vdd_y = p_inverter.top + 0.4
    tap(c, "n", inverter_x, vdd_y, inverter_x + 1.0, vdd_y + 0.41)
    m1((p_inverter.strips[1], p_inverter.top), (p_inverter.strips[1], vdd_y + 0.2))
    c.box("nwell", inverter_x - WELL - 0.2, n_inverter.top + 0.38, inverter_x + 1.0 + WELL, vdd_y + 0.41 + WELL)

    # PORT LABELS
    for text, layer, (x, y) in (
            ("TRIM0", "met1", trim_pads[0]), ("TRIM1", "met1", trim_pads[1]),
            ("TRIM2", "met1", trim_pads[2]), ("TRIM3", "met1", trim_pads[3]),
            ("TRIM_SIGN", "met1", trim_sign), ("NB_TRIM", "met1", (nb_trim_x, array_y + 3.0)),
            ("VCAS", "met1", vcas), ("TRIM_A", "met1", outputs["TRIM_A"]), ("TRIM_B", "met1", outputs["TRIM_B"]),
            ("VDD", "met1", (inverter_x + 0.5, vdd_y + 0.2)), ("VSS", "met1", (vss_x, array_top - 0.2))):
        c.label(text, layer, x, y)
    return c


if __name__ == "__main__":
    box = draw().write(GDS, "egrix_trimdac")
    print(f"{GDS}: {box.width():.2f} x {box.height():.2f} um")
