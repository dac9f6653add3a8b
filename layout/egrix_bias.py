import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import IMPLANT, STRAP, STRAP_GAP, Canvas, Mos, poly_contact, stack_array, tap, vias  # noqa: E402

# DEVICE SIZES (um), one line a device group of cells/egrix_bias.spice
CAP = dict(w=4, l=12, fingers=3)    # XCpre, XCkrum, XCdisc, XCtrim, XChalf: W=12 L=12 as three fingers
PRE = dict(w=1, l=20, units=1)      # XMpre, the pixel's load sink
KRUM = dict(w=1, l=20, units=2)     # XMkrum1 and XMkrum2 in series, the preamplifier's tail
HALF_N = dict(w=1, l=20, units=2)   # XMhalf1 and XMhalf2, a tail unit
QUARTER = dict(w=1, l=16)           # XMq_a1 to XMq_d4, four stacks of four in series, the unit of LO's load
DISC = dict(w=1, l=2, units=4, strings=4)   # XMdisc_a1 to d4, the discriminator's tail unit 4 x 4
TRIM = dict(w=1, l=8, units=2, strings=2)   # XMtrim_a1 to b2, the DAC's unit 2 x 2

GDS = "build/gds/egrix_bias.gds"

LEFT = 0.8          # diffusion edge, clear of the supply spines
RIGHT = 42.2        # block edge, where every bias line ends
TAP = 0.41
TAP_GAP = 0.35      # tap to diffusion
ROW_GAP = 0.4       # gate end cap to the next tap
SHARED = 2 * STRAP_GAP + STRAP   # diffusion to diffusion across one gate strap
UNIT_GAP = 0.27     # between separate units or strings in a row


