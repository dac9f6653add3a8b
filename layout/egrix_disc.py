import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
from primitives import CUT, IMPLANT, MCON_PITCH, STRAP, STRAP_GAP, STRIP, WELL, Canvas, Chain, Mos, cuts, grid, poly_contact, tap, vias  # noqa: E402

# DEVICE SIZES (um), one line a device of cells/egrix_disc.spice
XM1 = dict(w=4, l=1)          # input pair, gate G1, drawn as two fingers
XM2 = dict(w=4, l=1)          # input pair, gate G2, drawn as two fingers
XT = dict(w=1, l=2)           # each of the ten tail units XT1 to XT10
XLA = dict(w=1, l=4)          # mirror output on TRIM_A, drawn as two fingers
XLB = dict(w=1, l=4)          # mirror diode on TRIM_B, drawn as two fingers
XNB = dict(w=0.5, l=4)
XPB = dict(w=0.5, l=4)
XPU = dict(w=0.42, l=1)
XPR = dict(w=0.5, l=4)
XR2 = dict(w=0.84, l=1)
XR1 = dict(w=0.84, l=1)
XNO = dict(w=0.42, l=0.5)
XNC = dict(w=0.42, l=0.5)
XFC = dict(w=0.42, l=0.5)
XPD = dict(w=1, l=0.5)
XPO = dict(w=1, l=0.5)
XO1N = dict(w=0.42, l=0.15)
XO1P = dict(w=0.42, l=0.15)
XO2N = dict(w=0.84, l=0.15)   # drawn as two fingers
XO2P = dict(w=1.68, l=0.15)   # drawn as two fingers
XS = dict(w=0.42, l=0.15)     # each of the eight exchange gates XSA_N to XSD_P
XPIN = dict(w=0.42, l=0.15)
XPIP = dict(w=0.42, l=0.15)
TAIL_UNITS = 10

# EXCHANGE GATES, bottom to top in both columns: VTH | XSC | G1 | XSA | OUT | XSD | G2 | XSB | VTH
GATES = {"n": ["POL", "POLB", "POL", "POLB"], "p": ["POLB", "POL", "POLB", "POL"]}

GDS = "build/gds/egrix_disc.gds"
DIFF_GAP = 0.27      # between separate diffusions
M1 = 0.26            # strip metal width
NARROW = 0.17        # TRIM_A's riser and DEC's run, narrow to keep their capacitance down
POLY_LINE = 0.17     # the exchange's gate straps
POLY_GAP = 0.21
END_CAP = 0.13
N_TO_WELL = 0.34
BAR = STRAP_GAP + STRAP  # a gate bar beside its diffusion


def length(size, fingers=1):
    return fingers * size["l"] + (fingers + 1) * STRIP


def on_pitch(x1, x2):
    """The end of a tap from x1, moved onto the 10 nm steps that keep its contacts on the grid."""
    return x1 + round((x2 - x1) / 0.01) * 0.01


def clear(c, layers, x1, y1, x2, y2):
    """Take the given layers out of a box already drawn."""
    box = db.Region(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))
    for layer in layers:
        c.shapes[layer] -= box


