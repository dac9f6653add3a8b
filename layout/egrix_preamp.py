import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import IMPLANT, PAD, STRAP, STRAP_GAP, STRIP, WELL, CUT, Canvas, Mos, column, mim, poly_contact, sheet, stack_array, tap, vias  # noqa: E402

# DEVICE SIZES (um), one line a device of cells/egrix_preamp.spice
INPUT = dict(w=10, l=0.3, fingers=2)          # XMinput
CASCODE = dict(w=5, l=0.3, fingers=2)         # XMcascode
BOOSTER = dict(w=20, l=0.5, fingers=4)        # XMbooster
BOOSTER_LOAD = dict(w=0.5, l=20)              # XMbooster_load, drawn in the load sheet
LOAD = dict(w=0.5, l=20, units=25)            # XMload1 to XMload25
PAIR = dict(w=1, l=2)                         # XM1 and XM2, each
TAIL = dict(w=1, l=20, units=2)               # XMtail1 and XMtail2 in series
TAIL_CASCODE = dict(w=6, l=0.5, fingers=6)    # XMtail_cascode
LO_UNIT = dict(w=1, l=16)                     # XMlo_a1 to XMlo_c4, three stacks of four in series
SWITCH = dict(w=0.42, l=0.5)                  # XSlo
MN = dict(w=0.5, l=20)                        # XMN
CLP = dict(w=20, l=20, units=2)               # XClp1 and XClp2
CF = dict(w=1.73, l=1.73)                     # XCf
CINJ = dict(w=1, l=1)                         # XCinj
LOAD_DIODE = dict(w=0.5, l=20)                # XMload_diode, drawn in the load sheet
SINK = dict(w=1, l=20)                        # XMload_sink
CLOAD = dict(w=12, l=12)                      # XCload

BUMP = 20.0                                   # met5 bump pad, square
OPENING = 2.0                                 # passivation opening, inset from the pad's edge

GDS = "build/gds/egrix_preamp.gds"