def draw():
    c = Canvas()
    m1 = lambda *points: c.wire("met1", points, 0.26)
    m2 = lambda *points: c.wire("met2", points)
    m3 = lambda *points: c.wire("met3", points, 0.3)

    def stack(kind, y, size, straps, x=LEFT):
        """A series stack in one diffusion, source on the left; straps is a list of sides."""
        device = Mos(c, kind, x, y, size["w"], size["l"], size["units"],
                     metal=[True] + [False] * (size["units"] - 1) + [True])
        for side in straps:
            device.strap(range(size["units"]), side, [])
        return device

    def capacitor(kind, tap_y):
        """A line capacitor above its tap, strips on the tap's supply, gate strap on top."""
        device = Mos(c, kind, LEFT, tap_y + TAP + TAP_GAP, CAP["w"], CAP["l"], CAP["fingers"])
        for x in device.strips:
            m1((x, tap_y + TAP / 2), (x, device.bottom))
        device.strap(range(CAP["fingers"]), "top", [])
        return device

    def diode(lower, size, straps=("bottom",)):
        """NMOS diode strings side by side on the strap above lower, each drain on a poly contact
        of the strap. The first string's source drops to lower's source, the others rise to the next tap."""
        strings, pads = [], []
        x = LEFT
        for k in range(size.get("strings", 1)):
            device = stack("n", lower.top + SHARED, size, [side for side in straps if side != "bottom"], x)
            drain = device.strips[-1]
            line = device.strap(range(size["units"]), "bottom", [drain])
            m1((drain, line), (drain, device.bottom))
            if k == 0:
                m1((device.strips[0], lower.top), (device.strips[0], device.bottom))
            else:
                m1((device.strips[0], device.top), (device.strips[0], device.top + ROW_GAP + TAP / 2))
            strings.append(device)
            pads.append((drain, line))
            x = device.right + UNIT_GAP
        first, last = strings[0], strings[-1]
        c.box("poly", first.gates[0], line - STRAP / 2, last.gates[-1] + size["l"], line + STRAP / 2)
        c.box("nsdm", first.x - IMPLANT, first.y - IMPLANT, last.right + IMPLANT, first.top + IMPLANT)
        return first, pads

    def line_out(pads):
        for x, y_pad in pads:
            vias(c, x, y_pad, "met1", "met2")
        m2(pads[0], (RIGHT - 0.1, pads[0][1]))
        return (RIGHT - 0.1, pads[0][1])

    pins = {}

    # NMOS LINES, each diode on the strap of its capacitor
    y = 0.2
    taps = [y]
    for name, size in (("IB_PRE", PRE), ("IB_TRIM", TRIM), ("IB_DISC", DISC)):
        cap = capacitor("n", y)
        device, pads = diode(cap, size)
        pins[name] = line_out(pads)
        y = device.top + ROW_GAP
        taps.append(y)

    # KRUMMENACHER TAIL REFERENCE and the tail unit that sinks the four quarter-current stacks
    cap = capacitor("n", y)
    krum, pads = diode(cap, KRUM, straps=("bottom", "top"))
    pins["IB_KRUM"] = line_out(pads)
    half_n = stack("n", krum.top + SHARED, HALF_N, ["bottom"])
    m1((half_n.strips[0], krum.top), (half_n.strips[0], half_n.bottom))
    half_drain = (half_n.strips[-1], half_n.y + HALF_N["w"] / 2)
    vias(c, half_drain[0], half_drain[1], "met1", "met3")
    y = half_n.top + ROW_GAP
    taps.append(y)

    for tap_y in taps:
        tap(c, "p", 0.2, tap_y, RIGHT - 0.2, tap_y + TAP)
    c.box("met1", 0.2, taps[0], 0.49, taps[-1] + TAP)
    vss_rail = taps[0] + TAP / 2
    c.box("met1", 0, vss_rail - 0.145, RIGHT, vss_rail + 0.145)

    # PMOS QUARTER-CURRENT STACKS above their line capacitor, matched as LO's load in the preamplifier
    # The gate spine stays right of x = 26, because the island's shared lines cross the block's
    # left part on met3.
    well_y = taps[-1] + TAP + 0.6
    n_taps = [well_y + 0.3]
    half_cap = capacitor("p", n_taps[0])
    spine_x = 30.0
    cap_line = half_cap.top + STRAP_GAP + STRAP / 2
    poly_contact(c, spine_x, cap_line)
    vias(c, spine_x, cap_line, "met1", "met3")
    n_taps.append(half_cap.top + STRAP_GAP + STRAP + 0.35)
    array = stack_array(c, LEFT, n_taps[-1] + TAP + 0.35 + STRAP + STRAP_GAP, QUARTER["w"], QUARTER["l"],
                        "abcd", 0.345, spine_x)
    n_taps.append(array["top"] + 0.35)

    for tap_y in n_taps:
        tap(c, "n", 0.2, tap_y, RIGHT - 0.2, tap_y + TAP)
    c.box("met1", 0.2, n_taps[0], 0.49, n_taps[-1] + TAP)
    vdd_rail = n_taps[-1] + TAP / 2
    c.box("met1", 0, vdd_rail - 0.145, RIGHT, vdd_rail + 0.145)
    c.box("nwell", 0, well_y, RIGHT, n_taps[-1] + TAP + 0.2)

    # PB_KRUM: the four diodes' drains on one track, the gate spine and the NMOS tail unit
    track = array["track"]
    ends = array["outputs"]
    for end in ends.values():
        m1(end, (track, end[1]))
        vias(c, track, end[1], "met1", "met2")
    first = ends["a"]
    m2((track, first[1]), (track, ends["d"][1]))
    spine = array["spine"][0]
    c.wire("met3", [(spine_x, cap_line), spine, (track, spine[1])], 0.3)
    vias(c, track, spine[1], "met2", "met3")
    m3(half_drain, (half_drain[0], first[1]))
    vias(c, half_drain[0], first[1], "met2", "met3")
    m2((track, first[1]), (RIGHT - 0.1, first[1]))
    pins["PB_KRUM"] = (RIGHT - 0.1, first[1])

    # PORT LABELS
    for name, (x, y_pin) in pins.items():
        c.label(name, "met2", x, y_pin)
    c.label("VSS", "met1", 0.1, vss_rail)
    c.label("VDD", "met1", 0.1, vdd_rail)
    return c


if __name__ == "__main__":
    box = draw().write(GDS, "egrix_bias")
    print(f"{GDS}: {box.width():.2f} x {box.height():.2f} um")
