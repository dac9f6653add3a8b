import os
from collections import defaultdict

import klayout.db as db

# DEVICE SIZES (um), one line a device of cells/egrix_preamp.spice
INPUT = dict(w=10, l=0.3, fingers=2)          # XMinput
CASCODE = dict(w=4, l=0.3, fingers=2)         # XMcascode
BOOSTER = dict(w=8, l=0.5, fingers=2)         # XMbooster
BOOSTER_LOAD = dict(w=0.5, l=20)              # XMbooster_load, drawn in the load sheet
LOAD = dict(w=0.5, l=20, units=25)            # XMload1 to XMload25
PAIR = dict(w=1, l=2, fingers=2)              # XM1 and XM2, each
TAIL = dict(w=1, l=20, units=2)               # XMtail1 and XMtail2 in series
HALF = dict(w=1, l=16, units=4)               # XMhalf1 to XMhalf4 in series
MN = dict(w=0.5, l=20)                        # XMN
CLP = dict(w=20, l=20, units=2)               # XClp1 and XClp2
CF = dict(w=1.65, l=1.65)                     # XCf
CINJ = dict(w=1, l=1)                         # XCinj
CSHAPE = dict(w=2.1, l=2.1)                   # XCshape

GDS = "build/gds/egrix_preamp.gds"

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES used below (um)
STRIP = 0.29      # contacted source or drain strip between gates
CUT = 0.17        # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
STRAP_GAP = 0.16  # diffusion edge to gate strap, keeps the poly contact 0.24 from p-diffusion
STRAP = 0.33
IMPLANT = 0.125
WELL = 0.18
PAD = 0.32        # met1 and met2 landing pad


def grid(value):
    return round(value * 200) * 5


class Canvas:
    def __init__(self):
        self.shapes = defaultdict(db.Region)
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def centred(self, layer, x, y, w, h):
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def wire(self, layer, points, width=0.2):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            h = width / 2
            self.box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, x, y))

    def write(self, path, top="egrix_preamp"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        for name, region in self.shapes.items():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for text, layer, x, y in self.labels:
            cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, grid(x), grid(y)))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        layout.write(path)
        return cell.dbbox()


def cuts(length, pitch, margin, size=CUT):
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch + size
    start = (length - span) / 2
    return [start + k * pitch + size / 2 for k in range(count)]


# VIAS between li, met1, met2, met3 and met4
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA = {"li": ("mcon", 0.17, 0.33), "met1": ("via", 0.15, PAD), "met2": ("via2", 0.2, 0.4),
       "met3": ("via3", 0.2, 0.5)}
ABOVE = {"li": PAD, "met1": PAD, "met2": 0.5, "met3": 0.5}


def vias(c, x, y, lower, upper):
    for layer in STACK[STACK.index(lower):STACK.index(upper)]:
        cut, size, pad = VIA[layer]
        c.centred(layer, x, y, pad, pad)
        c.centred(cut, x, y, size, size)
        c.centred(STACK[STACK.index(layer) + 1], x, y, ABOVE[layer], ABOVE[layer])


def poly_contact(c, x, y, metal=True):
    c.centred("licon", x, y, CUT, CUT)
    c.centred("npc", x, y, CUT + 0.2, CUT + 0.2)
    c.centred("li", x, y, CUT + 0.16, CUT)
    if metal:
        c.centred("mcon", x, y, CUT, CUT)
        c.centred("met1", x, y, PAD, 0.29)