def draw():
    assert XM1 == XM2 and XLA == XLB, "matched pairs are drawn alike"
    assert XNO == XNC == XFC and XPD == XPO and XR1 == XR2 and XPB == XPR, "shared diffusions"
    assert XO1P["w"] == XPU["w"], "XO1P and XPU share their source strip"
    assert XS == XPIN == XPIP, "the exchange and its inverter share two columns"
    c = Canvas()
    m1 = lambda *points, width=0.2: c.wire("met1", points, width)
    m2 = lambda *points, width=0.2: c.wire("met2", points, width)
    m3 = lambda *points, width=0.3: c.wire("met3", points, width)

    def riser(x, y1, y2):
        c.box("met1", x - M1 / 2, min(y1, y2), x + M1 / 2, max(y1, y2))

    def mos(kind, x, y, size, fingers=1):
        return Mos(c, kind, x, y, size["w"] / fingers, size["l"], fingers)

    def gate_pad(x_gate, x_pad, y):
        """A poly contact beside a gate, joined to it by a poly bridge."""
        c.box("poly", min(x_gate, x_pad - 0.165), y - 0.165, max(x_gate, x_pad + 0.165), y + 0.165)
        poly_contact(c, x_pad, y)

    # TRIM_A COLUMN, where the middle strips of the pair, the clamp row and the mirror stand in line
    x_c = 15.0
    pair_finger, pair_l = XM1["w"] / 2, XM1["l"]
    load_finger, load_l = XLA["w"] / 2, XLA["l"]
    clamp_w, clamp_l = XNO["w"], XNO["l"]

    # ROWS (diffusion bottoms)
    y_tail = 1.3
    y_bar = y_tail + XT["w"] + 0.35
    y_pair = y_bar + 0.85
    pair_top = y_pair + pair_finger
    y_clamp = pair_top + BAR + POLY_GAP + BAR
    y_strap = y_clamp - BAR + STRAP / 2
    band_top = y_clamp + max(clamp_w, XO1N["w"], XO2N["w"] / 2)
    y_gap = band_top + 0.29                       # DEC and the inverters' gate contacts
    y_pocket = band_top + 0.8
    pocket_top = y_pocket + max(XPD["w"], XPU["w"], XO2P["w"] / 2)
    bias_strap_top = y_clamp + XR2["w"] + BAR
    y_load = max(pocket_top + BAR, bias_strap_top) + POLY_GAP + END_CAP
    load_top = y_load + load_finger
    bar_y = load_top + STRAP_GAP + STRAP / 2      # the mirror's gates are joined above it
    y_vdd = bar_y + STRAP / 2 + 0.315             # n tap centre

    # TAIL ROW, ten units with the source on the left, as the bias block's diode
    tail_pitch = length(XT) + DIFF_GAP
    x_tail = x_c - (TAIL_UNITS * tail_pitch - DIFF_GAP) / 2
    units = [mos("n", x_tail + k * tail_pitch, y_tail, XT) for k in range(TAIL_UNITS)]
    tail_right = units[-1].right
    nb_pad = (tail_right + 0.45, y_tail - BAR + STRAP / 2)
    c.box("poly", x_tail + STRIP, y_tail - BAR, nb_pad[0] + 0.165, y_tail - STRAP_GAP)
    for unit in units:
        c.box("poly", unit.gates[0], y_tail - BAR, unit.gates[0] + XT["l"], y_tail)
    poly_contact(c, *nb_pad)
    c.box("nsdm", x_tail - IMPLANT, y_tail - IMPLANT, tail_right + IMPLANT, y_tail + XT["w"] + IMPLANT)
    sources = [unit.strips[0] for unit in units]
    for unit in units:
        riser(unit.strips[0], 0.405, y_tail + XT["w"])
        riser(unit.strips[1], y_tail, y_bar)
        vias(c, unit.strips[1], y_bar, "met1", "met2")
    m2((units[0].strips[1], y_bar), (units[-1].strips[1], y_bar), width=0.3)

    y_jog = y_bar + 0.5

    def vss_below(x, y):
        """A source at x reaches VSS through the nearest tail source."""
        source = min(sources, key=lambda s: abs(s - x))
        riser(x, y_jog, y)
        m1((x, y_jog), (source, y_jog), width=M1)
        riser(source, y_tail + XT["w"], y_jog)

    # INPUT PAIR, B A A B with TRIM_A on the middle strip and a dummy at each end on VSS
    pair_x = x_c - STRIP / 2 - 2 * (pair_l + STRIP)
    pair = Mos(c, "n", pair_x, y_pair, pair_finger, pair_l, 4, metal=[True, True, False, True, True])
    s = pair.strips
    # TRIM_A is contacted on the upper part of its strip only, which keeps its contact away from
    # the G1 gates on either side and from G1's strap below
    rows = cuts(pair_finger, 0.34, 0.06)
    upper = [y_pair + rows[-1] - k * MCON_PITCH for k in range(max(1, min(2, len(rows) // 2)))]
    clear(c, ("licon", "li"), x_c - 0.2, y_pair - 0.2, x_c + 0.2, upper[-1] - 0.18)
    for y in upper:
        c.centred("mcon", x_c, y, CUT, CUT)
    c.box("met1", x_c - M1 / 2, upper[-1] - 0.145, x_c + M1 / 2, pair_top)
    # G1 from below and G2 from above, two pads each stacked to met3 for their bars; the outer gates
    # are joined there because met3 crosses TRIM_A farther from it than a poly bar
    g1_y = pair.strap([1, 2], "bottom", [pair.gate_centre(1), pair.gate_centre(2)])
    g1_pads = [(pair.gate_centre(g), g1_y) for g in (1, 2)]
    g2_pads = [(pair.gate_centre(g), pair.strap([g], "top", [pair.gate_centre(g)])) for g in (0, 3)]
    g2_y = g2_pads[0][1]
    for x, y in g1_pads + g2_pads:
        vias(c, x, y, "met1", "met3")
    drains = [unit.strips[1] for unit in units]
    for k in (1, 3):
        near = min(drains, key=lambda x: abs(x - s[k]))
        if abs(near - s[k]) < 0.5:                # too close for a via of its own: share the drain's
            riser(s[k], y_bar + 0.45, y_pair)
            m1((s[k], y_bar + 0.45), (near, y_bar + 0.45))
            riser(near, y_bar, y_bar + 0.45)
        else:
            riser(s[k], y_bar, y_pair)
            vias(c, s[k], y_bar, "met1", "met2")

    dummies = []
    for x in (pair_x - DIFF_GAP - length(XM1), pair.right + DIFF_GAP):
        dummy = Mos(c, "n", x, y_pair, pair_finger, pair_l, 1)
        pad_y = dummy.strap([0], "top", [dummy.gate_centre(0)])
        for strip in dummy.strips:
            riser(strip, y_pair, pad_y)
        m1((dummy.strips[0], pad_y), (dummy.strips[1], pad_y), width=0.29)
        dummies.append(dummy)
    c.box("nsdm", dummies[0].x - IMPLANT, y_pair - IMPLANT, dummies[1].right + IMPLANT, pair_top + IMPLANT)
    outer = (dummies[0].strips[0], dummies[1].strips[1])
    vss_below(outer[0], y_pair)
    vss_below(outer[1], y_pair)

    # MIRROR STRIPS, placed before the mirror is drawn so that the wires past it keep clear
    cs_right = x_c + clamp_l + STRIP              # the clamp row's PD strip
    load_x = x_c - STRIP / 2 - 2 * (load_l + STRIP)
    load_strips = [x_c + (k - 2) * (load_l + STRIP) for k in range(5)]
    dummy_x = (load_x - DIFF_GAP - length(XLA), load_strips[4] + STRIP / 2 + DIFF_GAP)
    dummy_strips = [x + STRIP / 2 + k * (load_l + STRIP) for x in dummy_x for k in (0, 1)]

    def clear_of(x, others, gap=0.45):
        return all(abs(x - other) >= gap for other in others)

    # TRIM_B joins the outer strips across the pair's uncontacted lower part, then rises on the
    # right to the mirror's gate bar, landing between the mirror's strips
    trim_b_y = y_pair + 0.2
    for k in (0, 4):
        vias(c, s[k], trim_b_y, "met1", "met2")
    pd_turn = cs_right + 1.3                      # PD's riser, well right of TRIM_A
    gaps = [(a + b) / 2 for a, b in zip(load_strips[2:], load_strips[3:])]
    # a jog from the riser to the landing point must not pass PD's via stack
    landings = [s[4]] + gaps if clear_of(s[4], load_strips + [pd_turn]) else gaps
    x_tb = min((x for x in landings if clear_of(x, [pd_turn]) and not min(x, s[4]) < pd_turn < max(x, s[4])),
               key=lambda x: abs(x - s[4]))
    y_tb = y_load - 0.25
    m2((s[0], trim_b_y), (s[4], trim_b_y), (s[4], y_tb), (x_tb, y_tb), (x_tb, bar_y))

    # CLAMP ROW, VSS | XNO | DEC | XNC | TRIM_A | XFC | PD
    clamp_x = x_c - STRIP / 2 - 2 * (clamp_l + STRIP)
    clamp = Mos(c, "n", clamp_x, y_clamp, clamp_w, clamp_l, 3)
    cs = clamp.strips
    trim_a_pad = x_c - 0.25                       # as near TRIM_A as XFC's bar allows
    clamp.strap([0, 1], "bottom", [trim_a_pad])
    clamp.strap([2], "bottom", [cs[3]])
    c.box("met1", x_c - NARROW / 2, pair_top, x_c + NARROW / 2, y_clamp)
    c.box("met1", trim_a_pad, y_strap - 0.145, x_c, y_strap + 0.145)
    riser(cs[0], y_strap, y_clamp)

    # POCKET OF THE SECOND STAGE over the clamp row's DEC side, left to right XO2, XO1 sharing its
    # source with XPU, then XPO and XPD, each inverter's NMOS half under its PMOS half
    po_dec = cs[1] - 0.51
    po = Mos(c, "p", po_dec - STRIP / 2 - 2 * (XPO["l"] + STRIP), y_pocket, XPO["w"], XPO["l"], 2)  # PD | XPD | VDD | XPO | DEC
    x_pd = po.strips[0]
    pu = mos("p", po.x - DIFF_GAP - length(XPU), y_pocket, XPU)                      # VDD | XPU | DEC
    o1p = mos("p", pu.x - length(XO1P) + STRIP, y_pocket, XO1P)                      # DEC_B | XO1P | VDD
    o1n = mos("n", o1p.x, y_clamp, XO1N)
    o2p = mos("p", o1p.x - 0.12 - DIFF_GAP - length(XO2P, 2), y_pocket, XO2P, 2)     # VDD | XO2P | HIT | XO2P | VDD
    o2n = mos("n", o2p.x, y_clamp, XO2N, 2)
    c.box("psdm", o2p.x - IMPLANT, y_pocket - IMPLANT, po.right + IMPLANT, pocket_top + IMPLANT)
    c.box("nsdm", o2n.x - IMPLANT, y_clamp - IMPLANT, clamp.right + IMPLANT, band_top + IMPLANT)

    # DEC along the gap, from the clamp row to XPO, XPU and XO1's gate
    dec_pad = o1p.strips[1] + 0.06
    riser(cs[1], y_clamp, y_gap)
    m1((cs[1], y_gap), (dec_pad, y_gap), width=NARROW)
    riser(po_dec, y_gap, y_pocket)
    riser(pu.strips[1], y_gap, y_pocket)
    gate_pad(o1p.gates[0], dec_pad, y_gap)
    for p, n in ((o1p, o1n), (o2p, o2n)):
        for gx in p.gates:
            c.box("poly", gx, y_clamp + n.w, gx + p.l, y_pocket)
    riser(o1p.strips[0], y_clamp, y_pocket + o1p.w)

    # XO2's gates joined in the gap, DEC_B from XO1's drains
    c.box("poly", o2p.gates[0], y_gap - 0.165, o2p.gates[1] + o2p.l, y_gap + 0.165)
    dec_b_pad = o2p.strips[2] + 0.06
    gate_pad(o2p.gates[1], dec_b_pad, y_gap)
    m1((dec_b_pad, y_gap), (o1p.strips[0], y_gap), width=0.29)
    riser(o2p.strips[1], y_clamp, y_pocket + o2p.w)

    # VSS for the clamp row and the inverters from the left dummy
    for x in (o2n.strips[0], o2n.strips[2], o1n.strips[1]):
        riser(x, y_strap, y_clamp)
    riser(dummies[0].strips[1], pair_top, y_strap)
    m1((min(o2n.strips[0], dummies[0].strips[1]), y_strap), (cs[0], y_strap), width=0.29)

    # POLARITY EXCHANGE left of the pair, a p column and an n column with OUT on the middle strip,
    # so that G1's strip and wiring mirror G2's about OUT
    y_m = y_pair + pair_finger / 2
    x_n = o2n.x - 1.1                             # its nsdm more than 0.38 from the pocket's
    stub = END_CAP + POLY_GAP                     # a gate end to a strap it does not join
    x_p = x_n - XS["w"] - 2 * stub - POLY_LINE
    tg_y = y_m - 2 * (XS["l"] + STRIP) - STRIP / 2
    inverter_y = tg_y + length(XS, 4) + DIFF_GAP
    tg = {kind: Chain(c, kind, x, tg_y, XS["w"], XS["l"], 4) for kind, x in (("p", x_p), ("n", x_n))}
    inverter = {kind: Chain(c, kind, x, inverter_y, XPIN["w"], XPIN["l"], 1, metal=[False, True])
                for kind, x in (("p", x_p), ("n", x_n))}
    for kind, implant in (("p", "psdm"), ("n", "nsdm")):
        column = tg[kind]
        c.box(implant, column.x - IMPLANT, tg_y - IMPLANT, column.right + IMPLANT, inverter[kind].top + IMPLANT)
    vth_low, g1_tg, out_tg, g2_tg, vth_high = tg["n"].strips

    # gate straps: POL outside each column, POLB between them
    x_mid = x_p + XS["w"] + stub + POLY_LINE / 2
    x_pol = x_p - stub - POLY_LINE / 2
    x_pol_right = x_n + XS["w"] + stub + POLY_LINE / 2
    straps = {("p", "POL"): x_pol, ("p", "POLB"): x_mid, ("n", "POL"): x_pol_right, ("n", "POLB"): x_mid}
    for kind, column in tg.items():
        for gy, net in zip(column.gates, GATES[kind]):
            x = straps[kind, net]
            c.box("poly", min(x - POLY_LINE / 2, column.x), gy, max(x + POLY_LINE / 2, column.right), gy + XS["l"])
    inverter_gate = inverter["n"].gates[0]
    c.box("poly", x_pol - POLY_LINE / 2, inverter_gate, x_pol_right + POLY_LINE / 2, inverter_gate + XPIN["l"])
    y_polb = tg["n"].gates[3] + XS["l"] + POLY_GAP + 0.165
    y_stack = tg_y - STRAP_GAP - 0.165            # POL's pad and VTH's via, clear of the tail bar
    for x, y1, y2 in ((x_mid, tg["n"].gates[0], y_polb), (x_pol, y_stack, inverter_gate + XPIN["l"]),
                      (x_pol_right, tg["n"].gates[0], inverter_gate + XPIN["l"])):
        c.box("poly", x - POLY_LINE / 2, y1, x + POLY_LINE / 2, y2)

    # POLB from the inverter's drains to the middle strap on li
    c.box("poly", x_mid - 0.135, y_polb - 0.165, x_mid + 0.135, y_polb + 0.165)
    poly_contact(c, x_mid, y_polb, metal=False)
    polb = inverter["n"].strips[0]
    c.box("li", x_p + 0.045, polb - CUT / 2, x_n + XS["w"] - 0.045, polb + CUT / 2)
    c.box("li", x_mid - 0.165, y_polb, x_mid + 0.165, polb)

    # POL's pad under the left strap
    c.box("poly", x_pol - 0.135, y_stack - 0.165, x_pol + 0.135, y_stack + 0.165)
    poly_contact(c, x_pol, y_stack)
    vias(c, x_pol, y_stack, "met1", "met3")

    # VTH's strips joined left of POL's strap, OUT up to met3 between the columns
    x_vth = x_pol - 0.85
    for y in (vth_low, vth_high):
        m1((x_vth, y), (x_n + XS["w"] - 0.13, y), width=M1)
    riser(x_vth, y_stack, vth_high)
    vias(c, x_vth, y_stack, "met1", "met3")
    m1((x_p + 0.13, out_tg), (x_n + XS["w"] - 0.13, out_tg), width=M1)
    vias(c, x_mid, out_tg, "met1", "met3")

    # G1 and G2 leave as mirror images about OUT, over the dummy on met3, and turn to their bars
    # between the dummy and the pair. G1's bar stops at its inner pad rather than running on to
    # G2's length: beside the tail bar each micrometre loads G1 more than the same length loads G2,
    # and so drawn the two extract within 1 %.
    x_lead = x_pol_right + POLY_LINE / 2 + 0.4
    x_turn = (dummies[0].strips[1] + s[0]) / 2
    spread = 1.1                                  # the runs from OUT's height
    leads = ((g1_tg, g1_y, pair.gate_centre(2), -1), (g2_tg, g2_y, pair.gate_centre(3), 1))
    for y_tg, y_bar_g, x_end, side in leads:
        y_run = y_m + side * spread
        m1((x_p + 0.13, y_tg), (x_lead, y_tg), (x_lead, y_run), width=M1)
        vias(c, x_lead, y_run, "met1", "met3")
        m3((x_lead, y_run), (x_turn, y_run), (x_turn, y_bar_g), (x_end, y_bar_g))

    # inverter sources: VSS along the pocket's strap, VDD up to the mirror's left dummy
    m1((x_n + 0.13, y_strap), (o2n.strips[0], y_strap), width=0.29)
    vdd_x = dummy_strips[1]
    supply = inverter["p"].strips[1]
    m1((min(x_p + 0.13, vdd_x), supply), (max(x_p + XS["w"] - 0.13, vdd_x), supply), width=M1)
    riser(vdd_x, supply, y_load)
    well_edge = x_p + XS["w"] + WELL
    c.box("nwell", well_edge - 0.84, tg_y - WELL, well_edge, y_load - WELL)  # the minimum well width

    # PD rises well right of TRIM_A and crosses it on met3 above the pocket
    pd_gate = po.strap([0, 1], "top", [x_pd])
    riser(x_pd, y_pocket, pd_gate)
    riser(cs[3], y_clamp, y_gap)
    m1((cs[3], y_gap), (pd_turn, y_gap), width=M1)
    riser(pd_turn, y_gap, pd_gate)
    vias(c, pd_turn, pd_gate, "met1", "met3")
    vias(c, x_pd, pd_gate, "met1", "met3")
    m3((pd_turn, pd_gate), (x_pd, pd_gate))

    # BIAS STACK XR2 and XR1 beside the clamp row, VB to XFC's gate below it
    stack = Mos(c, "n", s[4] + 0.62, y_clamp, XR2["w"], XR2["l"], 2)                 # VB | XR2 | VM | XR1 | VSS
    rs = stack.strips
    vb_pad = (stack.gate_centre(0), stack.strap([0], "top", [stack.gate_centre(0)]))
    vm_pad = (stack.gate_centre(1), stack.strap([1], "top", [stack.gate_centre(1)]))
    riser(rs[0], y_strap, vb_pad[1])
    m1((rs[0], vb_pad[1]), vb_pad, width=0.29)
    riser(rs[1], y_clamp, vm_pad[1])
    m1((rs[1], vm_pad[1]), vm_pad, width=0.29)
    m1((cs[3], y_strap), (rs[0], y_strap), width=0.29)
    c.box("nsdm", stack.x - IMPLANT, y_clamp - IMPLANT, stack.right + IMPLANT, y_clamp + XR2["w"] + IMPLANT)
    vss_below(rs[2], y_clamp)

    # XPR and XPB beside the stack in a pocket of their own, XNB below them in the pair's band
    # moved right where its VDD strip would rise onto one of the mirror's other strips
    not_vdd = [load_strips[0], load_strips[2], load_strips[4], x_tb]
    bias_x = stack.right + N_TO_WELL + WELL
    while not clear_of(bias_x + STRIP / 2 + XPR["l"] + STRIP, not_vdd):
        bias_x += 0.1
    bias = Mos(c, "p", bias_x, y_clamp, XPR["w"], XPR["l"], 2)                       # VB | XPR | VDD | XPB | PBIAS
    bp = bias.strips
    c.box("psdm", bias.x - IMPLANT, y_clamp - IMPLANT, bias.right + IMPLANT, y_clamp + XPB["w"] + IMPLANT)
    pbias_gate = bias.strap([0, 1], "top", [bp[2]])
    riser(bp[2], y_clamp, pbias_gate)
    vias(c, vb_pad[0], vb_pad[1], "met1", "met2")
    vias(c, bp[0], y_clamp + XPR["w"] / 2, "met1", "met2")
    m2(vb_pad, (bp[0], vb_pad[1]), (bp[0], y_clamp + XPR["w"] / 2))
    nb = mos("n", bp[2] + STRIP / 2 - length(XNB), y_pair, XNB)                      # VSS | XNB | PBIAS
    nb_gate = (nb.gate_centre(0), nb.strap([0], "bottom", [nb.gate_centre(0)]))
    riser(nb.strips[1], y_pair, y_clamp)
    vss_below(nb.strips[0], y_pair)
    vias(c, nb_pad[0], nb_pad[1], "met1", "met2")
    vias(c, nb_gate[0], nb_gate[1], "met1", "met2")
    m2(nb_pad, (nb_pad[0], nb_gate[1]), nb_gate, width=0.32)
    x_right = bias.right + WELL
    tap(c, "p", x_tail, 0.2, on_pitch(x_tail, x_right), 0.61)
    tap_y = (0.2 + 0.61) / 2

    # VTH AND POL from the right edge to the exchange, one over the other along the p tap and so
    # far from G1's bar. Their pins stand 0.8 um apart and clear of the island's VSS tap, for
    # the met4 pads of the island's taps.
    y_vth_line = y_tail - 0.05
    y_pol_line = y_vth_line + 0.8
    y_low = tap_y
    x_vth_drop = units[-1].strips[0]
    x_pol_drop = units[-2].gate_centre(0)
    m3((x_right, y_vth_line), (x_vth_drop, y_vth_line))
    vias(c, x_vth_drop, y_vth_line, "met2", "met3")
    m2((x_vth_drop, y_vth_line), (x_vth_drop, y_low), (x_vth, y_low))
    vias(c, x_vth, y_low, "met2", "met3")
    m3((x_vth, y_low), (x_vth, y_stack))
    m3((x_right, y_pol_line), (x_pol_drop, y_pol_line), (x_pol_drop, y_low), (x_pol, y_low), (x_pol, y_stack))

    # MIRROR LOAD, B A A B, gates on one bar with TRIM_B, dummies on VDD
    load = Mos(c, "p", load_x, y_load, load_finger, load_l, 4)
    ls = load.strips
    load.strap([0, 1, 2, 3], "top", [ls[0], x_tb, ls[4]])
    for k in (0, 4):
        riser(ls[k], y_load, bar_y)
    vias(c, x_tb, bar_y, "met1", "met2")
    c.box("met1", x_c - NARROW / 2, y_clamp + clamp_w, x_c + NARROW / 2, y_load)
    for k in (1, 3):
        riser(ls[k], load_top, y_vdd)
    load_dummies = []
    for x in dummy_x:
        dummy = Mos(c, "p", x, y_load, load_finger, load_l, 1)
        pad_y = dummy.strap([0], "top", [dummy.gate_centre(0)])
        for strip in dummy.strips:
            riser(strip, y_load, y_vdd)
        m1((dummy.strips[0], pad_y), (dummy.strips[1], pad_y), width=0.29)
        load_dummies.append(dummy)
    c.box("psdm", load_dummies[0].x - IMPLANT, y_load - IMPLANT, load_dummies[1].right + IMPLANT, load_top + IMPLANT)

    # VDD, the n tap over the mirror and risers from the pockets' sources past it
    well_left = min(load_dummies[0].x, o2p.x) - WELL
    well_right = max(load_dummies[1].right, bias.right) + WELL
    tap(c, "n", well_left + 0.3, y_vdd - 0.205, on_pitch(well_left + 0.3, well_right - 0.3), y_vdd + 0.205)
    vdd_strips = [load_strips[1], load_strips[3]] + dummy_strips
    for x, y in [(x, y_pocket) for x in (po.strips[1], o1p.strips[1], o2p.strips[0], o2p.strips[2])] + [(bp[1], y_clamp)]:
        assert clear_of(x, not_vdd), "a VDD riser meets the mirror: XLA and XLB under 4 um long need the pocket moved"
        near = min(vdd_strips, key=lambda strip: abs(strip - x))
        if clear_of(x, [near], 0.6):
            riser(x, y, y_vdd)
        else:                                     # too near the mirror's own VDD strip: joins it below the mirror
            riser(x, y, y_load - 0.2)
            c.box("met1", min(x, near) - M1 / 2, y_load - 0.2, max(x, near) + M1 / 2, y_load)

    # PBIAS goes over the mirror to XPU's gate, clear of the gate bar and of TRIM_A's riser
    pu_gate = (pu.gate_centre(0), pu.strap([0], "top", [pu.gate_centre(0)]))
    vias(c, bp[2], pbias_gate, "met1", "met3")
    vias(c, pu_gate[0], pu_gate[1], "met1", "met3")
    m3((bp[2], pbias_gate), (bp[2], y_vdd), (pu_gate[0], y_vdd), pu_gate)

    # N-WELL
    well_top = y_vdd + 0.205 + WELL
    c.box("nwell", well_left, y_load - WELL, well_right, well_top)
    c.box("nwell", o2p.x - WELL, y_pocket - WELL, po.right + WELL, y_load)
    c.box("nwell", bias.x - WELL, y_clamp - WELL, bias.right + WELL, y_load)
    assert y_pocket - WELL - band_top >= N_TO_WELL

    # PORT LABELS
    for text, layer, (x, y) in (
            ("OUT", "met3", (x_mid, out_tg)), ("VTH", "met3", (x_right - 0.2, y_vth_line)),
            ("POL", "met3", (x_right - 0.2, y_pol_line)),
            ("TRIM_A", "met1", (x_c, pair_top + 0.3)), ("TRIM_B", "met2", (s[4], y_clamp)),
            ("NB_DISC", "met1", nb_pad), ("HIT", "met1", (o2p.strips[1], y_gap)),
            ("VDD", "met1", (x_c, y_vdd)), ("VSS", "met1", (x_c, 0.405))):
        c.label(text, layer, x, y)
    return c


if __name__ == "__main__":
    box = draw().write(GDS, "egrix_disc")
    print(f"{GDS}: {box.width():.2f} x {box.height():.2f} um")
