import os
from collections import defaultdict

import klayout.db as db

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "pad": (76, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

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

    def insert(self, layout, cell):
        for name, region in self.shapes.items():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for text, layer, x, y in self.labels:
            cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, grid(x), grid(y)))

    def write(self, path, top):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        self.insert(layout, cell)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        layout.write(path)
        return cell.dbbox()


def cuts(length, pitch, margin, size=CUT):
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch + size
    start = (length - span) / 2
    return [start + k * pitch + size / 2 for k in range(count)]


# VIAS between li and met5
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
VIA = {"li": ("mcon", 0.17, 0.33), "met1": ("via", 0.15, PAD), "met2": ("via2", 0.2, 0.4),
       "met3": ("via3", 0.2, 0.5), "met4": ("via4", 0.8, 1.18)}
ABOVE = {"li": PAD, "met1": PAD, "met2": 0.5, "met3": 0.5, "met4": 1.42}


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


class Chain:
    """A column of fingers: vertical diffusion, horizontal gates, strips numbered from the bottom."""

    def __init__(self, c, kind, x, y, w, l, fingers, metal=None):
        self.x, self.w, self.l = x, w, l
        length = fingers * l + (fingers + 1) * STRIP
        self.right, self.top = x + w, y + length
        c.box("diff", x, y, x + w, y + length)
        c.box("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + w + IMPLANT, y + length + IMPLANT)
        self.gates = [y + STRIP + k * (l + STRIP) for k in range(fingers)]
        self.strips = [y + STRIP / 2 + k * (l + STRIP) for k in range(fingers + 1)]
        for gy in self.gates:
            c.box("poly", x - 0.13, gy, x + w + 0.13, gy + l)
        metal = [True] * (fingers + 1) if metal is None else metal
        rows = cuts(w, LICON_PITCH, 0.06)
        for sy, has_metal in zip(self.strips, metal):
            for cx in rows:
                c.centred("licon", x + cx, sy, CUT, CUT)
            c.box("li", x + rows[0] - 0.165, sy - CUT / 2, x + rows[-1] + 0.165, sy + CUT / 2)
            if has_metal:
                for cx in cuts(rows[-1] - rows[0] + CUT, MCON_PITCH, 0):
                    c.centred("mcon", x + rows[0] - CUT / 2 + cx, sy, CUT, CUT)
                c.box("met1", x, sy - 0.13, x + w, sy + 0.13)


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


# MATCHED STACKS (um)
UNIT_GAP = 0.27      # between the two units of a row
ROW_SPACE = 0.5      # between rows that share no strap
TRACK_PITCH = 0.6


def stack_array(c, x, y, w, l, stacks, vdd_x, spine_x):
    """Series stacks of four equal PMOS units, two units a row with every source on the left,
    between rows of dummies on VDD.

    A stack's output row (its two units nearest the output, which is the row's right end) lies
    in the lower half and its supply row (VDD at the left end) in the mirrored place of the
    upper half, so that every stack is centred on the array. The node between the two rows
    runs on met2 to a track right of the array, the shortest span innermost, so that no met2
    crosses another.
    """
    unit_length = l + 2 * STRIP
    right = x + 2 * unit_length + UNIT_GAP
    count = len(stacks)
    rows, row_y = [], y
    for index in range(2 * count + 2):
        units = [Mos(c, "p", x, row_y, w, l, 1), Mos(c, "p", x + unit_length + UNIT_GAP, row_y, w, l, 1)]
        c.box("met1", units[0].strips[1] - 0.13, row_y, units[1].strips[0] + 0.13, row_y + w)
        rows.append(units)
        shares = index % 2 == 1 and index < 2 * count
        row_y += w + (2 * STRAP_GAP + STRAP if shares else ROW_SPACE)
    c.box("psdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, rows[-1][0].top + IMPLANT)
    centre = [units[0].y + w / 2 for units in rows]
    left_end, right_end = x + STRIP / 2, right - STRIP / 2

    # GATE STRAPS
    spine = []
    for lower, upper in zip(rows[1:-1:2], rows[2:-1:2]):
        for unit in lower:
            line = unit.strap([0], "top", [])
        for unit in upper:
            unit.strap([0], "bottom", [])
        c.box("poly", lower[0].gates[0] + l, line - STRAP / 2, lower[1].gates[0], line + STRAP / 2)
        poly_contact(c, spine_x, line)
        vias(c, spine_x, line, "met1", "met3")
        spine.append((spine_x, line))
    c.wire("met3", [spine[0], spine[-1]], 0.3)

    # DUMMIES, gate, source and drain on VDD
    for units, side in ((rows[0], "bottom"), (rows[-1], "top")):
        for unit in units:
            line = unit.strap([0], side, [unit.gate_centre(0)])
        c.box("poly", units[0].gates[0] + l, line - STRAP / 2, units[1].gates[0], line + STRAP / 2)
        c.wire("met1", [(vdd_x, line), (right_end, line)], 0.29)
        edge = units[0].bottom if side == "bottom" else units[0].top
        for strip in (units[0].strips[0], units[1].strips[1]):
            c.wire("met1", [(strip, edge), (strip, line)], 0.26)
        c.box("met1", units[0].strips[1] - 0.13, edge, units[1].strips[0] + 0.13, line)

    # SUPPLY ENDS AND THE NODE BETWEEN EACH STACK'S ROWS
    outputs = {}
    for k, name in enumerate(stacks):
        output, supply = centre[1 + k], centre[2 * count - k]
        track = right + 0.5 + (count - 1 - k) * TRACK_PITCH
        c.wire("met1", [(left_end, supply), (vdd_x, supply)])
        vias(c, left_end, output, "met1", "met2")
        c.wire("met2", [(left_end, output), (track, output), (track, supply)])
        vias(c, track, supply, "met1", "met2")
        c.wire("met1", [(right_end, supply), (track, supply)])
        outputs[name] = (right_end, output)
    return {"right": right, "outputs": outputs, "spine": spine, "track": right + 0.5 + count * TRACK_PITCH,
            "top": rows[-1][0].top + STRAP_GAP + STRAP}
