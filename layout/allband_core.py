#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# allband_core.py    allband core placement and straps
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/allband_core.py

Writes build/gds/allband_core.gds from the drawn blocks, the coupling
capacitors, the damping resistor and the two bias replicas.
"""
import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import allband_bias  # noqa: E402
import allband_cg  # noqa: E402
import allband_comb  # noqa: E402
import allband_decap  # noqa: E402
import allband_inv  # noqa: E402
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuit" / "allband_core.spice"
BIAS_NETLIST = ROOT / "circuit" / "allband_bias.spice"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
EDGE       = 0.50    # core edge to the outer ring
RING       = 3.00    # VSS (outer) and VDD (inner) rings on metal5
RING_GAP   = 1.60
MARGIN     = 9.60    # core edge to the blocks
GAP_A      = 9.00    # C_IN to the inverter and CG columns
GAP_B      = 7.00    # inverter to C_OUT
GAP_ROWS   = 4.00    # inverter to CG stage
COMB_GAP   = 5.00    # CG stage to combiner
CG_SLOT_WIDTH = 101.44  # the CG stage's column, from the left of its cell
TOP_BAND   = 9.00    # RD and the leads above the CG stage
BIAS_H     = 45.00   # bias strip along the bottom
BIAS_GAP   = 4.50    # bias strip to the inverter
PLATE_GAP  = 2.50    # combiner to C_OUT
STRAP      = 3.00    # width of the supply risers on metal5


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def tie_ring(cell, outer, openings=()):
    """p-tap ring inside ``outer``, strapped on metal1 except over the x ranges
    in ``openings``, where leads on metal1 cross its top side."""
    x0, y0, x1, y1 = outer
    width = dev.TAP
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for index, side in enumerate(sides):
        dev.rect(cell, "tap", side)
        dev.rect(cell, "psdm", dev.grow(side, dev.IMPLANT_ENC))
        dev.rect(cell, "li", side)

        # cuts on the upright sides stop short of the corners
        inner = dev.grow(side, -dev.TAP_LICON_ENC)
        if index >= 2:
            inner = (inner[0], y0 + width + dev.LICON_SPACE, inner[2], y1 - width - dev.LICON_SPACE)
        dev.cuts(cell, "licon", inner, dev.LICON, dev.LICON_SPACE)

        pieces = [side]
        if index == 1:
            pieces, start = [], x0
            for low, high in sorted(openings):
                pieces.append((start, side[1], low, side[3]))
                start = high
            pieces.append((start, side[1], x1, side[3]))
            pieces = [piece for piece in pieces if piece[2] - piece[0] > 1.0]
        for piece in pieces:
            dev.rect(cell, "met1", piece)
            cover = dev.grow(piece, -dev.TAP_LICON_ENC)
            if index >= 2:
                cover = (cover[0], y0 + width + dev.MCON_SPACE, cover[2], y1 - width - dev.MCON_SPACE)
            dev.cuts(cell, "mcon", cover, dev.MCON, dev.MCON_SPACE)


def moved(box, origin, rotation=0):
    """A block's box in core coordinates, after a turn by a multiple of 90 degrees."""
    corners = []
    for x, y in ((box[0], box[1]), (box[2], box[3])):
        for _ in range((rotation // 90) % 4):
            x, y = -y, x
        corners.append((x + origin[0], y + origin[1]))
    (xa, ya), (xb, yb) = corners
    return tuple(dev.snap(v) for v in (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb)))


def place(cell, block, origin, rotation=0):
    cell.add(gdstk.Reference(block.cell, origin, rotation=math.radians(rotation)))
    return moved(block.box(), origin, rotation)


# ----------------------------------------------------------------------------
# Replicas
# ----------------------------------------------------------------------------
def vbn_replica(cell, slot, size, top):
    """VBN replica centred in the inverter's slot, gate and drain up on metal3 to ``top``."""
    nf = int(size["nf"])
    probe = dev.mos_sketch("n", size["w"], size["l"], nf, tap=True, body_to_source=True)[0]
    length = probe.extent()[2]
    origin = (dev.snap((slot[0] + slot[2] - length) / 2), slot[1])
    replica = dev.mos(cell, "n", size["w"], size["l"], nf, origin=origin, body_to_source=True)
    gate, drain = replica.terminals["gate"][1], replica.terminals["drain"][1]
    strip = replica.strips["drain"][0]
    middle = (strip[0] + strip[2]) / 2

    # gate to drain through via1 where the drain strip crosses the gate bar
    via = (middle - dev.VIA1 / 2, gate[1] + 0.175, middle + dev.VIA1 / 2, gate[1] + 0.325)
    dev.rect(cell, "via1", via)

    # drain up on metal3, clear of the g3 bridge below
    pad = dev.rect(cell, "met2", (middle - 0.3, drain[1], middle + 0.3, drain[3] + 0.45))
    dev.rect(cell, "via2", (middle - 0.1, pad[3] - 0.3, middle + 0.1, pad[3] - 0.1))
    riser = dev.rect(cell, "met3", (pad[0] - 0.1, pad[3] - 0.45, pad[2] + 0.1, top))
    return riser


def vb5_replica(cell, origin, row, size, drain_top):
    """VB5 replica in the combiner's slot, drawn finger by finger.

    The pair's gate bars, drain and source bars run across the slot, so the
    gate poly leaves upwards past the drain bar to a contact of its own, on a
    metal1 and metal2 hub. The drain rises on metal3 past the hub to
    ``drain_top`` (in the row's frame), for the replica's cascode. Returns the
    hub and the drain riser.
    """
    sketch = dev.Sketch()
    slot = row["replica"]
    l = size["l"]
    finger = slot[3] - slot[1]
    assert abs(finger - size["w"] / size["nf"]) < 1e-6
    x0 = slot[0] + dev.DIFF_SPACE
    length = 2 * dev.SD_END + l
    diff = sketch.rect("diff", (x0, slot[1], x0 + length, slot[3]))
    sketch.rect("nsdm", (slot[0], slot[1] - dev.IMPLANT_ENC, slot[2], slot[3] + dev.IMPLANT_ENC))

    # strips
    strips = []
    for x in (x0 + dev.DIFF_LICON_END, x0 + dev.SD_END + l + dev.LICON_GATE_SPACE):
        column = sketch.cuts("licon", (x, diff[1] + dev.DIFF_LICON_END, x + dev.LICON, diff[3] - dev.DIFF_LICON_END),
                             dev.LICON, dev.LICON_SPACE)
        li = sketch.rect("li", dev.grow(column, 0, dev.LI_LICON_ENC))
        cover = dev.li_to_met1(sketch, li)
        centre = (cover[0] + cover[2]) / 2
        half = dev.VIA1 / 2 + dev.VIA1_ENC
        strips.append(sketch.rect("met1", (centre - half, cover[1], centre + half, cover[3])))
    source, drain = strips

    # source down to the pair's source bar on metal2
    bar = row["source"]
    low = (source[0], source[1], source[2], source[1] + 1.2)
    sketch.cuts("via1", dev.grow(low, -dev.VIA1_ENC, -dev.VIA1_END), dev.VIA1, dev.VIA1_SPACE)
    sketch.rect("met2", (source[0], bar[1], source[2], low[3]))

    # drain up on metal3 over the gate a bar and the drain bar
    centre = (drain[0] + drain[2]) / 2
    high = (drain[0], drain[3] - 1.2, drain[2], drain[3])
    sketch.cuts("via1", dev.grow(high, -dev.VIA1_ENC, -dev.VIA1_END), dev.VIA1, dev.VIA1_SPACE)
    pad = sketch.rect("met2", (centre - 0.185, high[1], centre + 0.185, high[3]))
    sketch.rect("via2", (centre - 0.1, pad[3] - 0.285, centre + 0.1, pad[3] - 0.085))
    top_bar = row["drain"]
    contact_y = top_bar[3] + 0.6
    riser = sketch.rect("met3", (centre - 0.2, pad[3] - 0.37, centre + 0.2, drain_top))

    # gate poly up past the drain bar to its contact
    gate_x = x0 + dev.SD_END
    sketch.rect("poly", (gate_x, slot[1] - dev.POLY_ENDCAP, gate_x + l, contact_y + dev.STRAP))
    cover = dev.poly_contacts(sketch, (gate_x, contact_y, gate_x + l, contact_y + dev.STRAP))
    link = sketch.rect("met1", (cover[0], cover[1], centre + 0.3, cover[3]))
    hub = (centre - 0.2, link[1] - 0.05, centre + 0.3, link[3] + 0.3)
    sketch.rect("met1", hub)
    sketch.rect("met2", hub)
    sketch.cuts("via1", dev.grow(hub, -dev.VIA1_END), dev.VIA1, dev.VIA1_SPACE)
    move = sketch.place(cell, origin)
    return move(hub), move(riser)


def vb5_cascode(cell, hub, riser, size, b_riser):
    """The replica's cascode MC5 above its hub: source on the drain riser, drain
    to the VB5 stack at the hub's left, gate on metal3 to B's riser.

    Returns the VB5 stack, metal2 to metal5.
    """
    nf = int(size["nf"])
    shape = dev.mos(gdstk.Cell("probe"), "n", size["w"], size["l"], nf)
    source = shape.terminals["source"][1]
    centre = (riser[0] + riser[2]) / 2
    origin = (dev.snap(centre - (source[0] + source[2]) / 2), dev.snap(riser[3] - source[3]))
    cascode = dev.mos(cell, "n", size["w"], size["l"], nf, origin=origin)
    source, drain, gate = (cascode.terminals[key][1] for key in ("source", "drain", "gate"))

    # source down onto the riser
    dev.stack(cell, source, "met1", "met3")

    # VB5: hub out to the left on metal2, then a stack to metal5 for the line
    stack = dev.stack(cell, (hub[0] - 3.4, hub[3] + 1.0, hub[0] - 1.8, hub[3] + 2.6), "met2", "met5")
    dev.rect(cell, "met2", (stack[0], hub[1], hub[2], hub[3]))
    dev.rect(cell, "met2", (stack[0], hub[1], stack[0] + 0.6, stack[3]))

    # drain up and over to the stack's column on metal2
    lane = (stack[0], stack[0] + 0.6)
    dev.rect(cell, "met2", (lane[0], drain[1], drain[2], drain[3]))
    dev.rect(cell, "met2", (lane[0], stack[1], lane[1], drain[3]))

    # gate out to the right on metal1, then metal3 to B
    land = (gate[2] + 1.0, gate[1], gate[2] + 1.8, gate[3])
    dev.rect(cell, "met1", (gate[0], gate[1], land[2], gate[3]))
    land = dev.stack(cell, (land[0], land[1] - 0.15, land[2], land[3] + 0.15), "met1", "met3")
    dev.rect(cell, "met3", (land[0], land[1], b_riser[2], land[3]))
    return stack


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def draw(library):
    cell = library.new_cell("allband_core")
    sizes = dev.parse(NETLIST)
    bias_sizes = dev.parse(BIAS_NETLIST)

    inv = allband_inv.draw(library)
    cg = allband_cg.draw(library)
    comb = allband_comb.draw(library)
    decap = allband_decap.draw(library)
    bias = allband_bias.draw(library)
    inv_ports, cg_ports, comb_ports, decap_ports, bias_ports = (
        block.ports for block in (inv, cg, comb, decap, bias))

    inv_box, cg_box, comb_box, decap_box = inv.box(), cg.box(), comb.box(), decap.box()
    # The CG stage's slot is wider than its cell, whose lower right under C_G1
    # is empty; the tie ring and the combiner are placed from the slot.
    cg_box = (cg_box[0], cg_box[1], max(cg_box[2], CG_SLOT_WIDTH), cg_box[3])
    cin, cout = sizes["xcin"], sizes["xcout"]
    enc = dev.CAPM_MET3_ENC

    # columns
    cin_x = MARGIN
    middle_x = dev.snap(cin_x + cin["w"] + 2 * enc + GAP_A)
    inv_y = MARGIN + BIAS_H + BIAS_GAP
    cg_y = dev.snap(inv_y + inv_box[3] + GAP_ROWS)
    band_y = dev.snap(cg_y + cg_box[3])
    top = dev.snap(band_y + TOP_BAND)
    decap_height = decap_box[2] - decap_box[0]
    height = dev.snap(max(top, MARGIN + decap_height + 3.0 + cin["l"] + 2 * enc) + MARGIN)
    top = height - MARGIN
    band_y = dev.snap(top - TOP_BAND)
    cg_y = dev.snap(band_y - cg_box[3])
    cout_x = dev.snap(middle_x + inv_box[2] + GAP_B)
    width = dev.snap(cout_x + cout["w"] + 2 * enc + MARGIN)

    # blocks
    place(cell, inv, (middle_x, inv_y))
    place(cell, cg, (middle_x, cg_y))
    comb_x = dev.snap(middle_x + cg_box[2] + COMB_GAP)
    comb_y = dev.snap(band_y - comb_box[3])
    place(cell, comb, (comb_x, comb_y))
    decap_origin = (dev.snap(MARGIN - decap_box[1]), dev.snap(MARGIN + decap_box[2]))
    place(cell, decap, decap_origin, rotation=270)

    def port(ports, name, origin, rotation=0):
        layer, box = ports[name]
        return layer, moved(box, origin, rotation)

    # coupling capacitors
    cin_cap = dev.cap_mim(cell, cin["w"], cin["l"], origin=(cin_x + enc, top - enc - cin["l"]))
    cout_y = dev.snap(comb_y + comb_box[1] - PLATE_GAP - enc - cout["l"])
    cout_cap = dev.cap_mim(cell, cout["w"], cout["l"], origin=(cout_x + enc, cout_y))
    cin_top, cin_bottom = cin_cap.terminals["top"][1], cin_cap.terminals["bottom"][1]
    cout_top, cout_bottom = cout_cap.terminals["top"][1], cout_cap.terminals["bottom"][1]

    # ------------------------------------------------------------------------
    # Supply rings
    # ------------------------------------------------------------------------
    rings = {}
    for net, inset in (("VSS", EDGE), ("VDD", EDGE + RING + RING_GAP)):
        outer = (inset, inset, width - inset, height - inset)
        inner = dev.grow(outer, -RING)
        for box in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                    (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])):
            dev.rect(cell, "met5", box)
        rings[net] = (outer, inner)

    def ring_band(net, side):
        outer, inner = rings[net]
        return {"bottom": (outer[1], inner[1]), "top": (inner[3], outer[3]),
                "left": (outer[0], inner[0]), "right": (inner[2], outer[2])}[side]

    def tie_vertical(net, x0, x1, y_from, side, layer):
        """Strap on ``layer`` from y_from to the ring side, with a stack up to metal5 there."""
        low, high = ring_band(net, side)
        if side == "top":
            dev.rect(cell, layer, (x0, y_from, x1, high))
        else:
            dev.rect(cell, layer, (x0, low, x1, y_from))
        dev.stack(cell, (x0, low, x1, high), layer, "met5")

    def tie_horizontal(net, y0, y1, x_from, side, layer):
        low, high = ring_band(net, side)
        if side == "right":
            dev.rect(cell, layer, (x_from, y0, high, y1))
        else:
            dev.rect(cell, layer, (low, y0, x_from, y1))
        dev.stack(cell, (low, y0, high, y1), layer, "met5")

    # ------------------------------------------------------------------------
    # Node A: C_IN top plate to the inverter and to M1's source
    # ------------------------------------------------------------------------
    _, inv_a = port(inv_ports, "A", (middle_x, inv_y))
    dev.rect(cell, "met4", (cin_top[2] - 2.0, inv_a[1], inv_a[2], inv_a[3]))
    _, cg_a = port(cg_ports, "A", (middle_x, cg_y))
    lane = (cin_bottom[2] + 1.3, cin_bottom[2] + 3.3)
    a_stack = dev.stack(cell, (lane[0], cg_a[1] + 4.0, lane[1], cg_a[3]), "met2", "met4")
    dev.rect(cell, "met2", (lane[0], a_stack[1], cg_a[2], a_stack[3]))
    a_strap = dev.rect(cell, "met4", (cin_top[2] - 2.0, a_stack[1], a_stack[2], a_stack[3]))
    dev.label(cell, "A", "met4", a_strap)

    # RFIN on the bottom plate, out to the left edge
    rfin = dev.rect(cell, "met3", (0, cin_bottom[1] + 20.0, cin_bottom[0] + 1.0, cin_bottom[1] + 40.0))
    dev.label(cell, "RFIN", "met3", (0, rfin[1], 1.0, rfin[3]))

    # ------------------------------------------------------------------------
    # Top band: X, C, B, P and RD
    # ------------------------------------------------------------------------
    # The riser climbs over the CG stage's left side, clear of C_G1's top plate
    # (g1) and of the B and P resistors.
    _, inv_x = port(inv_ports, "X", (middle_x, inv_y))
    riser_x = (middle_x + 11.2, middle_x + 11.2 + dev.MET5_WIDTH)
    dev.stack(cell, inv_x, "met3", "met4")
    dev.rect(cell, "met4", (riser_x[0], inv_x[1], inv_x[2], inv_x[3]))
    dev.stack(cell, (riser_x[0], inv_x[1], riser_x[1], inv_x[3]), "met4", "met5")
    dev.rect(cell, "met5", (riser_x[0], inv_x[1], riser_x[1], band_y + 5.6))
    x_drop = dev.stack(cell, (riser_x[0], band_y + 3.6, riser_x[1], band_y + 5.6), "met4", "met5")
    dev.rect(cell, "met4", (riser_x[0], x_drop[1], inv_x[2], x_drop[3]))
    x_lead = dev.rect(cell, "met4", (inv_x[0], x_drop[1], inv_x[2], height))
    dev.label(cell, "X", "met4", (x_lead[0], height - 1.0, x_lead[2], height))

    # RD across the band, plus head to X and minus head to C
    rd = sizes["xrd"]
    head = dev.RES_SLOT_LENGTH + dev.RES_SLOT_BORDER
    rd_x = dev.snap(inv_x[2] + 1.2 + rd["l"] + head)
    rd_res = dev.res_high_po(cell, rd["w"], rd["l"], origin=(rd_x, band_y + 1.6), rotation=90)
    plus, minus = rd_res.terminals["plus"][1], rd_res.terminals["minus"][1]
    x_foot = dev.stack(cell, (plus[0], plus[1], plus[2], plus[3]), "met1", "met4")
    dev.rect(cell, "met4", (inv_x[0], x_foot[1], x_foot[2], x_foot[3]))

    _, cg_c = port(cg_ports, "C", (middle_x, cg_y))
    c_tab = dev.rect(cell, "met3", (minus[0], cg_c[3] - 0.5, cg_c[2] - 1.0, height))
    dev.stack(cell, (minus[0], minus[1], minus[2], minus[3]), "met1", "met3")
    dev.label(cell, "C", "met3", (c_tab[0], height - 1.0, c_tab[2], height))
    _, comb_c = port(comb_ports, "C", (comb_x, comb_y))
    c_link = dev.stack(cell, (c_tab[2] - 2.0, band_y + 5.2, c_tab[2], band_y + 7.0), "met3", "met4")
    dev.rect(cell, "met4", (c_link[0], c_link[1], comb_c[2], c_link[3]))
    dev.rect(cell, "met4", (comb_c[0], comb_c[1], comb_c[2], c_link[3]))

    # P and B leave on metal2 above the CG stage's VSS rail
    _, cg_p = port(cg_ports, "P", (middle_x, cg_y))
    _, cg_b = port(cg_ports, "B", (middle_x, cg_y))
    leads = {}
    for name, box in (("P", cg_p), ("B", cg_b)):
        dev.rect(cell, "met1", (box[0], box[1], box[2], band_y + 1.3))
        via = dev.stack(cell, (box[0] + 0.5, band_y + 0.4, box[2] - 0.5, band_y + 1.3), "met1", "met2")
        leads[name] = dev.rect(cell, "met2", (box[0] + 0.5, via[1], box[2] - 0.5, height))
        dev.label(cell, name, "met2", (leads[name][0], height - 1.0, leads[name][2], height))
    _, comb_b = port(comb_ports, "B", (comb_x, comb_y))
    b_run = dev.rect(cell, "met2", (leads["B"][0], band_y + 0.4, comb_b[2] + 0.2, band_y + 1.3))
    dev.stack(cell, (comb_b[0], b_run[1], comb_b[2] + 0.2, b_run[3]), "met2", "met3")
    dev.rect(cell, "met3", (comb_b[0], comb_b[1], comb_b[2], b_run[3]))

    # ------------------------------------------------------------------------
    # OUT and RFOUT
    # ------------------------------------------------------------------------
    _, comb_out = port(comb_ports, "OUT", (comb_x, comb_y))
    out_x = (comb_out[2] + 0.6, comb_out[2] + 2.4)
    dev.rect(cell, "met2", (comb_out[0], comb_out[1], out_x[1], comb_out[3]))
    out_stack = dev.stack(cell, (out_x[0], comb_out[1] - 0.5, out_x[1], comb_out[3]), "met2", "met3")
    out_lead = dev.rect(cell, "met3", (out_x[0], cout_bottom[3] - 1.0, out_x[1], out_stack[3]))
    dev.label(cell, "OUT", "met3", (out_lead[0], out_stack[1], out_lead[2], out_stack[3]))
    rfout = dev.rect(cell, "met4", (cout_top[2] - 2.0, cout_top[1] + 90.0, width, cout_top[1] + 110.0))
    dev.label(cell, "RFOUT", "met4", (width - 1.0, rfout[1], width, rfout[3]))

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    # inverter: VSS from M3's tap bar and VDD from M4's, up over the CG stage
    vss_layer, inv_vss = port(inv_ports, "VSS", (middle_x, inv_y))
    vdd_layer, inv_vdd = port(inv_ports, "VDD", (middle_x, inv_y))
    vss_x = (inv_vss[0] + 1.0, inv_vss[0] + 1.0 + STRAP)
    dev.stack(cell, (vss_x[0], inv_vss[1], vss_x[1], inv_vss[3]), vss_layer, "met4")
    vss_middle = (inv_vss[1] + inv_vss[3]) / 2
    vss_pad = dev.rect(cell, "met4", (vss_x[0], vss_middle - 0.75, vss_x[1], vss_middle + 0.75))
    dev.stack(cell, vss_pad, "met4", "met5")
    vdd_x = (inv_vdd[2] - 1.0 - STRAP, inv_vdd[2] - 1.0)
    dev.stack(cell, (vdd_x[0], inv_vdd[1], vdd_x[1], inv_vdd[3]), vdd_layer, "met4")
    vdd_pad = dev.rect(cell, "met4", (vdd_x[0], inv_vdd[1], vdd_x[1], inv_vdd[1] + 2.2))
    dev.stack(cell, (vdd_x[0], vdd_pad[3] - 1.6, vdd_x[1], vdd_pad[3]), "met4", "met5")

    vdd_low, vdd_high = ring_band("VDD", "top")
    vss_low, vss_high = ring_band("VSS", "top")
    dev.rect(cell, "met5", (vdd_x[0], vdd_pad[3] - 1.6, vdd_x[1], vdd_high))
    dev.rect(cell, "met5", (vss_x[0], vss_pad[1], vss_x[1], vdd_low - 2.0))
    dev.stack(cell, (vss_x[0], vdd_low - 3.6, vss_x[1], vdd_low - 2.0), "met4", "met5")
    dev.rect(cell, "met4", (vss_x[0], vdd_low - 3.6, vss_x[1], vss_high))
    dev.stack(cell, (vss_x[0], vss_low, vss_x[1], vss_high), "met4", "met5")

    # CG stage: VSS down into the row gap to the inverter's riser, from the
    # spine end of the block's VSS strap; VDD up to the ring
    _, cg_vss = port(cg_ports, "VSS", (middle_x, cg_y))
    spine = (cg_vss[2] - 0.5, cg_vss[2])
    gap_y = (cg_y - GAP_ROWS + 1.0, cg_y - GAP_ROWS + 2.6)
    dev.rect(cell, "met1", (spine[0], gap_y[0], spine[1], cg_vss[3]))
    dev.rect(cell, "met1", (spine[0], gap_y[0], vss_x[1], gap_y[1]))
    dev.stack(cell, (vss_x[0], gap_y[0], vss_x[1], gap_y[1]), "met1", "met5")

    _, cg_vdd = port(cg_ports, "VDD", (middle_x, cg_y))
    dev.stack(cell, (cg_vdd[0], cg_vdd[1], cg_vdd[2], cg_vdd[1] + 1.0), "met2", "met3")
    dev.rect(cell, "met3", (cg_vdd[0], cg_vdd[1], cg_vdd[2], vdd_low))
    dev.stack(cell, (cg_vdd[0] - 0.4, vdd_low, cg_vdd[2] + 0.4, vdd_high), "met3", "met5")

    # combiner: VDD up to the ring, VSS across to the right side of the ring
    _, comb_vdd = port(comb_ports, "VDD", (comb_x, comb_y))
    dev.stack(cell, comb_vdd, "met2", "met3")
    dev.rect(cell, "met3", (comb_vdd[0], comb_vdd[1], comb_vdd[0] + 1.2, vdd_low))
    dev.stack(cell, (comb_vdd[0] - 0.2, vdd_low, comb_vdd[0] + 1.4, vdd_high), "met3", "met5")
    _, comb_vss = port(comb_ports, "VSS", (comb_x, comb_y))
    vss_pad_x = dev.snap(out_x[1] + 3.0)
    dev.rect(cell, "met1", (comb_vss[2] - 1.0, comb_vss[1], vss_pad_x + STRAP, comb_vss[3]))
    pad = dev.stack(cell, (vss_pad_x, comb_vss[1], vss_pad_x + STRAP, comb_vss[1] + 2.0), "met1", "met5")
    right_low, right_high = ring_band("VDD", "right")
    dev.rect(cell, "met5", (pad[0], pad[1], right_low - 2.0, pad[3]))
    dev.stack(cell, (right_low - 3.6, pad[1], right_low - 2.0, pad[3]), "met4", "met5")
    tie_horizontal("VSS", pad[1], pad[3], right_low - 3.6, "right", "met4")

    # decoupling: VSS spine to the bottom of the ring, VDD spine to its left side
    _, decap_vss = port(decap_ports, "VSS", decap_origin, 270)
    _, decap_vdd = port(decap_ports, "VDD", decap_origin, 270)
    step = (decap_vss[2] - decap_vss[0] - 8.0) / 5
    for index in range(6):
        x = dev.snap(decap_vss[0] + 2.0 + index * step)
        tie_vertical("VSS", x, x + 4.0, decap_vss[1], "bottom", "met2")
    tie_horizontal("VDD", decap_vdd[1], decap_vdd[3], decap_vdd[0], "left", "met2")

    # ------------------------------------------------------------------------
    # Substrate ties round the inverter and the CG stage
    # ------------------------------------------------------------------------
    # Both rings reach VSS through the CG stage's spine in the row gap. The CG
    # ring's top side has no metal1 from the B lead on, because the B run lies
    # right over it and would gain about 7 fF.
    inv_extent = moved(inv_box, (middle_x, inv_y))
    tie_ring(cell, (inv_extent[0] - 0.9, inv_extent[1] - 0.9, inv_extent[2] + 0.9, inv_extent[3] + 1.015))
    cg_extent = moved(cg_box, (middle_x, cg_y))
    cg_ring = (cg_extent[0] - 0.9, cg_extent[1] - 0.9, cg_extent[2] + 0.9, cg_extent[3] + 0.91)
    crossings = [(leads["P"][0] - 0.8, leads["P"][2] + 0.8), (leads["B"][0] - 0.8, cg_ring[2])]
    tie_ring(cell, cg_ring, crossings)

    # ------------------------------------------------------------------------
    # Bias replicas
    # ------------------------------------------------------------------------
    slot = moved(inv.slots["replica"], (middle_x, inv_y))
    vbn_top = dev.snap(inv_y + inv_box[3] + 2.4)
    vbn_riser = vbn_replica(cell, slot, bias_sizes["xm3r"], vbn_top)
    channel = dev.snap(middle_x + inv_box[2])
    vbn_run = dev.rect(cell, "met3", (vbn_riser[0], vbn_top - 1.0, channel + 2.2, vbn_top))
    vbn_down = dev.rect(cell, "met3", (channel + 1.4, MARGIN + BIAS_H - 1.0, channel + 2.2, vbn_run[3]))

    cascode_size = sizes["xmc5"]
    drain_top = dev.snap(comb.slots["drain"][3] + 6.2)
    hub, riser = vb5_replica(cell, (comb_x, comb_y), comb.slots, sizes["xm5r"], drain_top)
    _, comb_b = port(comb_ports, "B", (comb_x, comb_y))
    vb5_stack = vb5_cascode(cell, hub, riser, cascode_size, comb_b)
    _, comb_vb5 = port(comb_ports, "VB5", (comb_x, comb_y))
    vb5_left = dev.stack(cell, (comb_x - 2.8, vb5_stack[1], comb_x - 1.2, vb5_stack[3]), "met2", "met5")
    dev.rect(cell, "met5", (vb5_left[0], vb5_stack[1], vb5_stack[2], vb5_stack[3]))
    vb5_spine = dev.rect(cell, "met2", (comb_x - 2.8, comb_vb5[1], comb_vb5[2], comb_vb5[1] + 1.0))
    dev.rect(cell, "met2", (comb_x - 2.8, vb5_spine[1], comb_x - 2.2, vb5_left[3]))
    vb5_drop = dev.rect(cell, "met2", (comb_x - 2.8, cg_y - 2.0, comb_x - 2.2, vb5_spine[3]))
    dev.rect(cell, "met2", (vb5_drop[0], cg_y - 2.0, channel + 3.6, cg_y - 1.4))
    dev.rect(cell, "met2", (channel + 3.0, MARGIN + BIAS_H + 3.2, channel + 3.6, cg_y - 1.4))

    # ------------------------------------------------------------------------
    # MODE: CG stage's S1 gate and the combiner's switch gates, to the bottom edge
    # ------------------------------------------------------------------------
    _, comb_mode = port(comb_ports, "MODE", (comb_x, comb_y))
    mode_pad = dev.rect(cell, "met1", (comb_mode[2] - 0.5, comb_mode[1], out_x[1] + 2.6, comb_mode[3]))
    mode_stack = dev.stack(cell, (out_x[1] + 1.0, comb_mode[1] - 0.6, out_x[1] + 2.6, comb_mode[3] + 1.1),
                            "met1", "met5")
    mode_x = (channel + 3.8, channel + 5.4)
    dev.rect(cell, "met5", (mode_x[0], mode_stack[1], mode_stack[2], mode_stack[3]))
    dev.rect(cell, "met5", (mode_x[0], MARGIN + BIAS_H - 1.0, mode_x[1], mode_stack[3]))
    mode_foot = dev.stack(cell, (mode_x[0], MARGIN + BIAS_H - 2.6, mode_x[1], MARGIN + BIAS_H - 1.0), "met2", "met5")

    _, cg_mode = port(cg_ports, "MODE", (middle_x, cg_y))
    decap_end = moved(decap_box, decap_origin, 270)[2]
    mode_lane = (decap_end + 0.8, decap_end + 1.4)
    dev.rect(cell, "met1", (cg_mode[0] - 2.5, cg_mode[1], cg_mode[0] + 0.3, cg_mode[3]))
    stub = dev.stack(cell, (cg_mode[0] - 2.5, cg_mode[1] - 0.1, cg_mode[0] - 1.7, cg_mode[3] + 0.1), "met1", "met2")
    dev.rect(cell, "met2", (mode_lane[0], stub[1], stub[2], stub[3]))
    mode_bus = (MARGIN + BIAS_H + 0.4, MARGIN + BIAS_H + 1.0)
    mode_pin = dev.rect(cell, "met2", (mode_lane[0], 0, mode_lane[1], stub[3]))
    dev.rect(cell, "met2", (mode_lane[0], mode_bus[0], mode_foot[2], mode_bus[1]))
    dev.rect(cell, "met2", (mode_foot[0], mode_foot[1], mode_foot[2], mode_bus[1]))
    dev.label(cell, "MODE", "met2", (mode_lane[0], 0, mode_lane[1], 1.0))

    # VBN: the inverter's port joins the replica's run along the top of the bias strip
    _, inv_vbn = port(inv_ports, "VBN", (middle_x, inv_y))
    vbn_lane = (mode_lane[1] + 1.0, mode_lane[1] + 2.0)
    vbn_tap = dev.stack(cell, (inv_vbn[0], inv_vbn[1] + 0.1, inv_vbn[0] + 0.8, inv_vbn[1] + 1.0), "met1", "met2")
    dev.rect(cell, "met2", (vbn_lane[0], vbn_tap[1], vbn_tap[2], vbn_tap[3]))
    vbn_bus = (MARGIN + BIAS_H + 1.6, MARGIN + BIAS_H + 2.6)
    dev.rect(cell, "met2", (vbn_lane[0], vbn_bus[0], vbn_lane[1], vbn_tap[3]))
    dev.stack(cell, (vbn_lane[0], vbn_bus[0], vbn_lane[1], vbn_bus[1]), "met2", "met3")
    dev.rect(cell, "met3", (vbn_lane[0], vbn_bus[0], vbn_down[2], vbn_bus[1]))
    dev.label(cell, "VBN", "met3", (vbn_lane[0], vbn_bus[0], vbn_lane[1], vbn_bus[1]))

    # ------------------------------------------------------------------------
    # Bias generator under C_OUT
    # ------------------------------------------------------------------------
    bias_origin = (cout_x, MARGIN - bias.box()[1])
    bias_extent = place(cell, bias, bias_origin)

    # MODE down from its riser's foot to the LG sink's switch, on metal2
    _, bias_mode = port(bias_ports, "MODE", bias_origin)
    dev.rect(cell, "met2", (mode_foot[0], bias_mode[1], mode_foot[0] + 0.6, mode_foot[1] + 0.5))
    dev.rect(cell, "met2", (mode_foot[0], bias_mode[1], bias_mode[0] + 0.6, bias_mode[3]))
    dev.stack(cell, (bias_mode[0], bias_mode[1], bias_mode[0] + 0.6, bias_mode[3]), "met1", "met2")

    # VB5 on metal3 to its line in the channel, VBN on metal4 to the riser
    _, bias_vb5 = port(bias_ports, "VB5", bias_origin)
    vb5_y = (bias_extent[3] + 2.0, bias_extent[3] + 3.0)
    dev.rect(cell, "met4", (bias_vb5[0], bias_vb5[1], bias_vb5[2], vb5_y[1]))
    dev.stack(cell, (bias_vb5[0], vb5_y[0], bias_vb5[2], vb5_y[1]), "met3", "met4")
    dev.rect(cell, "met3", (channel + 3.0, vb5_y[0], bias_vb5[2], vb5_y[1]))
    dev.stack(cell, (channel + 3.0, vb5_y[0], channel + 3.6, vb5_y[1]), "met2", "met3")
    dev.rect(cell, "met2", (channel + 3.0, MARGIN + BIAS_H + 3.2, channel + 3.6, vb5_y[1]))

    _, bias_vbn = port(bias_ports, "VBN", bias_origin)
    vbn_y = (bias_extent[3] + 5.0, bias_extent[3] + 6.5)
    dev.rect(cell, "met4", (bias_vbn[0], bias_vbn[1], bias_vbn[2], vbn_y[1]))
    dev.rect(cell, "met4", (vbn_down[0], vbn_y[0], bias_vbn[2], vbn_y[1]))
    dev.stack(cell, (vbn_down[0], vbn_y[0], vbn_down[2], vbn_y[1]), "met3", "met4")

    # VG1 from the R_G1 foot along the row gap on metal4 and down the right channel,
    # away from C_OUT's bottom plate (OUT)
    gap_track = (cg_y - 1.1, cg_y - 0.2)
    _, cg_vg1 = port(cg_ports, "VG1", (middle_x, cg_y))
    vg1_x = ((cg_vg1[0] + cg_vg1[2]) / 2 - 0.5, (cg_vg1[0] + cg_vg1[2]) / 2 + 0.5)
    dev.rect(cell, "met2", (cg_vg1[0], gap_track[0], cg_vg1[2], cg_vg1[1] + 0.5))
    dev.stack(cell, (vg1_x[0], gap_track[0], vg1_x[1], gap_track[1]), "met2", "met4")
    vg1_lane = (channel + 2.3, channel + 3.3)
    dev.rect(cell, "met4", (vg1_x[0], gap_track[0], vg1_lane[1], gap_track[1]))
    _, bias_vg1 = port(bias_ports, "VG1", bias_origin)
    vg1_y = (bias_extent[3] + 7.2, bias_extent[3] + 8.2)
    dev.rect(cell, "met4", (vg1_lane[0], vg1_y[0], vg1_lane[1], gap_track[1]))
    dev.rect(cell, "met4", (vg1_lane[0], vg1_y[0], bias_vg1[2], vg1_y[1]))
    dev.rect(cell, "met4", (bias_vg1[0], bias_vg1[1], bias_vg1[2], vg1_y[1]))

    # VCAS from the M2 landing down the left channel, under the inverter and up the right
    # channel on metal2. The turn to metal2 stays clear of C_BN, because Magic keeps
    # metal3 1.2 um from a foreign MIM bottom plate.
    _, cg_vcas = port(cg_ports, "VCAS", (middle_x, cg_y))
    left_lane = (middle_x - 2.58, middle_x - 1.58)
    right_lane = (cout_x - 1.3, cout_x - 0.3)
    turn_y = vbn_bus[1] + 0.4
    dev.rect(cell, "met3", (left_lane[0], cg_vcas[1], cg_vcas[0] + 1.0, cg_vcas[3]))

    # cross the inverter's A strap on metal2
    under_a = (inv_a[1] - 6.0, inv_a[3] + 6.0)
    dev.rect(cell, "met3", (left_lane[0], under_a[1] - 1.0, left_lane[1], cg_vcas[3]))
    dev.stack(cell, (left_lane[0], under_a[1] - 1.0, left_lane[1], under_a[1]), "met2", "met3")
    dev.rect(cell, "met2", (left_lane[0], under_a[0], left_lane[1], under_a[1]))
    dev.stack(cell, (left_lane[0], under_a[0], left_lane[1], under_a[0] + 1.0), "met2", "met3")
    dev.rect(cell, "met3", (left_lane[0], turn_y, left_lane[1], under_a[0] + 1.0))

    # under the inverter on metal4, up the right channel on metal2
    dev.stack(cell, (left_lane[0], turn_y, left_lane[1], turn_y + 1.0), "met3", "met4")
    under = (bias_origin[1] + 26.4, bias_origin[1] + 27.4)
    dev.rect(cell, "met4", (left_lane[0], under[0], left_lane[1], turn_y + 1.0))
    dev.rect(cell, "met4", (left_lane[0], under[0], right_lane[1], under[1]))
    dev.stack(cell, (right_lane[0], under[0], right_lane[1], under[1]), "met2", "met4")
    _, bias_vcas = port(bias_ports, "VCAS", bias_origin)
    vcas_y = (bias_extent[3] + 9.7, bias_extent[3] + 10.7)
    dev.rect(cell, "met2", (right_lane[0], under[0], right_lane[1], vcas_y[1]))
    dev.rect(cell, "met2", (right_lane[0], vcas_y[0], bias_vcas[2], vcas_y[1]))
    dev.stack(cell, (bias_vcas[0], vcas_y[0], bias_vcas[2], vcas_y[1]), "met2", "met4")
    dev.rect(cell, "met4", (bias_vcas[0], bias_vcas[1], bias_vcas[2], vcas_y[1]))

    # S1R from the CG stage down the left channel, on metal2 under the inverter's
    # A strap as VCAS, and along the foot of the core to the bias block. The run
    # is 1.8 um wide, because M1R's current returns in it.
    _, cg_s1r = port(cg_ports, "S1R", (middle_x, cg_y))
    _, bias_s1r = port(bias_ports, "S1R", bias_origin)
    s1r_lane = (mode_lane[1] + 0.15, mode_lane[1] + 1.95)
    dev.rect(cell, "met4", (s1r_lane[0], cg_s1r[1], cg_s1r[0] + 1.0, cg_s1r[3]))
    dev.rect(cell, "met4", (s1r_lane[0], under_a[1] - 1.0, s1r_lane[1], cg_s1r[3]))
    dev.stack(cell, (s1r_lane[0], under_a[1] - 1.0, s1r_lane[1], under_a[1]), "met2", "met4")
    dev.rect(cell, "met2", (s1r_lane[0], under_a[0], s1r_lane[1], under_a[1]))
    dev.stack(cell, (s1r_lane[0], under_a[0], s1r_lane[1], under_a[0] + 1.0), "met2", "met4")
    dev.rect(cell, "met4", (s1r_lane[0], bias_s1r[1], s1r_lane[1], under_a[0] + 1.0))
    dev.rect(cell, "met4", (s1r_lane[0], bias_s1r[1], bias_s1r[0] + 2.0, bias_s1r[3]))
    dev.stack(cell, (bias_s1r[0], bias_s1r[1], bias_s1r[0] + 2.0, bias_s1r[3]), "met3", "met4")

    # VDD: pfet row tap down to the ring
    _, bias_vdd = port(bias_ports, "VDD", bias_origin)
    for index in range(3):
        x = dev.snap(bias_vdd[0] + 10.0 + index * 20.0)
        dev.stack(cell, (x, bias_vdd[1], x + 2.0, bias_vdd[3] + 0.6), "met1", "met2")
        tie_vertical("VDD", x, x + 2.0, bias_vdd[1], "bottom", "met2")

    # IREF straight down to the bottom edge
    _, bias_iref = port(bias_ports, "IREF", bias_origin)
    iref = dev.rect(cell, "met3", (bias_iref[0], 0, bias_iref[2], bias_iref[1] + 1.0))
    dev.label(cell, "IREF", "met3", (iref[0], 0, iref[2], 1.0))

    # VSS on the merged capacitor plate, across to the right side of the ring
    plate_y = (bias_origin[1] + 40.0, bias_origin[1] + 50.0)
    right_low, _ = ring_band("VDD", "right")
    dev.rect(cell, "met3", (bias_extent[2] - 16.0, plate_y[0], right_low - 3.6, plate_y[1]))
    dev.stack(cell, (right_low - 3.6, plate_y[0], right_low - 2.0, plate_y[1]), "met3", "met4")
    tie_horizontal("VSS", plate_y[0], plate_y[1], right_low - 3.6, "right", "met4")

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    vss = (EDGE, EDGE, width - EDGE, EDGE + RING)
    vdd = dev.grow(vss, -(RING + RING_GAP))
    vdd = (vdd[0], vdd[1], vdd[2], vdd[1] + RING)
    dev.label(cell, "VSS", "met5", vss)
    dev.label(cell, "VDD", "met5", vdd)
    dev.label(cell, "OUT", "met3", out_lead)

    # drawn gates by their instance path in the core
    instances = {params["model"]: name for name, params in sizes.items()}
    gates = {f"{instances[block.cell.name]}.{device}": drawn
             for block in (inv, cg, comb, decap, bias) for device, drawn in block.gates.items()}
    ports = {"RFIN": ("met3", rfin), "RFOUT": ("met4", rfout), "MODE": ("met2", mode_pin), "IREF": ("met3", iref),
             "X": ("met4", x_lead), "C": ("met3", c_tab), "B": ("met2", leads["B"]), "P": ("met2", leads["P"]),
             "VDD": ("met5", vdd), "VSS": ("met5", vss)}
    return dev.Block(cell, ports, gates=gates)


def main():
    dev.write_cell(draw, "allband_core")


if __name__ == "__main__":
    main()