def draw():
    c = Canvas()
    m1 = lambda *points: c.wire("met1", points)
    m2 = lambda *points: c.wire("met2", points)
    m3 = lambda *points: c.wire("met3", points, 0.3)
    m4 = lambda *points: c.wire("met4", points, 0.5)
    assert (BOOSTER_LOAD["w"], BOOSTER_LOAD["l"]) == (LOAD["w"], LOAD["l"]), "the booster load is a sheet unit"
    assert (LOAD_DIODE["w"], LOAD_DIODE["l"]) == (LOAD["w"], LOAD["l"]), "the load diode is a sheet unit"

    # PLACEMENT
    # M_N stands beside the load sheet with its drain right above the IN riser, and C_LP fills
    # the column to its left.
    clp_x = 0.9
    clp_length = CLP["l"] + 2 * STRIP
    mn_x = clp_x + clp_length + 0.82     # keeps the LI contact 0.285 um from C_LP's diffusion
    in_x = mn_x + MN["w"] / 2
    band_top = 14.5

    # SUBSTRATE TIE AND TAIL STACK
    # Mirror units (the tail and LO's load) keep the channel along x with the source on the left,
    # as their references in egrix_bias must.
    units = TAIL["units"]
    tail = Mos(c, "n", 0.5, 1.15, TAIL["w"], TAIL["l"], units, metal=[True] + [False] * (units - 1) + [True])
    vss_x = tail.right + 0.6
    tap(c, "p", 0.5, 0.2, tail.right, 0.61)
    c.box("met1", 0.1, 0.2, vss_x + 0.13, 0.61)
    nb_krum = (tail.gate_centre(0), tail.strap(range(units), "top", [tail.gate_centre(0)]))
    m1((tail.strips[0], 0.4), (tail.strips[0], tail.bottom))

    # KRUMMENACHER PAIR
    # Dummy, M1, M2 and dummy in one row, each device one finger on a diffusion of its own with
    # its source on the left. The left dummy is tied whole to VSS, so that its gate capacitance
    # stays off the tail, and the right one to LO.
    pitch = PAIR["l"] + STRIP
    gap = 0.27
    vref_row = Mos(c, "n", in_x - STRIP / 2 - pitch, 4.5, PAIR["w"], PAIR["l"], 1)
    tail_dummy = Mos(c, "n", vref_row.x - gap - pitch - STRIP, 4.5, PAIR["w"], PAIR["l"], 1)
    fb_row = Mos(c, "n", vref_row.right + gap, 4.5, PAIR["w"], PAIR["l"], 1)
    lo_dummy = Mos(c, "n", fb_row.right + gap, 4.5, PAIR["w"], PAIR["l"], 1)
    c.box("nsdm", tail_dummy.right, 4.5 - IMPLANT, lo_dummy.x, lo_dummy.top + IMPLANT)
    a, b = vref_row.strips, fb_row.strips
    vref = (vref_row.gate_centre(0), vref_row.strap([0], "top", [vref_row.gate_centre(0)]))
    fb_pad = (fb_row.gate_centre(0), fb_row.strap([0], "bottom", [fb_row.gate_centre(0)]))
    tail_bar, lo_bar = 3.6, 6.6
    gy = lo_dummy.strap([0], "top", [lo_dummy.gate_centre(0)])
    m1((lo_dummy.gate_centre(0), gy), (lo_dummy.strips[1], gy), (lo_dummy.strips[1], lo_bar))
    vss_gate = (tail_dummy.gate_centre(0), tail_dummy.strap([0], "bottom", [tail_dummy.gate_centre(0)]))
    m1((tail_dummy.strips[0], tail_dummy.bottom), (tail_dummy.strips[0], vss_gate[1]),
       (tail_dummy.strips[1], vss_gate[1]), (tail_dummy.strips[1], tail_dummy.bottom))
    vias(c, vss_gate[0], vss_gate[1], "met1", "met2")
    vias(c, vss_gate[0], 0.4, "met1", "met2")
    m2(vss_gate, (vss_gate[0], 0.4))
    for x in (a[0], b[0]):
        m1((x, tail_bar), (x, vref_row.bottom))
    m1((a[0], tail_bar), (b[0], tail_bar))

    # TAIL CASCODE left of the pair, drains up and over to M1's source, sources down to a bar
    # from the stack's drain, gates on NB_KRUM at the tail's own pad
    fingers = TAIL_CASCODE["fingers"]
    cascode_length = fingers * TAIL_CASCODE["l"] + (fingers + 1) * STRIP
    tail_cascode = Mos(c, "n", tail_dummy.x - 0.4 - cascode_length, 4.5, TAIL_CASCODE["w"] / fingers,
                       TAIL_CASCODE["l"], fingers)
    c.box("nsdm", tail_cascode.right, 4.5 - IMPLANT, tail_dummy.x, tail_dummy.top + IMPLANT)
    drains, sources = tail_cascode.strips[1::2], tail_cascode.strips[0::2]
    drain_bar = tail_cascode.top + 0.3
    for x in drains:
        m1((x, tail_cascode.top), (x, drain_bar))
    m1((drains[0], drain_bar), (a[0], drain_bar), (a[0], vref_row.top))
    source_bar = 3.0
    for x in sources:
        m1((x, tail_cascode.bottom), (x, source_bar))
    m1((sources[0], source_bar), (tail.strips[-1], source_bar), (tail.strips[-1], tail.top))
    gate_y = tail_cascode.strap(range(fingers), "bottom", [nb_krum[0]])
    m1((nb_krum[0], gate_y), nb_krum)
    for x in (b[1], lo_dummy.strips[0], lo_dummy.strips[1]):
        m1((x, fb_row.top), (x, lo_bar))
    in_foot = vref_row.top - 0.16

    # INPUT DEVICE above the pair, its gate pad on the IN riser
    input_device = Mos(c, "n", in_x + 0.35, 7.5, INPUT["w"] / INPUT["fingers"], INPUT["l"], INPUT["fingers"])
    in_pad = (in_x, input_device.strap(range(INPUT["fingers"]), "bottom", [in_x]))

    # CASCODE AND BOOSTER
    cascode = Mos(c, "n", lo_dummy.right + 0.65, 4.5, CASCODE["w"] / CASCODE["fingers"], CASCODE["l"],
                  CASCODE["fingers"])
    bi = (cascode.right + 0.35, cascode.strap(range(CASCODE["fingers"]), "bottom", [cascode.right + 0.35]))
    booster = Mos(c, "n", bi[0] + 0.68, 4.5, BOOSTER["w"] / BOOSTER["fingers"], BOOSTER["l"], BOOSTER["fingers"])
    booster_gate = (booster.x - 0.35, booster.strap(range(BOOSTER["fingers"]), "top", [booster.x - 0.35]))
    c.box("nsdm", cascode.x - IMPLANT, 4.5 - IMPLANT, booster.right + IMPLANT, cascode.top + IMPLANT)

    # VSS from the sources above the band to the rail
    vss_bar = 13.3
    for device in (input_device, booster):
        for x in device.strips[::2]:
            m1((x, device.top), (x, vss_bar))
    m1((input_device.strips[0], vss_bar), (vss_x, vss_bar), (vss_x, 0.4))

    # INPUT DRAIN
    idrain_bar = 10.2
    for x in (cascode.strips[0], cascode.strips[2]):
        m1((x, idrain_bar), (x, cascode.top))
        vias(c, x, idrain_bar, "met1", "met2")
    c.box("met1", booster_gate[0] - PAD / 2, booster_gate[1], booster_gate[0] + PAD / 2, idrain_bar)
    vias(c, booster_gate[0], idrain_bar, "met1", "met2")
    vias(c, input_device.strips[1], idrain_bar, "met1", "met2")
    m2((input_device.strips[1], idrain_bar), (booster_gate[0], idrain_bar))

    # LOAD SHEET beside M_N: the 25 loads, the PB_LOAD diode, and the booster's load last
    # The diode stands between the loads and the booster's load so that it sees the same
    # neighbours as the loads do.
    sheet_x, sheet_y = mn_x + 0.97, band_top
    count = LOAD["units"] + 2
    diode = LOAD["units"]
    columns, rows, pb_load, sheet_right = sheet(c, sheet_x, sheet_y, count, LOAD["w"], LOAD["l"],
                                                [range(diode), [diode], [count - 1]])
    sheet_top = sheet_y + LOAD["l"] + 2 * STRIP
    m1((columns[diode], rows["drain"]), (columns[diode], pb_load[1]), pb_load)

    # M_N
    mn = column(c, mn_x, sheet_y, MN["w"], MN["l"])
    c.box("psdm", mn_x - IMPLANT, sheet_y - IMPLANT, sheet_x, sheet_y + MN["l"] + 2 * STRIP + IMPLANT)
    for ry in mn.values():
        c.box("li", in_x - CUT / 2, ry - 0.165, in_x + CUT / 2, ry + 0.165)
        c.centred("met1", in_x, ry, PAD, PAD)
    li_pad = (mn_x - 0.45, sheet_y + STRIP + MN["l"] - 0.6)
    c.box("poly", mn_x - 0.615, li_pad[1] - 0.165, mn_x, li_pad[1] + 0.165)
    poly_contact(c, li_pad[0], li_pad[1])
    m1((in_x, mn["source"]), (in_x, sheet_top + 0.6))

    # OUT, from the cascode up to the sheet's drains, with Cshape on the way
    out_x, out_stack = cascode.strips[1], 11.0
    m1((out_x, cascode.top), (out_x, vss_bar - 0.45))
    vias(c, out_x, vss_bar - 0.45, "met1", "met2")
    m2((out_x, vss_bar - 0.45), (out_x, rows["drain"]))
    vias(c, out_x, rows["drain"], "met1", "met2")

    # BO to the booster's load, its two drains joined on met2 over the middle source
    bo_x, bo_end = booster.strips[1], booster.strips[3]
    bo_track = vss_bar + 0.6
    for x in (bo_x, bo_end):
        m1((x, booster.top), (x, vss_bar - 0.45))
        vias(c, x, vss_bar - 0.45, "met1", "met2")
    m2((bo_x, vss_bar - 0.45), (bo_end, vss_bar - 0.45), (bo_end, bo_track), (columns[-1], bo_track),
       (columns[-1], rows["drain"]))
    vias(c, columns[-1], rows["drain"], "met1", "met2")

    # CF AND CINJ, top plates joined on met4 at the IN riser
    in_stack = (in_x, 9.0)
    cf = (in_x - 0.25 - 1.34 - 0.05 - CF["w"], 8.4)
    fb_end = mim(c, cf[0], cf[1], CF["w"], CF["l"], "left")
    cinj = (in_x + 0.25 + 1.365, in_stack[1] - CINJ["l"] / 2)
    cal = mim(c, cinj[0], cinj[1], CINJ["w"], CINJ["l"], "right")
    vias(c, in_stack[0], in_stack[1], "met2", "met4")
    m4((cf[0] + CF["w"] - 0.075, in_stack[1]), (cinj[0] + 0.075, in_stack[1]))
    vias(c, cal[0], cal[1], "met2", "met3")

    # FB from M2's gates to the Cf plate and on met3 to beside OUT
    fb_x = out_x - 0.735
    vias(c, fb_pad[0], fb_pad[1], "met1", "met3")
    m3(fb_end, (fb_end[0], fb_pad[1]), (fb_x, fb_pad[1]), (fb_x, out_stack))

    # OUT leaves the block on met4, which the island routes round the pair
    vias(c, out_x, out_stack, "met1", "met4")

    # C_LP, two halves sharing one gate strap on LO, an n tap along the left
    half = CLP["units"] // 2
    clp1 = Mos(c, "p", clp_x, band_top + 0.5, CLP["w"], CLP["l"], half)
    clp2 = Mos(c, "p", clp_x, clp1.top + 2 * STRAP_GAP + STRAP, CLP["w"], CLP["l"], half)
    lo_x = clp1.gates[-1] + CLP["l"] - 0.6
    lo_pad = (lo_x, clp1.strap(range(half), "top", [lo_x]))
    clp2.strap(range(half), "bottom", [])
    for x in clp1.strips:
        m1((x, clp1.top), (x, clp2.bottom))
    well_tap = clp_x - 0.7
    tap(c, "n", well_tap, clp1.bottom, well_tap + 0.41, clp2.top + 0.55)
    for device in (clp1, clp2):
        m1((well_tap + 0.2, device.y + 0.5), (device.strips[0], device.y + 0.5))
    top_tap = clp2.top + 0.55
    tap(c, "n", well_tap, top_tap, sheet_right, top_tap + 0.41)
    for x in clp2.strips:
        m1((x, clp2.top), (x, top_tap + 0.2))
    c.box("met1", well_tap, top_tap - 0.3, well_tap + 0.41, top_tap + 0.41)

    # N TAPS below and above the sheet
    low_tap = sheet_y - 0.75
    tap(c, "n", sheet_x, low_tap, sheet_right, low_tap + 0.41)
    m1((sheet_x, low_tap + 0.2), (clp1.strips[-1], low_tap + 0.2), (clp1.strips[-1], clp1.bottom))
    high_tap = sheet_top + 0.35
    tap(c, "n", mn_x, high_tap, sheet_right, high_tap + 0.41)
    c.box("met1", mn_x, rows["source"] - 0.145, sheet_right, high_tap + 0.35)
    m1((clp1.strips[-1], high_tap + 0.2), (mn_x, high_tap + 0.2))

    # LO'S LOAD above C_LP and the sheet: stacks a and b on LO, c through XSlo
    array = stack_array(c, clp_x, top_tap + 0.41 + 0.35 + STRAP + STRAP_GAP, LO_UNIT["w"], LO_UNIT["l"],
                        "abc", well_tap + 0.205, 29.5)
    array_tap = array["top"] + 0.35
    tap(c, "n", well_tap, array_tap, array["right"], array_tap + 0.41)
    tap(c, "n", well_tap, top_tap + 0.41, well_tap + 0.41, array_tap)
    c.box("met1", well_tap, top_tap, well_tap + 0.41, array_tap + 0.41)
    lo_track = array["track"]
    for stack in "ab":
        end = array["outputs"][stack]
        m1(end, (lo_track, end[1]))
        vias(c, lo_track, end[1], "met1", "met2")

    # XSLO beside stack c, outside the well, its body tied to VSS by a tap of its own
    lo_c0 = array["outputs"]["c"]
    switch = Mos(c, "n", lo_track + 0.82, lo_c0[1] - SWITCH["w"] / 2, SWITCH["w"], SWITCH["l"], 1)
    m1(lo_c0, (switch.strips[0], lo_c0[1]))
    vias(c, switch.strips[1], lo_c0[1], "met1", "met2")
    pol = (switch.gate_centre(0), switch.strap([0], "bottom", [switch.gate_centre(0)]))
    body = switch.right + 0.67
    tap(c, "p", body, lo_c0[1] - 1.0, body + 0.41, lo_c0[1] + 1.0)

    # VSS for the switch's tap, up the block's right edge from the substrate tie
    vss_riser = sheet_right + 1.2
    c.box("met1", vss_x, 0.2, vss_riser + 0.15, 0.61)
    c.wire("met1", [(vss_riser, 0.4), (vss_riser, lo_c0[1] + 0.8), (body + 0.205, lo_c0[1] + 0.8)], 0.3)

    # PB_KRUM from the array's spine down to its pin, which stays at the height of the island's tap
    pb_krum = (array["spine"][0][0], 37.755)
    vias(c, pb_krum[0], pb_krum[1], "met1", "met3")
    m3(pb_krum, array["spine"][0])

    # LO riser from the pair to C_LP, on past CLOAD to the array's track and the switch
    lo_riser = 27.0
    lo_turn = top_tap + 0.75
    c.box("met1", lo_x - 0.16, lo_bar - 0.14, lo_dummy.strips[1] + 0.13, lo_bar + 0.14)
    vias(c, lo_x, lo_bar, "met1", "met2")
    vias(c, lo_pad[0], lo_pad[1], "met1", "met2")
    m2((lo_x, lo_bar), lo_pad, (lo_riser, lo_pad[1]), (lo_riser, lo_turn), (lo_track, lo_turn),
       (lo_track, lo_c0[1]), (switch.strips[1], lo_c0[1]))

    # IN riser from the pair to the input gate and M_N's drain
    vias(c, in_x, in_foot, "met1", "met2")
    vias(c, in_pad[0], in_pad[1], "met1", "met2")
    vias(c, in_x, mn["drain"], "met1", "met2")
    m2((in_x, in_foot), (in_x, mn["drain"]))

    # BUMP PAD over C_LP, on a via stack at M_N's drain in its lower right corner
    # Only VDD and LO lie under the pad, and no met4. Met5 over met4 is ten times met5 over
    # field, so no wire of the channel may cross the pad on any layer either.
    vias(c, in_x, mn["drain"], "met2", "met5")
    bump = (in_x + 0.71 - BUMP, mn["drain"] - 0.71)
    c.box("met5", bump[0], bump[1], bump[0] + BUMP, bump[1] + BUMP)
    c.box("pad", bump[0] + OPENING, bump[1] + OPENING, bump[0] + BUMP - OPENING, bump[1] + BUMP - OPENING)

    # LOAD SINK below the substrate tie, source on the left as in its NB_LOAD reference
    sink = Mos(c, "n", tail.right - SINK["l"] - 2 * STRIP, -1.1, SINK["w"], SINK["l"], 1)
    m1((sink.strips[0], sink.top), (sink.strips[0], 0.4))
    nb_load_pad = (sink.right + 0.55, sink.strap([0], "bottom", [sink.right + 0.55]))
    nb_load_x = sheet_right + 0.65
    vias(c, nb_load_pad[0], nb_load_pad[1], "met1", "met3")
    m3(nb_load_pad, (nb_load_x, nb_load_pad[1]), (nb_load_x, pb_load[1]))

    # CLOAD in the corner under LO's load, its diffusion on VDD
    cload_x = sheet_right - CLOAD["l"] - 2 * STRIP
    cload = Mos(c, "p", cload_x, top_tap - 0.42 - CLOAD["w"], CLOAD["w"], CLOAD["l"], 1)
    for x in cload.strips:
        m1((x, cload.top), (x, top_tap + 0.2))

    # PB_LOAD from the sink's drain over the sheet to its gate contact and on to CLOAD
    pb_x = sink.strips[-1]
    cload_gate = (pb_x, cload.strap([0], "bottom", [pb_x]))
    sink_drain = (pb_x, sink.y + SINK["w"] / 2)
    vias(c, sink_drain[0], sink_drain[1], "met1", "met3")
    vias(c, pb_x, pb_load[1], "met2", "met3")
    vias(c, pb_load[0], pb_load[1], "met1", "met2")
    vias(c, cload_gate[0], cload_gate[1], "met1", "met3")
    m3(sink_drain, cload_gate)
    m2((pb_x, pb_load[1]), pb_load)

    # N-WELL
    c.box("nwell", 0.0, low_tap - WELL, sheet_right + 0.8, top_tap + 0.41 + WELL)
    c.box("nwell", 0.0, top_tap, array["right"] + WELL, array_tap + 0.41 + WELL)

    # BIAS PINS
    vias(c, vref[0], vref[1], "met1", "met2")
    m2(vref, (0.1, vref[1]))
    vias(c, nb_krum[0], nb_krum[1], "met1", "met2")
    m2(nb_krum, (0.1, nb_krum[1]))

    # PORT LABELS
    for text, layer, (x, y) in (
            ("IN", "met4", (cf[0] + CF["w"] + 0.5, in_stack[1])),
            ("OUT", "met3", (out_x, out_stack)), ("FB", "met3", (fb_x, out_stack)),
            ("BO", "met1", (bo_x, booster.y + 0.3)), ("BI", "met1", bi),
            ("LO", "met2", (lo_x, li_pad[1])), ("LI", "met1", li_pad),
            ("CAL", "met2", cal), ("VREF_KRUM", "met2", (0.2, vref[1])), ("NB_KRUM", "met2", (0.2, nb_krum[1])),
            ("NB_LOAD", "met3", (nb_load_x, pb_load[1])), ("PB_KRUM", "met1", pb_krum), ("POL", "met1", pol),
            ("VDD", "met1", (20.0, top_tap + 0.2)), ("VSS", "met1", (20.0, 0.4))):
        c.label(text, layer, x, y)
    return c


if __name__ == "__main__":
    box = draw().write(GDS, "egrix_preamp")
    print(f"{GDS}: {box.width():.2f} x {box.height():.2f} um")
