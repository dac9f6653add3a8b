import math
import os
from collections import defaultdict

import klayout.db as db

# DEVICE SIZES (um), one line a device of cells/egrix_preamp.spice
INPUT = dict(w=10, l=0.3, fingers=2)          # XMinput
CASCODE = dict(w=4, l=0.3, fingers=2)         # XMcascode
BOOSTER = dict(w=8, l=0.5, fingers=2)         # XMbooster
LOAD = dict(w=0.5, l=10, units=22)            # XMload1 to XMload22, XMbooster_load is one more unit
PAIR = dict(w=2, l=1, fingers=4)              # XM1 and XM2, each
TAIL = dict(w=1, l=20, units=2)               # XMtail1 and XMtail2 in series
HALF = dict(w=1, l=16, units=4)               # XMhalf1 to XMhalf4 in series
MN = dict(w=0.5, l=20)                        # XMN
CLP = dict(w=20, l=20, units=2)               # XClp1 and XClp2
CF = dict(w=1.75, l=1.75)                     # XCf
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
        self.transform = db.DCplxTrans()

    def box(self, layer, x1, y1, x2, y2):
        b = self.transform * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.shapes[layer].insert(db.Box(grid(b.left), grid(b.bottom), grid(b.right), grid(b.top)))

    def centred(self, layer, x, y, w, h):
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def point(self, x, y):
        p = self.transform * db.DPoint(x, y)
        return p.x, p.y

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

    def __init__(self, c, kind, x, y, w, l, fingers, metal=None, straps=()):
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
        self.pads = []
        for gates, side, pad_xs in straps:
            self.strap(gates, side, pad_xs)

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
            self.pads.append((px, y1 + STRAP / 2))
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
    plate runs on at full width for 1.5 um on one side and wires leave from that end only.
    Returns the centre of that end.
    """
    c.box("capm", x, y, x + w, y + l)
    grow = {"left": (1.5, 0, 0, 0), "right": (0, 1.5, 0, 0), "bottom": (0, 0, 1.5, 0), "top": (0, 0, 0, 1.5)}[side]
    x1, x2 = x - 0.14 - grow[0], x + w + 0.14 + grow[1]
    y1, y2 = y - 0.14 - grow[2], y + l + 0.14 + grow[3]
    c.box("met3", x1, y1, x2, y2)
    c.box("met4", x + 0.075, y + 0.075, x + w - 0.075, y + l - 0.075)
    for vx in cuts(w, 0.4, 0.14, 0.2):
        for vy in cuts(l, 0.4, 0.14, 0.2):
            c.centred("via3", x + vx, y + vy, 0.2, 0.2)
    return {"left": (x1 + 0.25, y + l / 2), "right": (x2 - 0.25, y + l / 2),
            "bottom": (x + w / 2, y1 + 0.25), "top": (x + w / 2, y2 - 0.25)}[side]


def sheet(c, x, y, count, w, l, drain_groups):
    """Equal PMOS units side by side under one poly band, drains at the bottom and sources at the top."""
    pitch = w + 0.27
    columns = [x + k * pitch for k in range(count)]
    height = l + 2 * STRIP
    right = columns[-1] + w
    for cx in columns:
        c.box("diff", cx, y, cx + w, y + height)
    c.box("psdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, y + height + IMPLANT)
    c.box("poly", x - 0.13, y + STRIP, right + 0.13, y + STRIP + l)
    rows = {"drain": y + STRIP / 2, "source": y + height - STRIP / 2}
    for name, ry in rows.items():
        for group in (drain_groups if name == "drain" else [range(count)]):
            xs = [columns[k] + w / 2 for k in group]
            for cx in xs:
                c.centred("licon", cx, ry, CUT, CUT)
                c.centred("mcon", cx, ry, CUT, CUT)
            c.box("li", xs[0] - 0.165, ry - CUT / 2, xs[-1] + 0.165, ry + CUT / 2)
            c.box("met1", xs[0] - 0.16, ry - 0.145, xs[-1] + 0.16, ry + 0.145)
    mid = y + STRIP + l / 2
    c.box("poly", x - 0.615, mid - 0.165, x - 0.13, mid + 0.165)
    poly_contact(c, x - 0.45, mid)
    return [cx + w / 2 for cx in columns], rows, (x - 0.45, mid), right


def draw():
    c = Canvas()
    m1 = lambda *points: c.wire("met1", points)
    m2 = lambda *points: c.wire("met2", points)
    m3 = lambda *points: c.wire("met3", points, 0.3)
    m4 = lambda *points: c.wire("met4", points, 0.5)

    # SUBSTRATE TIE AND TAIL STACK
    # Mirror units (tail, Ikrum/2 stack) keep the channel along x with the source on the right,
    # as their references in egrix_bias must.
    units = TAIL["units"]
    width = units * TAIL["l"] + (units + 1) * STRIP
    right = 0.5 + width
    tap(c, "p", 0.5, 0.2, right, 0.61)
    c.box("met1", 0.1, 0.2, right, 0.61)
    tail = Mos(c, "n", 0.5, 1.15, TAIL["w"], TAIL["l"], units, metal=[True] + [False] * (units - 1) + [True])
    nb_krum = (tail.gate_centre(0), tail.strap(range(units), "top", [tail.gate_centre(0)]))
    m1((tail.strips[-1], 0.4), (tail.strips[-1], tail.bottom))

    # KRUMMENACHER PAIR
    # B A A B: M2 at both ends, M1 in the middle, each finger pair sharing its drain,
    # and a dummy at each end with gate, source and drain on the tail.
    pair = Mos(c, "n", 0.5, 4.5, PAIR["w"] / PAIR["fingers"], PAIR["l"], 2 * PAIR["fingers"] + 2)
    s = pair.strips
    vref = (s[5], pair.strap(range(3, 7), "top", [s[5]]))
    for g, tie in ((0, 0), (9, 10)):
        gy = pair.strap([g], "top", [pair.gate_centre(g)])
        m1((s[tie], pair.bottom), (s[tie], gy), (pair.gate_centre(g), gy))
    fb_y = pair.strap([1, 2], "bottom", [s[2]])
    pair.strap([7, 8], "bottom", [s[8]], metal=False)
    c.box("li", s[2] - 0.165, fb_y - CUT / 2, s[8] + 0.165, fb_y + CUT / 2)
    tail_bar = 3.6
    for k in (0, 1, 3, 5, 7, 9, 10):
        m1((s[k], tail_bar), (s[k], pair.bottom))
    c.box("met1", s[0] - 0.13, tail_bar - 0.15, s[10] + 0.13, tail_bar + 0.15)
    m1((tail.strips[0], tail.top), (tail.strips[0], tail_bar))
    in_bar, lo_bar, lo_x = 5.84, 6.7, 1.3
    for k in (4, 6):
        m1((s[k], pair.top), (s[k], in_bar))
    c.box("met1", s[4] - 0.13, in_bar - 0.12, s[6] + 0.13, in_bar + 0.12)
    for k in (2, 8):
        m1((s[k], pair.top), (s[k], lo_bar))
    c.box("met1", lo_x - 0.16, lo_bar - 0.14, s[8] + 0.13, lo_bar + 0.14)

    # INPUT DEVICE above the pair, its gate pad on the IN riser
    in_x = s[6]
    input_device = Mos(c, "n", in_x + 0.35, 7.5, INPUT["w"] / INPUT["fingers"], INPUT["l"], INPUT["fingers"])
    in_pad = (in_x, input_device.strap(range(INPUT["fingers"]), "bottom", [in_x]))
    local_tap = input_device.top + 0.8
    tap(c, "p", input_device.x - 0.3, local_tap, input_device.right + 0.3, local_tap + 0.41)
    for x in input_device.strips[::2]:
        m1((x, input_device.top), (x, local_tap + 0.2))
    m1((input_device.x, local_tap + 0.2), (0.2, local_tap + 0.2), (0.2, 0.4))

    # CASCODE AND BOOSTER
    cascode = Mos(c, "n", 14.6, 4.5, CASCODE["w"] / CASCODE["fingers"], CASCODE["l"], CASCODE["fingers"])
    bi = (cascode.right + 0.35, cascode.strap(range(CASCODE["fingers"]), "bottom", [cascode.right + 0.35]))
    booster = Mos(c, "n", bi[0] + 0.68, 4.5, BOOSTER["w"] / BOOSTER["fingers"], BOOSTER["l"], BOOSTER["fingers"])
    booster_gate = (booster.x - 0.35, booster.strap(range(BOOSTER["fingers"]), "top", [booster.x - 0.35]))
    for x in booster.strips[::2]:
        m1((x, 0.4), (x, booster.bottom))
    c.box("nsdm", cascode.x - IMPLANT, 4.5 - IMPLANT, booster.right + IMPLANT, 6.5 + IMPLANT)

    # LOAD SHEET, the booster's load first
    sheet_x, sheet_y = booster.right + 2.63, 3.0
    count = LOAD["units"] + 1
    columns, rows, pb_load, sheet_right = sheet(c, sheet_x, sheet_y, count, LOAD["w"], LOAD["l"],
                                                [[0], range(1, count)])

    # OUT and BO to the sheet
    out_track, bo_track, out_stack = 3.75, 3.2, 11.0
    out_x = cascode.strips[1]
    m1((out_x, out_track), (out_x, out_stack))
    vias(c, out_x, out_track, "met1", "met2")
    m2((out_x, out_track), (columns[1], out_track))
    vias(c, columns[1], out_track, "met1", "met2")
    m1((columns[1], rows["drain"]), (columns[1], out_track))
    bo_x = booster.strips[1]
    m1((bo_x, bo_track), (bo_x, booster.bottom))
    vias(c, bo_x, bo_track, "met1", "met2")
    m2((bo_x, bo_track), (columns[0], bo_track))
    vias(c, columns[0], rows["drain"] + 0.05, "met1", "met2")

    # INPUT DRAIN
    idrain_bar = input_device.top + 0.3
    for x in (cascode.strips[0], cascode.strips[2]):
        m1((x, idrain_bar), (x, cascode.top))
        vias(c, x, idrain_bar, "met1", "met2")
    for x, y in ((input_device.strips[1], input_device.top), booster_gate):
        m1((x, y), (x, idrain_bar))
        vias(c, x, idrain_bar, "met1", "met2")
    m2((input_device.strips[1], idrain_bar), (booster_gate[0], idrain_bar))

    # CF AND CINJ, top plates joined on met4 at the IN riser
    in_stack = (in_x, 9.0)
    cf = (in_x - 0.25 - 1.585 - CF["w"], 8.4)
    fb_end = mim(c, cf[0], cf[1], CF["w"], CF["l"], "left")
    cinj = (in_x + 0.25 + 1.365, in_stack[1] - CINJ["l"] / 2)
    cal = mim(c, cinj[0], cinj[1], CINJ["w"], CINJ["l"], "right")
    vias(c, in_stack[0], in_stack[1], "met2", "met4")
    m4((cf[0] + CF["w"], in_stack[1]), (cinj[0], in_stack[1]))
    vias(c, cal[0], cal[1], "met2", "met3")

    # FB from M2's gates to the Cf plate and on met3 to beside OUT
    fb_x = out_x - 0.735
    vias(c, s[2], fb_y, "met1", "met3")
    m3((s[2], fb_y), (s[2], fb_end[1]), fb_end)
    m3((s[2], fb_y), (fb_x, fb_y), (fb_x, out_stack))

    # CSHAPE, top plate on OUT, bottom plate on VSS through the booster's right source
    cshape = (out_x + 1.665, 10.6)
    vss_cap = mim(c, cshape[0], cshape[1], CSHAPE["w"], CSHAPE["l"], "bottom")
    vias(c, out_x, out_stack, "met1", "met4")
    m4((out_x, out_stack), (cshape[0], out_stack))
    vss_x = booster.strips[2]
    m1((vss_x, booster.top), (vss_x, vss_cap[1]))
    vias(c, vss_x, vss_cap[1], "met1", "met3")

    # UPPER N-WELL: M_N, Ikrum/2 stack, C_LP
    mn = Mos(c, "p", in_x - STRIP / 2, local_tap + 1.1, MN["w"], MN["l"], 1)
    li_pad = (mn.x - 0.45, mn.strap([0], "top", [mn.x - 0.45]))
    nrow = mn.top + STRAP_GAP + STRAP + 0.26
    tap(c, "n", 0.5, nrow, right, nrow + 0.41)
    m1((mn.strips[1], mn.top), (mn.strips[1], nrow + 0.2))
    half_units = HALF["units"] // 2
    metal = [True] + [False] * (half_units - 1) + [True]
    hb = Mos(c, "p", lo_x - STRIP / 2, nrow + 0.8, HALF["w"], HALF["l"], half_units, metal=metal)
    ha = Mos(c, "p", hb.x + 0.645, hb.top + 2 * STRAP_GAP + STRAP, HALF["w"], HALF["l"], half_units, metal=metal)
    pb_krum = (9.4, hb.strap(range(half_units), "top", [9.4]))
    ha.strap(range(half_units), "bottom", [])
    jumper = ha.top + 0.45
    m1((hb.strips[-1], hb.top), (hb.strips[-1], jumper))
    m1((ha.strips[0], ha.top), (ha.strips[0], jumper))
    vias(c, hb.strips[-1], jumper, "met1", "met2")
    vias(c, ha.strips[0], jumper, "met1", "met2")
    m2((ha.strips[0], jumper), (hb.strips[-1], jumper))
    clp = Mos(c, "p", 0.5, ha.top + 1.35, CLP["w"], CLP["l"], CLP["units"])
    lo_pad = (lo_x, clp.strap(range(CLP["units"]), "bottom", [lo_x]))
    spine = clp.strips[-1]
    m1((ha.strips[-1], ha.top), (ha.strips[-1], jumper), (spine, jumper))
    m1((sheet_right, rows["source"]), (spine, rows["source"]), (spine, clp.bottom))
    top_tap = clp.top + 0.55
    tap(c, "n", 0.5, top_tap, right, top_tap + 0.41)
    for x in clp.strips:
        m1((x, clp.top), (x, top_tap + 0.2))

    # LO riser from the pair to the Ikrum/2 stack and C_LP
    vias(c, lo_x, lo_bar, "met1", "met2")
    vias(c, lo_x, hb.y + HALF["w"] / 2, "met1", "met2")
    vias(c, lo_pad[0], lo_pad[1], "met1", "met2")
    m2((lo_x, lo_bar), lo_pad)

    # IN riser from the pair to the input gate and M_N
    vias(c, in_x, in_bar, "met1", "met2")
    vias(c, in_pad[0], in_pad[1], "met1", "met2")
    vias(c, mn.strips[0], mn.y + MN["w"] / 2, "met1", "met2")
    m2((in_x, in_bar), (in_x, mn.y + MN["w"] / 2))

    # N-WELLS
    well_top = top_tap + 0.41 + WELL + 0.1
    c.box("nwell", sheet_x - WELL - 0.1, sheet_y - 0.3, right + 0.3, well_top)
    c.box("nwell", 0.2, mn.y - 0.4, right + 0.3, well_top)

    # BIAS AND LOOP PINS
    vias(c, vref[0], vref[1], "met1", "met2")
    m2(vref, (vref[0], 3.1), (0.1, 3.1))
    vias(c, nb_krum[0], nb_krum[1], "met1", "met2")
    m2(nb_krum, (0.1, nb_krum[1]))
    vias(c, li_pad[0], li_pad[1], "met1", "met2")
    m2(li_pad, (lo_x + 0.7, li_pad[1]))
    vias(c, pb_krum[0], pb_krum[1], "met1", "met2")
    m2(pb_krum, (right + 0.2, pb_krum[1]))

    # PORT LABELS
    for text, layer, x, y in (
            ("IN", "met4", cf[0] + CF["w"] + 0.5, in_stack[1]),
            ("OUT", "met3", out_x, out_stack), ("FB", "met3", fb_x, out_stack),
            ("BO", "met1", bo_x, bo_track + 0.6), ("BI", "met1", bi[0], bi[1]),
            ("LO", "met2", lo_x, li_pad[1]), ("LI", "met2", lo_x + 0.7, li_pad[1]),
            ("CAL", "met2", cal[0], cal[1]),
            ("VREF_KRUM", "met2", 0.2, 3.1), ("NB_KRUM", "met2", 0.2, nb_krum[1]),
            ("PB_LOAD", "met1", pb_load[0], pb_load[1]), ("PB_KRUM", "met2", right, pb_krum[1]),
            ("VDD", "met1", spine, rows["source"] + 1.0), ("VSS", "met1", 20.0, 0.4)):
        c.label(text, layer, x, y)
    return c


if __name__ == "__main__":
    print(draw().write(GDS))