class Mos:
    """A row of fingers: horizontal diffusion, vertical gates, strips numbered from the left."""

    def __init__(self, c, kind, x, y, w, l, fingers, metal=None):
        self.c, self.x, self.y, self.w, self.l = c, x, y, w, l
        self.top, self.bottom = y + w, y
        length = fingers * l + (fingers + 1) * STRIP
        self.right = x + length
        c.box("diff", x, y, x + length, y + w)
        c.box("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
        self.gates = [x + STRIP + k * (l + STRIP) for k in range(fingers)]
        self.strips = [x + STRIP / 2 + k * (l + STRIP) for k in range(fingers + 1)]
        for gx in self.gates:
            c.box("poly", gx, y - 0.13, gx + l, y + w + 0.13)
        metal = [True] * (fingers + 1) if metal is None else metal
        for sx, has_metal in zip(self.strips, metal):
            rows = cuts(w, LICON_PITCH, 0.06)
            for cy in rows:
                c.centred("licon", sx, y + cy, CUT, CUT)
            c.box("li", sx - CUT / 2, y + rows[0] - 0.165, sx + CUT / 2, y + rows[-1] + 0.165)
            if has_metal:
                for cy in cuts(rows[-1] - rows[0] + CUT, MCON_PITCH, 0):
                    c.centred("mcon", sx, y + rows[0] - CUT / 2 + cy, CUT, CUT)
                c.box("met1", sx - 0.13, y, sx + 0.13, y + w)

    def strap(self, gates, side, pad_xs, metal=True):
        c = self.c
        if side == "top":
            y1 = self.top + STRAP_GAP
        else:
            y1 = self.bottom - STRAP_GAP - STRAP
        left = min([self.gates[g] for g in gates] + [px - 0.165 for px in pad_xs])
        right = max([self.gates[g] + self.l for g in gates] + [px + 0.165 for px in pad_xs])
        c.box("poly", left, y1, right, y1 + STRAP)
        for g in gates:
            gx = self.gates[g]
            if side == "top":
                c.box("poly", gx, self.top, gx + self.l, y1 + STRAP)
            else:
                c.box("poly", gx, y1, gx + self.l, self.bottom)
        for px in pad_xs:
            poly_contact(c, px, y1 + STRAP / 2, metal)
        return y1 + STRAP / 2

    def gate_centre(self, k):
        return self.gates[k] + self.l / 2


def tap(c, kind, x1, y1, x2, y2):
    """A contacted tap strip with its met1, p tap on VSS or n tap on VDD."""
    c.box("tap", x1, y1, x2, y2)
    c.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    horizontal = (x2 - x1) >= (y2 - y1)
    along = cuts((x2 - x1) if horizontal else (y2 - y1), LICON_PITCH, 0.12)
    for a in along:
        if horizontal:
            c.centred("licon", x1 + a, (y1 + y2) / 2, CUT, CUT)
        else:
            c.centred("licon", (x1 + x2) / 2, y1 + a, CUT, CUT)
    if horizontal:
        cy = (y1 + y2) / 2
        c.box("li", x1 + along[0] - 0.165, cy - CUT / 2, x1 + along[-1] + 0.165, cy + CUT / 2)
        for a in cuts(along[-1] - along[0] + CUT, MCON_PITCH, 0):
            c.centred("mcon", x1 + along[0] - CUT / 2 + a, cy, CUT, CUT)
        c.box("met1", x1, cy - 0.145, x2, cy + 0.145)
    else:
        cx = (x1 + x2) / 2
        c.box("li", cx - CUT / 2, y1 + along[0] - 0.165, cx + CUT / 2, y1 + along[-1] + 0.165)
        for a in cuts(along[-1] - along[0] + CUT, MCON_PITCH, 0):
            c.centred("mcon", cx, y1 + along[0] - CUT / 2 + a, CUT, CUT)
        c.box("met1", cx - 0.145, y1, cx + 0.145, y2)


def mim(c, x, y, w, l, side):
    """cap_mim_m3_1 with its lower left corner at (x, y) and a contact end for the met3 plate.

    Magic flags any met3 edge within 1.34 um of capm unless it is the plate around it, so the
    plate runs on at full width for 1.6 um on one side and wires leave from that end only.
    Returns the centre of that end.
    """
    c.box("capm", x, y, x + w, y + l)
    grow = {"left": (1.6, 0, 0, 0), "right": (0, 1.6, 0, 0), "bottom": (0, 0, 1.6, 0), "top": (0, 0, 0, 1.6)}[side]
    x1, x2 = x - 0.14 - grow[0], x + w + 0.14 + grow[1]
    y1, y2 = y - 0.14 - grow[2], y + l + 0.14 + grow[3]
    c.box("met3", x1, y1, x2, y2)
    c.box("met4", x + 0.075, y + 0.075, x + w - 0.075, y + l - 0.075)
    for vx in cuts(w, 0.4, 0.14, 0.2):
        for vy in cuts(l, 0.4, 0.14, 0.2):
            c.centred("via3", x + vx, y + vy, 0.2, 0.2)
    return {"left": (x1 + 0.15, y + l / 2), "right": (x2 - 0.25, y + l / 2),
            "bottom": (x + w / 2, y1 + 0.25), "top": (x + w / 2, y2 - 0.25)}[side]


def column(c, x, y, w, l, poly=True):
    """A PMOS unit standing up: drain contacts at the bottom, source contacts at the top."""
    height = l + 2 * STRIP
    c.box("diff", x, y, x + w, y + height)
    if poly:
        c.box("poly", x - 0.13, y + STRIP, x + w + 0.13, y + STRIP + l)
    ends = {"drain": y + STRIP / 2, "source": y + height - STRIP / 2}
    for ry in ends.values():
        c.centred("licon", x + w / 2, ry, CUT, CUT)
        c.centred("mcon", x + w / 2, ry, CUT, CUT)
    return ends


def sheet(c, x, y, count, w, l, drain_groups):
    """Equal PMOS units side by side under one poly band, drains at the bottom and sources at the top."""
    pitch = w + 0.27
    columns = [x + k * pitch + w / 2 for k in range(count)]
    right = x + (count - 1) * pitch + w
    for cx in columns:
        ends = column(c, cx - w / 2, y, w, l, poly=False)
    c.box("psdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, y + l + 2 * STRIP + IMPLANT)
    c.box("poly", x - 0.13, y + STRIP, right + 0.13, y + STRIP + l)
    for name, groups in (("drain", drain_groups), ("source", [range(count)])):
        for group in groups:
            xs = [columns[k] for k in group]
            c.box("li", xs[0] - 0.165, ends[name] - CUT / 2, xs[-1] + 0.165, ends[name] + CUT / 2)
            c.box("met1", xs[0] - 0.16, ends[name] - 0.145, xs[-1] + 0.16, ends[name] + 0.145)
    mid = y + STRIP + l / 2
    c.box("poly", right + 0.13, mid - 0.165, right + 0.615, mid + 0.165)
    poly_contact(c, right + 0.45, mid)
    return columns, ends, (right + 0.45, mid), right


def draw():
    c = Canvas()
    m1 = lambda *points: c.wire("met1", points)
    m2 = lambda *points: c.wire("met2", points)
    m3 = lambda *points: c.wire("met3", points, 0.3)
    m4 = lambda *points: c.wire("met4", points, 0.5)
    assert (BOOSTER_LOAD["w"], BOOSTER_LOAD["l"]) == (LOAD["w"], LOAD["l"]), "the booster load is a sheet unit"

    # PLACEMENT
    # M_N stands beside the load sheet with its drain right above the IN riser, and C_LP fills
    # the column to its left.
    clp_x = 0.9
    clp_length = CLP["l"] + 2 * STRIP
    mn_x = clp_x + clp_length + 0.82     # keeps the LI contact 0.285 um from C_LP's diffusion
    in_x = mn_x + MN["w"] / 2
    band_top = 14.5

    # SUBSTRATE TIE AND TAIL STACK
    # Mirror units (tail, Ikrum/2 stack) keep the channel along x with the source on the left,
    # as their references in egrix_bias must.
    units = TAIL["units"]
    tail = Mos(c, "n", 0.5, 1.15, TAIL["w"], TAIL["l"], units, metal=[True] + [False] * (units - 1) + [True])
    vss_x = tail.right + 0.6
    tap(c, "p", 0.5, 0.2, tail.right, 0.61)
    c.box("met1", 0.1, 0.2, vss_x + 0.13, 0.61)
    nb_krum = (tail.gate_centre(0), tail.strap(range(units), "top", [tail.gate_centre(0)]))
    m1((tail.strips[0], 0.4), (tail.strips[0], tail.bottom))

    # KRUMMENACHER PAIR
    # B A A B in one row: M1's two fingers share the IN strip in the middle, M2's fingers sit
    # at both ends, and a dummy at each end has gate, source and drain on LO.
    finger = PAIR["w"] / PAIR["fingers"]
    pitch = PAIR["l"] + STRIP
    pair = Mos(c, "n", in_x - STRIP / 2 - 3 * pitch, 4.5, finger, PAIR["l"], 6)
    s = pair.strips
    vref = (pair.gate_centre(2), pair.strap([2, 3], "top", [pair.gate_centre(2)]))
    for g, tie in ((0, 0), (5, 6)):
        gy = pair.strap([g], "top", [pair.gate_centre(g)])
        m1((s[tie], pair.bottom), (s[tie], gy), (pair.gate_centre(g), gy))
    fb_pad = (pair.gate_centre(1), pair.strap([1], "bottom", [pair.gate_centre(1)]))
    pair.strap([4], "bottom", [pair.gate_centre(4)], metal=False)
    c.box("li", fb_pad[0] - 0.165, fb_pad[1] - CUT / 2, pair.gate_centre(4) + 0.165, fb_pad[1] + CUT / 2)
    tail_bar, lo_bar = 3.6, 6.6
    for k in (2, 4):
        m1((s[k], tail_bar), (s[k], pair.bottom))
    m1((s[2], tail_bar), (tail.strips[-1], tail_bar), (tail.strips[-1], tail.top))
    for k in (0, 1, 5, 6):
        m1((s[k], pair.top), (s[k], lo_bar))
    c.box("met1", s[0] - 0.13, lo_bar - 0.14, s[6] + 0.13, lo_bar + 0.14)
    m1((in_x, pair.top), (in_x, 5.84))

    # INPUT DEVICE above the pair, its gate pad on the IN riser
    input_device = Mos(c, "n", in_x + 0.35, 7.5, INPUT["w"] / INPUT["fingers"], INPUT["l"], INPUT["fingers"])
    in_pad = (in_x, input_device.strap(range(INPUT["fingers"]), "bottom", [in_x]))

    # CASCODE AND BOOSTER
    cascode = Mos(c, "n", pair.right + 0.65, 4.5, CASCODE["w"] / CASCODE["fingers"], CASCODE["l"],
                  CASCODE["fingers"])
    bi = (cascode.right + 0.35, cascode.strap(range(CASCODE["fingers"]), "bottom", [cascode.right + 0.35]))
    booster = Mos(c, "n", bi[0] + 0.68, 4.5, BOOSTER["w"] / BOOSTER["fingers"], BOOSTER["l"], BOOSTER["fingers"])
    booster_gate = (booster.x - 0.35, booster.strap(range(BOOSTER["fingers"]), "top", [booster.x - 0.35]))
    c.box("nsdm", cascode.x - IMPLANT, 4.5 - IMPLANT, booster.right + IMPLANT, 6.5 + IMPLANT)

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
    m1(booster_gate, (booster_gate[0], idrain_bar))
    vias(c, booster_gate[0], idrain_bar, "met1", "met2")
    vias(c, input_device.strips[1], idrain_bar, "met1", "met2")
    m2((input_device.strips[1], idrain_bar), (booster_gate[0], idrain_bar))

    # LOAD SHEET beside M_N, the booster's load last
    sheet_x, sheet_y = mn_x + 0.97, band_top
    count = LOAD["units"] + 1
    columns, rows, pb_load, sheet_right = sheet(c, sheet_x, sheet_y, count, LOAD["w"], LOAD["l"],
                                                [range(count - 1), [count - 1]])
    sheet_top = sheet_y + LOAD["l"] + 2 * STRIP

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

    # BO to the booster's load
    bo_x = booster.strips[1]
    bo_track = vss_bar + 0.6
    m1((bo_x, booster.top), (bo_x, vss_bar - 0.45))
    vias(c, bo_x, vss_bar - 0.45, "met1", "met2")
    m2((bo_x, vss_bar - 0.45), (bo_x, bo_track), (columns[-1], bo_track), (columns[-1], rows["drain"]))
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

    # CSHAPE, top plate on OUT, bottom plate on VSS through the booster's right source
    cshape = (out_x + 0.25 + 1.415, 10.6)
    vss_cap = mim(c, cshape[0], cshape[1], CSHAPE["w"], CSHAPE["l"], "bottom")
    vias(c, out_x, out_stack, "met1", "met4")
    m4((out_x, out_stack), (cshape[0] + 0.075, out_stack))
    vias(c, booster.strips[2], vss_cap[1], "met1", "met3")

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

    # IKRUM/2 STACK above the sheet, one unit a row from half1 (drain on LO) up to half4 (source on VDD)
    # Each drain is joined to the source of the unit below, half_2 on met3 so that it crosses the others.
    stack = []
    y = high_tap + 1.0
    for k in range(HALF["units"]):
        unit = Mos(c, "p", sheet_x + (k % 2) * 0.7, y, HALF["w"], HALF["l"], 1)
        stack.append(unit)
        y = unit.top + (2 * STRAP_GAP + STRAP if k % 2 == 0 else 1.2)
    pb_krum = []
    for lower, upper in zip(stack[::2], stack[1::2]):
        pb_krum.append((lower.gate_centre(0), lower.strap([0], "top", [lower.gate_centre(0)])))
        upper.strap([0], "bottom", [])
    m1(pb_krum[0], pb_krum[-1])
    centre = [unit.y + HALF["w"] / 2 for unit in stack]
    for k in range(HALF["units"] - 1):
        lower, upper = stack[k], stack[k + 1]
        start, end = (lower.strips[0], centre[k]), (upper.strips[-1], centre[k + 1])
        if k % 2 == 0:
            turn = upper.top + 0.5 if k + 1 == HALF["units"] - 1 else upper.top + 0.8
            vias(c, start[0], start[1], "met1", "met2")
            vias(c, end[0], end[1], "met1", "met2")
            m2(start, (start[0], turn), (end[0], turn), end)
        else:
            turn = lower.top + 0.4
            vias(c, start[0], start[1], "met1", "met3")
            vias(c, end[0], end[1], "met1", "met3")
            m3(start, (start[0], turn), (end[0], turn), end)
    vdd_half = (stack[-1].strips[0], centre[-1])
    m1(vdd_half, (clp2.strips[-1], vdd_half[1]))

    # LO riser from the pair to C_LP and on to half1's drain
    lo_end = (stack[0].strips[-1], centre[0])
    vias(c, lo_x, lo_bar, "met1", "met2")
    vias(c, lo_pad[0], lo_pad[1], "met1", "met2")
    vias(c, lo_end[0], lo_end[1], "met1", "met2")
    m2((lo_x, lo_bar), lo_pad, (lo_end[0], lo_pad[1]), lo_end)

    # IN riser from the pair to the input gate and M_N's drain
    vias(c, in_x, 5.84, "met1", "met2")
    vias(c, in_pad[0], in_pad[1], "met1", "met2")
    vias(c, in_x, mn["drain"], "met1", "met2")
    m2((in_x, 5.84), (in_x, mn["drain"]))

    # N-WELL
    c.box("nwell", 0.0, low_tap - WELL, sheet_right + 0.8, top_tap + 0.41 + WELL)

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
            ("PB_LOAD", "met1", pb_load), ("PB_KRUM", "met1", pb_krum[0]),
            ("VDD", "met1", (20.0, top_tap + 0.2)), ("VSS", "met1", (20.0, 0.4))):
        c.label(text, layer, x, y)
    return c


if __name__ == "__main__":
    box = draw().write(GDS)
    print(f"{GDS}: {box.width():.2f} x {box.height():.2f} um")
