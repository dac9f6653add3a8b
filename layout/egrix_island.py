import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import Canvas, vias  # noqa: E402

PITCH = 100.0
GDS = "build/gds/egrix_island.gds"
BLOCKS = ["egrix_preamp", "egrix_disc", "egrix_trimdac", "egrix_inject", "egrix_bias"]

# SHARED LINES, met3 down the island's middle, by offset from the centre line; each pixel
# reaches its line on met4 and drops onto it, so no tap crosses another line on its own layer
BUS = {"VSS": -5.3, "IB_TRIM": -4.2, "IB_DISC": -3.4, "VCAL_LO": -2.6, "VCAL_HI": -1.8,
       "INJ": -1.0, "VTH": -0.2, "VREF_KRUM": 0.6, "IB_KRUM": 1.4, "PB_KRUM": 2.2,
       "IB_PRE": 3.0, "VDD": 4.2, "POL": 5.4}
RAIL = 1.0              # VDD and VSS
BIAS_X = 80.0           # the bias block's met3 lies in its right part, clear of the lines
LINE = 0.4


class Block:
    """A drawn block placed in the pixel's frame, with its port labels as pins."""

    def __init__(self, layout, name, trans):
        self.cell = layout.cell(name)
        self.trans = trans
        self.pins = {}
        for index in layout.layer_indexes():
            texts = [shape for shape in self.cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                point = db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
                self.pins[shape.text.string] = trans * point
                self.cell.shapes(index).erase(shape)
        self.box = trans * self.cell.dbbox()

    def pin(self, name):
        point = self.pins[name]
        return point.x, point.y

    def own(self, name):
        """A pin in the block's own frame."""
        point = self.trans.inverted() * self.pins[name]
        return point.x, point.y

    def at(self, x, y):
        """A point given in the block's own frame."""
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y


def place(layout, pixel, name, rotation, x, y):
    block = Block(layout, name, db.DCplxTrans(1, rotation[0], rotation[1], x, y))
    pixel.insert(db.DCellInstArray(block.cell.cell_index(), block.trans))
    return block


TAP_END = 93.0          # pixel taps end here on met4, and the island carries them to their lines
TOP = PITCH - 0.2       # the pixel's own pins end at its outer edge


def draw_pixel(layout, pixel):
    """Pixel 0, the top left one, in a frame whose outer edge is y = PITCH and whose corner at
    the island's centre is (PITCH, 0). Returns its taps to the shared lines, {net: [y]}, and its
    own pins, {name: (x, y)}."""
    c = Canvas()
    m1 = lambda *points: c.wire("met1", points, 0.23)
    m2 = lambda *points: c.wire("met2", points)
    m3 = lambda *points: c.wire("met3", points, 0.3)
    m4 = lambda *points: c.wire("met4", points, 0.4)
    taps, own = {}, {}

    def tap(net, x, y, lower):
        """A tap from a point on a lower layer to the shared line, on met4 at that height."""
        if lower != "met4":
            vias(c, x, y, lower, "met4")
        m4((x, y), (TAP_END, y))
        taps.setdefault(net, []).append(y)

    def pin(name, x, y, lower):
        """One of the pixel's own pins, on met2 up to the outer edge."""
        if lower == "met1":
            vias(c, x, y, "met1", "met2")
        elif lower != "met2":
            vias(c, x, y, "met2", lower)
        m2((x, y), (x, TOP))
        own[name] = (x, TOP)

    # PLACEMENT
    # The preamplifier is turned over so that its bump pad sits at the pixel's centre and its
    # signal pins face the discriminator. The DAC stands right above the discriminator with its
    # outputs over TRIM_A and TRIM_B, because every femtofarad there adds to the trailing edge.
    preamp = place(layout, pixel, "egrix_preamp", (180, False), 63.26, 73.94)
    disc = place(layout, pixel, "egrix_disc", (0, False), 63.04, 62.45)
    dac = place(layout, pixel, "egrix_trimdac", (0, False), disc.pin("TRIM_A")[0] - 10.75, 74.215)
    inject = place(layout, pixel, "egrix_inject", (0, False), preamp.pin("CAL")[0] - 5.81, 78.0)

    # PREAMPLIFIER LOOPS, drawn open in the block and closed here
    x1, y1 = preamp.at(28.895, 10.75)
    x2, y2 = preamp.at(30.03, 11.15)
    c.box("met3", x1, y1, x2, y2)
    bo, bi = preamp.pin("BO"), preamp.pin("BI")
    vias(c, *bo, "met1", "met2")
    vias(c, *bi, "met1", "met2")
    m2(bi, (bo[0], bi[1]), bo)
    li, lo = preamp.pin("LI"), preamp.pin("LO")
    vias(c, *li, "met1", "met2")
    m2(lo, li)

    # OUT, on met4 round the far side of the Krummenacher pair and in from the discriminator's left
    # end to its polarity exchange
    # A first route along the bump pad's edge added 0.53 fF between IN and OUT, 8 % of Cf.
    out, disc_out = preamp.pin("OUT"), disc.pin("OUT")
    turn, edge = preamp.at(29.78, 4.0), (preamp.box.right + 0.33, 0)
    vias(c, disc_out[0], disc_out[1], "met3", "met4")
    m4(out, turn, (edge[0], turn[1]), (edge[0], disc_out[1]), disc_out)

    # TRIM_A AND TRIM_B, straight down from the DAC's outputs
    dac_a, dac_b = dac.at(10.75, 0.35), dac.at(11.63, 0.35)
    disc_a, disc_b = disc.pin("TRIM_A"), disc.at(17.58, 10.6)
    for point in (dac_a, dac_b, disc_a):
        vias(c, *point, "met1", "met2")
    m2(dac_a, disc_a)
    gap = (disc.box.top + dac.box.bottom) / 2
    m2(dac_b, (dac_b[0], gap), (disc_b[0], gap), disc_b)

    # CAL, from Cinj's bottom plate up to the switch
    cal, switch = preamp.pin("CAL"), inject.pin("CAL")
    vias(c, *switch, "met1", "met2")
    m2(cal, (cal[0], switch[1]), switch)

    # DAC PINS brought to its sides: TRIM0 and TRIM1 on the left, the rest on the right
    # TRIM1 and TRIM3 rise from their contacts at the pad's own width, so no notch is left
    for pad_x in (10.6, 12.1):
        c.box("met1", *dac.at(pad_x, 5.5), *dac.at(pad_x + 0.32, 6.105))
    m1(dac.pin("TRIM0"), dac.at(-0.3, 4.575))
    pin("TRIM0", *dac.at(-0.3, 4.575), "met1")
    m1(dac.at(10.6, 5.99), dac.at(-1.0, 5.99))
    pin("TRIM1", *dac.at(-1.0, 5.99), "met1")
    m1(dac.at(12.42, 5.99), dac.at(21.3, 5.99))
    vias(c, *dac.at(21.3, 5.9), "met1", "met2")
    m2(dac.at(21.3, 5.9), dac.at(22.9, 5.9))
    vias(c, *dac.pin("TRIM2"), "met1", "met2")
    m2(dac.pin("TRIM2"), dac.at(23.5, 4.575))
    m1(dac.pin("TRIM_SIGN"), dac.at(12.4, 0.5), dac.at(24.1, 0.5))
    pin("TRIM2", *dac.at(23.5, 4.575), "met2")
    pin("TRIM3", *dac.at(22.9, 5.9), "met2")
    pin("TRIM_SIGN", *dac.at(24.1, 0.5), "met1")

    # HIT, up and over to the discriminator's left end on met4, and up beside the DAC
    # Straight up over the DAC it coupled 0.94 fF into NB_TRIM. The run keeps 4 um above OUT's
    # entry to the polarity exchange, which it would otherwise couple into.
    hit, riser = disc.pin("HIT"), disc.at(2.3, 8.6)
    vias(c, *hit, "met1", "met4")
    m4(hit, (hit[0], riser[1]), riser)
    vias(c, *riser, "met2", "met4")
    pin("HIT", *riser, "met2")

    # INJ_EN
    pin("INJ_EN", *inject.at(-0.6, 2.7), "met1")
    m1(inject.pin("INJ_EN"), inject.at(-0.6, 2.7))

    # SHARED LINES
    vcas = dac.pin("VCAS")
    m1(vcas, dac.at(9.805, 0.45))
    tap("VTH", *dac.at(9.805, 0.45), "met1")
    tap("VTH", *disc.pin("VTH"), "met3")
    tap("POL", *disc.pin("POL"), "met3")
    # The preamplifier's POL tap crosses the bias block on met4 between the heights of its pins.
    tap("POL", *preamp.pin("POL"), "met1")
    nb_krum, vref = preamp.at(0.35, 2.475), preamp.at(0.35, 5.825)
    m2(preamp.pin("NB_KRUM"), nb_krum, preamp.at(0.35, -1.6), preamp.at(-0.6, -1.6))
    vias(c, *vref, "met2", "met3")
    m3(vref, preamp.at(0.35, -2.4))
    for net, point, lower in (("IB_KRUM", preamp.at(-0.6, -1.6), "met2"),
                              ("VREF_KRUM", preamp.at(0.35, -2.4), "met3")):
        vias(c, *point, lower, "met3")
        m3(point, (TAP_END - 1.5, point[1]))
        tap(net, TAP_END - 1.5, point[1], "met3")
    tap("IB_TRIM", *dac.pin("NB_TRIM"), "met1")
    m2(disc.at(29.565, 0.9), disc.at(29.565, -0.8))
    tap("IB_DISC", *disc.at(29.565, -0.8), "met2")
    # the VCAL pins already rise to met3 at the switch's edge
    tap("INJ", *inject.pin("INJ"), "met1")
    for net in ("VCAL_LO", "VCAL_HI"):
        tap(net, *inject.at(0.25, inject.own(net)[1]), "met3")

    # the preamplifier's NB_LOAD and PB_KRUM lines cross it below the bump pad
    nb_load = preamp.pin("NB_LOAD")
    m3(nb_load, (17.6, nb_load[1]), (17.6, 35.4))
    tap("IB_PRE", 17.6, 35.4, "met3")
    tap("PB_KRUM", *preamp.pin("PB_KRUM"), "met1")

    # SUPPLIES
    vias(c, *preamp.pin("VDD"), "met1", "met4")
    m4(preamp.pin("VDD"), (preamp.pin("VDD")[0], 34.6))
    tap("VDD", preamp.pin("VDD")[0], 34.6, "met4")
    tap("VSS", *preamp.at(18.0, 0.4), "met1")
    # the discriminator's supply joins the DAC's on its way out
    disc_vdd, dac_vdd = disc.at(29.0, 11.045), (disc.at(29.0, 0)[0], dac.at(22.0, 3.14)[1])
    vias(c, *disc_vdd, "met1", "met2")
    m2(disc_vdd, dac_vdd)
    vias(c, *dac_vdd, "met2", "met4")
    tap("VSS", *disc.at(28.5, 0.405), "met1")
    vias(c, *dac.pin("VDD"), "met1", "met2")
    m2(dac.pin("VDD"), dac.at(22.0, 3.14))
    tap("VDD", *dac.at(22.0, 3.14), "met2")
    tap("VSS", *dac.pin("VSS"), "met1")
    tap("VDD", *inject.pin("VDD"), "met1")
    tap("VSS", *inject.pin("VSS"), "met1")

    own["IN"] = preamp.at(13.26, 23.935)
    return c, taps, own


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    for name in BLOCKS:
        layout.read(f"build/gds/{name}.gds")
    pixel = layout.create_cell("egrix_pixel")
    canvas, taps, own = draw_pixel(layout, pixel)
    canvas.insert(layout, pixel)

    top = layout.create_cell("egrix_island")
    island = Canvas()
    placements = [db.DTrans(0, False, 0, PITCH), db.DTrans(db.DTrans.M90, db.DVector(2 * PITCH, PITCH)),
                  db.DTrans(db.DTrans.M0, db.DVector(0, PITCH)), db.DTrans(2, False, 2 * PITCH, PITCH)]
    for index, trans in enumerate(placements):
        top.insert(db.DCellInstArray(pixel.cell_index(), trans))

        # taps carried from the pixel's edge to their lines
        for net, heights in taps.items():
            for y in heights:
                start = trans * db.DPoint(TAP_END, y)
                line = PITCH + BUS[net]
                island.wire("met4", [(start.x, start.y), (line, start.y)], 0.4)
                vias(island, line, start.y, "met3", "met4")

        # the pixel's own pins at the island's edge, its bump pad on IN
        for name, (x, y) in own.items():
            point = trans * db.DPoint(x, y)
            if name == "IN":
                island.label(f"IN{index}", "met5", point.x, point.y)
            elif name.startswith("TRIM"):
                island.label(f"{name}_{index}", "met2", point.x, point.y)
            else:
                island.label(f"{name}{index}", "met2", point.x, point.y)

    # SHARED BIAS at the centre, under the shared lines, its pins on its right edge
    bias = Block(layout, "egrix_bias", db.DCplxTrans(1, 0, False, BIAS_X, PITCH - 21.64))
    top.insert(db.DCellInstArray(bias.cell.cell_index(), bias.trans))
    for net in ("IB_PRE", "IB_TRIM", "IB_DISC", "IB_KRUM", "PB_KRUM"):
        x, y = bias.pin(net)
        island.wire("met2", [(x, y), (x + 0.9, y)], 0.2)
        vias(island, x + 0.9, y, "met2", "met4")
        island.wire("met4", [(x + 0.9, y), (PITCH + BUS[net], y)], 0.4)
        vias(island, PITCH + BUS[net], y, "met3", "met4")
    # the supply lines cross the block's own rails
    for net in ("VDD", "VSS"):
        vias(island, PITCH + BUS[net], bias.pin(net)[1], "met1", "met3")

    # SHARED LINES and their pins at the top edge
    for net, offset in BUS.items():
        width = RAIL if net in ("VDD", "VSS") else LINE
        island.box("met3", PITCH + offset - width / 2, 0.2, PITCH + offset + width / 2, 2 * PITCH - 0.2)
        island.label(net, "met3", PITCH + offset, 2 * PITCH - 0.5)
    island.insert(layout, top)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    return top.dbbox()


if __name__ == "__main__":
    box = draw()
    print(f"{GDS}: {box.width():.2f} x {box.height():.2f} um")
