#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# allband_comb.py    CS/SF combiner block layout
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/allband_comb.py

Writes build/gds/allband_comb.gds. Sizes are read from
circuit/allband_comb.spice.
"""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuit" / "allband_comb.spice"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
SLOT        = 1.26    # diffusion gap for the replica finger (0.72 plus difftap.3 twice)
LANDING     = 0.90    # via stack beside a gate bar
RES_GAP     = 0.60
CAP_LEFT    = 4.40    # left edge of the gate capacitors' bottom plates
CAP_GAP     = 2.50    # capm to capm
FOOT        = 8.00    # bottom of the gate capacitors
BOTH_ENDS   = ("top", "bottom")


# ----------------------------------------------------------------------------
# Split pair
# ----------------------------------------------------------------------------
# Every finger is contacted at both ends on a poly head of its own, because
# the a and b fingers alternate and no strap can join either set. The heads
# stand in two levels on each side: a inner and b outer above the row, b
# inner and a outer below it, so both devices see the same runs.
HEAD_INNER = dev.STRAP_GAP + dev.POLY_LICON_ENC    # diffusion edge to an inner head's licon
HEAD_OUTER = 0.75                                  # to an outer head's licon, HEAD_SPACE clear of the inner heads


def head(sketch, centre, low, metal=True):
    """Poly head of one finger with its licon and li, and an mcon unless ``metal`` is off.

    The licon's lower edge is at ``low``; returns the li.
    """
    half = dev.LICON / 2
    licon = (centre - half, low, centre + half, low + dev.LICON)
    sketch.rect("poly", dev.grow(licon, dev.HEAD_POLY_ENC, dev.POLY_LICON_ENC))
    sketch.rect("licon", licon)
    if metal:
        sketch.rect("mcon", licon)
    return sketch.rect("li", dev.grow(licon, 0, dev.LI_LICON_ENC))


def pair_row(cell, w, l, nf, origin=(0, 0)):
    """Two nfets of nf fingers each, alternating in one row around a slot.

    Every finger is contacted at both ends. The a fingers meet on metal1
    bars above and below the row, tied beyond its left end, and the b
    fingers on bars tied beyond its right end. Drains join on a metal2 bar
    above the upper bars, sources on a metal2 bar below the lower ones, over
    a substrate tap. All bars run across the slot. Terminals gate_a and
    gate_b are landings on the ties.
    """
    assert nf % 2, "the split row needs an odd finger count per device"
    finger = dev.snap(w / nf)
    pitch = l + dev.SD_STRIP
    sketch = dev.Sketch()
    halves = (["dummy"] + ["a" if k % 2 == 0 else "b" for k in range(nf)],
              ["b" if k % 2 == 0 else "a" for k in range(nf)] + ["dummy"])
    levels = {("a", "top"): finger + HEAD_INNER, ("b", "top"): finger + HEAD_OUTER,
              ("b", "bottom"): -HEAD_INNER - dev.LICON, ("a", "bottom"): -HEAD_OUTER - dev.LICON}
    heads = {key: [] for key in levels}
    strips = {"source": [], "drain": []}
    x = 0.0
    slot = None
    for side, roles in enumerate(halves):
        count = len(roles)
        length = 2 * dev.SD_END + count * l + (count - 1) * dev.SD_STRIP
        diff = sketch.rect("diff", (x, 0, x + length, finger))
        sketch.rect("nsdm", dev.grow(diff, dev.IMPLANT_ENC))

        # strips, sources at both outer ends
        strip_li = []
        for index in range(count + 1):
            left = x + dev.DIFF_LICON_END if index == 0 else \
                x + dev.SD_END + (index - 1) * pitch + l + dev.LICON_GATE_SPACE
            if side == 0:
                role = "source" if index <= 1 or index % 2 else "drain"
            else:
                role = "source" if index >= count - 1 or index % 2 else "drain"
            column = sketch.cuts("licon", (left, dev.DIFF_LICON_END, left + dev.LICON, finger - dev.DIFF_LICON_END),
                                 dev.LICON, dev.LICON_SPACE)
            li = sketch.rect("li", dev.grow(column, 0, dev.LI_LICON_ENC))
            strip_li.append(li)
            cover = dev.li_to_met1(sketch, li)
            middle = (cover[0] + cover[2]) / 2
            half_width = dev.VIA1 / 2 + dev.VIA1_ENC
            strips[role].append(sketch.rect("met1", (middle - half_width, cover[1], middle + half_width, cover[3])))

        # gates with a head at each end; a dummy takes one inner head on li,
        # tied to the outer source strip beside it
        for index, role in enumerate(roles):
            gate = x + dev.SD_END + index * pitch
            centre = gate + l / 2
            if role == "dummy":
                end = "bottom" if side == 0 else "top"
                low = levels[("b" if side == 0 else "a", end)]
                strip = strip_li[0] if side == 0 else strip_li[-1]
                pad = head(sketch, centre, low, metal=False)
                sketch.rect("poly", (gate, min(-dev.POLY_ENDCAP, pad[1]), gate + l,
                                     max(finger + dev.POLY_ENDCAP, pad[3])))
                if side == 0:
                    sketch.rect("li", (strip[0], pad[1], pad[2], pad[3]))
                    sketch.rect("li", (strip[0], pad[3], strip[2], strip[1]))
                else:
                    sketch.rect("li", (pad[0], pad[1], strip[2], pad[3]))
                    sketch.rect("li", (strip[0], strip[3], strip[2], pad[1]))
                continue
            ends = [head(sketch, centre, levels[(role, end)]) for end in ("top", "bottom")]
            sketch.rect("poly", (gate, ends[1][1], gate + l, ends[0][3]))
            for end, li in zip(("top", "bottom"), ends):
                heads[(role, end)].append(li)
        if side == 0:
            slot = (x + length, x + length + SLOT)
        x += length + SLOT
    end = x - SLOT

    # NPC over both head levels on each side
    for low, high in ((levels[("a", "top")], levels[("b", "top")]), (levels[("a", "bottom")], levels[("b", "bottom")])):
        sketch.rect("npc", (0, low - dev.NPC_LICON_ENC, end, high + dev.LICON + dev.NPC_LICON_ENC))

    # gate bars over the mcons, and the ties beyond the row ends
    def bar(key, reach):
        lis = heads[key]
        y0 = levels[key] - dev.MET1_MCON_END
        left = min(li[0] for li in lis) - dev.MET1_MCON_END
        right = max(li[2] for li in lis) + dev.MET1_MCON_END
        left, right = (min(left, reach), right) if reach < 0 else (left, max(right, reach))
        return sketch.rect("met1", (left, y0, right, y0 + dev.LICON + 2 * dev.MET1_MCON_END))

    bars = {("a", side): bar(("a", side), -dev.TIE_REACH) for side in ("top", "bottom")}
    bars.update({("b", side): bar(("b", side), end + dev.TIE_REACH) for side in ("top", "bottom")})
    tie_a = sketch.rect("met1", (-dev.TIE_REACH, bars[("a", "bottom")][1], -dev.MET1_SPACE, bars[("a", "top")][3]))
    tie_b = sketch.rect("met1", (end + dev.MET1_SPACE, bars[("b", "bottom")][1], end + dev.TIE_REACH,
                                 bars[("b", "top")][3]))
    land_a = sketch.rect("met1", (tie_a[2] - LANDING, tie_a[3] - dev.BAR, tie_a[2], tie_a[3]))
    land_b = sketch.rect("met1", (tie_b[0], tie_b[1], tie_b[0] + LANDING, tie_b[1] + dev.BAR))

    # drain and source combs, their metal2 at opposite ends of the strips
    upper = max(box[3] for box in bars.values())
    lower = min(box[1] for box in bars.values())
    drain = dev.comb(sketch, strips["drain"], "met2", upper + dev.MET1_SPACE, upper + dev.MET1_SPACE + dev.BAR,
                     reach=dev.STRIP_REACH)
    source = dev.comb(sketch, strips["source"], "met2", lower - dev.MET1_SPACE - dev.BAR, lower - dev.MET1_SPACE,
                      reach=dev.STRIP_REACH)

    # substrate tap under the source bar
    tap_top = source[1] - dev.MET1_SPACE
    tap = dev.tap_bar(sketch, (0, tap_top - dev.TAP, end, tap_top), "p")
    box = (source[0], tap[1], source[2], source[3])
    sketch.rect("met1", box)
    sketch.rect("met2", box)
    sketch.cuts("via1", dev.grow(box, -dev.VIA1_END), dev.VIA1, dev.VIA1_SPACE)

    # gate as drawn: runs from the diffusion edge to the inner and outer heads
    inner = dev.STRAP_GAP
    outer = HEAD_OUTER - dev.POLY_LICON_ENC
    gates = {"a": dev.Gate(finger, l, nf, ("top", "bottom"), (inner, outer), (nf, nf), (nf, nf)),
             "b": dev.Gate(finger, l, nf, ("top", "bottom"), (outer, inner), (nf, nf), (nf, nf))}
    terminals = {"gate_a": ("met1", land_a), "gate_b": ("met1", land_b),
                 "drain": ("met2", drain), "source": ("met2", source),
                 "slot": ("diff", (slot[0], 0, slot[1], finger))}
    return dev.finish(sketch, cell, origin, 0, False, terminals, gates=gates)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
def draw(library, netlist=NETLIST, name="allband_comb"):
    """Adds the block's cell to ``library`` and returns its Block.

    Its slots are the pair row's replica slot and its source and drain bars,
    which the VB5 replica drawn at the level above reaches.
    """
    sizes = dev.parse(netlist)
    cell = library.new_cell(name)
    probe = gdstk.Cell("probe")
    ports = {}

    def nfet(key, origin, **options):
        size = sizes[key]
        return dev.mos(cell, "n", size["w"], size["l"], int(size["nf"]), origin=origin, **options)

    def shape(key, **options):
        size = sizes[key]
        return dev.mos(probe, "n", size["w"], size["l"], int(size["nf"]), **options).extent

    # gate capacitors, CG5B below CG5A
    ga, gb = sizes["xcg5a"], sizes["xcg5b"]
    capm_left = CAP_LEFT + dev.CAPM_MET3_ENC
    cap_b = dev.cap_mim(cell, gb["w"], gb["l"], origin=(capm_left, FOOT + dev.CAPM_MET3_ENC))
    cap_a = dev.cap_mim(cell, ga["w"], ga["l"], origin=(capm_left, cap_b.extent[3] - dev.CAPM_MET3_ENC + CAP_GAP))
    top = cap_a.extent[3]
    cap_right = cap_a.extent[2]

    # bias resistors, R5B left of R5A
    r5a, r5b = sizes["xr5a"], sizes["xr5b"]
    body = FOOT - 1.0
    res_b = dev.res_high_po(cell, r5b["w"], r5b["l"], origin=(1.2, body))
    res_a = dev.res_high_po(cell, r5a["w"], r5a["l"], origin=(1.2 + r5b["w"] + RES_GAP, body))
    a, b = res_b.extent, res_a.extent
    dev.rect(cell, "rpm", (a[2] - 0.1, max(a[1], b[1]), b[0] + 0.1, min(a[3], b[3])))

    # VB5: spine on the left edge, R5A foot, R5B head, pull-down gate
    spine = (0.0, 0.6)
    foot_a, head_b = res_a.terminals["minus"][1], res_b.terminals["plus"][1]
    middle = (foot_a[0] + foot_a[2]) / 2
    vb5_foot = dev.stack(cell, (middle - 0.25, foot_a[3] - 0.9, middle + 0.25, foot_a[3] - 0.35), "met1", "met2")
    middle = (head_b[0] + head_b[2]) / 2
    vb5_head = dev.stack(cell, (middle - 0.25, head_b[1] + 0.35, middle + 0.25, head_b[1] + 0.9), "met1", "met2")
    dev.rect(cell, "met2", (spine[0], vb5_foot[1], vb5_foot[2], vb5_foot[3]))
    dev.rect(cell, "met2", (spine[0], vb5_head[1], vb5_head[2], vb5_head[3]))

    # pull-down along the bottom
    pd_shape = shape("xpd", body_to_source=True)
    pull = nfet("xpd", (CAP_LEFT - pd_shape[0], 0.2 - pd_shape[1]), body_to_source=True)
    gate = pull.terminals["gate"][1]
    dev.rect(cell, "met1", (spine[0], gate[1], gate[0] + 0.5, gate[3]))
    dev.stack(cell, (spine[0], gate[1], spine[1], gate[3]), "met1", "met2")
    vb5 = dev.rect(cell, "met2", (spine[0], gate[1], spine[1], vb5_head[3]))
    ports["VB5"] = ("met2", vb5)
    ports["VSS"] = ("met1", pull.terminals["body"][1])

    # G5: R5A head to the CG5A plate; G5B: R5B foot to the CG5B plate
    head_a = res_a.terminals["plus"][1]
    middle = (head_a[0] + head_a[2]) / 2
    g5 = dev.stack(cell, (middle - 0.25, head_a[1] + 0.3, middle + 0.25, head_a[1] + 1.3), "met1", "met3")
    dev.rect(cell, "met3", (g5[0], g5[1], cap_a.extent[0] + 0.5, g5[3]))
    ports["G5"] = ("met3", g5)
    foot_b = res_b.terminals["minus"][1]
    middle = (foot_b[0] + foot_b[2]) / 2
    g5b = dev.stack(cell, (middle - 0.25, foot_b[1] + 0.1, middle + 0.25, foot_b[1] + 0.9), "met1", "met3")
    dev.rect(cell, "met3", (g5b[0], g5b[1], cap_b.extent[0] + 0.5, g5b[3]))
    ports["G5B"] = ("met3", g5b)
    dev.rect(cell, "met3", (cap_b.extent[0] - 0.5, g5b[1], cap_b.extent[0] + 0.5, cap_b.extent[1] + 0.5))

    # common-source pair beside the capacitors, between their plates
    m5 = sizes["xm5a"]
    assert (m5["w"], m5["l"], m5["nf"]) == (sizes["xm5b"]["w"], sizes["xm5b"]["l"], sizes["xm5b"]["nf"])
    row_shape = pair_row(probe, m5["w"], m5["l"], int(m5["nf"]))
    row_x = cap_right + 1.6 - row_shape.extent[0]
    gap_middle = (cap_b.extent[3] + cap_a.extent[1]) / 2
    row_y = gap_middle - row_shape.terminals["gate_a"][1][1] + 0.3
    row = pair_row(cell, m5["w"], m5["l"], int(m5["nf"]), origin=(row_x, row_y))
    bar_a, bar_b = row.terminals["gate_a"][1], row.terminals["gate_b"][1]
    land = dev.stack(cell, (bar_a[0], bar_a[1], bar_a[0] + LANDING, bar_a[3]), "met1", "met3")
    dev.rect(cell, "met3", (cap_right - 0.5, land[1], land[2], land[3]))
    dev.rect(cell, "met3", (cap_right - 0.5, land[1], cap_right, cap_a.extent[1] + 0.5))
    land = dev.stack(cell, (bar_b[2] - LANDING, bar_b[1], bar_b[2], bar_b[3]), "met1", "met3")
    dev.rect(cell, "met3", (cap_right - 0.5, land[1], land[2], land[3]))
    dev.rect(cell, "met3", (cap_right - 0.5, land[1], cap_right, cap_b.extent[3] - 0.5))

    # source follower in its pocket, on the right edge
    m6 = sizes["xm6"]
    m6_shape = dev.pocket(probe, m6["w"], m6["l"], int(m6["nf"]), body_to_source=True, gate_ends=BOTH_ENDS).extent
    drain5 = row.terminals["drain"][1]
    m6_x = row.extent[2] + 2.0 - m6_shape[0]
    m6_y = drain5[1] + 0.8
    follower = dev.pocket(cell, m6["w"], m6["l"], int(m6["nf"]), origin=(m6_x, m6_y), body_to_source=True,
                          gate_ends=BOTH_ENDS)
    right = follower.extent[2]

    # OUT: M5 drains to the M6 source bar and out to the right edge, on metal2
    source6 = follower.terminals["source"][1]
    out = dev.rect(cell, "met2", (source6[0], source6[1] - 0.4, right, source6[3]))
    dev.rect(cell, "met2", (drain5[2] - 1.0, drain5[1], source6[0] + 1.2, max(drain5[3], source6[3])))
    ports["OUT"] = ("met2", out)

    # VDD: M6 drain bar and its ring
    drain6 = follower.terminals["drain"][1]
    ring_middle = follower.extent[3] - dev.NWELL_DIFF_ENC - dev.TAP / 2
    vdd = dev.stack(cell, (drain6[0] + 1.0, ring_middle - 0.25, drain6[0] + 3.0, ring_middle + 0.25), "met1", "met2")
    dev.rect(cell, "met2", (vdd[0], drain6[1], vdd[2], vdd[3]))
    ports["VDD"] = ("met2", vdd)

    # B: M6 gate, out of the pocket on metal3 to the top edge
    gate6 = follower.terminals["gate"][1]
    row_left = gate6[0] + dev.TIE_REACH
    dev.rect(cell, "met1", (row_left - LANDING - 0.05, gate6[1], row_left + 0.1, gate6[3]))
    land = dev.stack(cell, (row_left - LANDING - 0.05, gate6[1], row_left + 0.05, gate6[3]), "met1", "met3")
    top = max(top, follower.extent[3])
    ports["B"] = ("met3", dev.rect(cell, "met3", (land[0], land[1], land[0] + 1.0, top)))

    # C: CG5A top plate to the top edge
    plate_a = cap_a.terminals["top"][1]
    ports["C"] = ("met4", dev.rect(cell, "met4", (plate_a[0], plate_a[3] - 1.0, plate_a[0] + 4.0, top)))

    # switch band below the pair
    s2 = sizes["xs2"]
    s2_shape = dev.pocket(probe, s2["w"], s2["l"], int(s2["nf"]), body_to_source=True).extent
    s2_x = cap_right + 3.0 - s2_shape[0]
    s2_y = pull.extent[3] + 1.0 - s2_shape[1]
    switch2 = dev.pocket(cell, s2["w"], s2["l"], int(s2["nf"]), origin=(s2_x, s2_y), body_to_source=True)

    cd = sizes["xcd"]
    cap_d = dev.cap_mim(cell, cd["w"], cd["l"], origin=(switch2.extent[2] + 3.0, switch2.extent[1] + dev.CAPM_MET3_ENC))

    x = cap_d.extent[2] + 3.0
    column = {}
    for key in ("xs3", "xs4", "xinvn"):
        extent = shape(key, body_to_source=True)
        column[key] = nfet(key, (x - extent[0], switch2.extent[1] - extent[1]), body_to_source=True)
        x = column[key].extent[2] + 1.0
    invp = sizes["xinvp"]
    extent = dev.mos(probe, "p", invp["w"], invp["l"], int(invp["nf"]), body_to_source=True).extent
    column["xinvp"] = dev.mos(cell, "p", invp["w"], invp["l"], int(invp["nf"]),
                              origin=(x + 0.5 - extent[0], switch2.extent[1] - extent[1]), body_to_source=True)

    # VSS across the switch band to the pull-down
    bodies = [column[key].terminals["body"][1] for key in ("xs3", "xs4", "xinvn")]
    base = pull.terminals["body"][1]
    for box in bodies:
        dev.rect(cell, "met1", (box[0], base[1], box[2], box[3]))
    dev.rect(cell, "met1", (base[0], base[1], bodies[-1][2], base[3]))

    # MODE: pull-down drain under the S2 pocket, then up beside the switches
    first = column["xs3"].extent[0]
    mode_y = max(column[key].extent[3] for key in column) + 0.6
    gates = [column[key].terminals["gate"][1] for key in column]
    for box in gates:
        dev.rect(cell, "met1", (box[0], box[1], box[0] + 0.3, mode_y + 0.5))
    mode = dev.rect(cell, "met1", (first - 2.4, mode_y, gates[-1][0] + 0.3, mode_y + 0.5))
    drain_pd = pull.terminals["drain"][1]
    lane = (pull.extent[3] + 0.4, pull.extent[3] + 0.9)
    dev.rect(cell, "met2", (drain_pd[0], drain_pd[1], drain_pd[2], lane[1]))
    dev.rect(cell, "met2", (drain_pd[0], lane[0], first - 1.9, lane[1]))
    dev.rect(cell, "met2", (first - 2.4, lane[0], first - 1.9, mode_y + 0.5))
    dev.stack(cell, (first - 2.4, mode_y, first - 1.9, mode_y + 0.5), "met1", "met2")
    ports["MODE"] = ("met1", mode)

    # D: CD bottom plate to the S3 drain
    drain = column["xs3"].terminals["drain"][1]
    dev.rect(cell, "met2", (first - 1.4, drain[1], drain[2], drain[3]))
    land = dev.stack(cell, (first - 1.4, drain[1], first - 0.5, drain[3]), "met2", "met3")
    dev.rect(cell, "met3", (cap_d.extent[2] - 0.5, land[1], land[2], land[3]))

    # N: S2 source, S4 drain and the CG5B top plate
    source2 = switch2.terminals["source"][1]
    n_low = dev.stack(cell, source2, "met1", "met4")
    dev.rect(cell, "met4", (cap_b.terminals["top"][1][2] - 1.0, n_low[1], n_low[2], n_low[3]))
    n_y = (cap_d.extent[3] + 1.5, cap_d.extent[3] + 2.1)
    drain = column["xs4"].terminals["drain"][1]
    land = dev.stack(cell, (drain[0] - 0.1, drain[1], drain[2] + 0.1, drain[3]), "met2", "met3")
    dev.rect(cell, "met3", (land[0], land[1], land[2], n_y[1]))
    ports["N"] = ("met3", dev.rect(cell, "met3", (n_low[0], n_y[0], land[2], n_y[1])))
    dev.rect(cell, "met3", (n_low[0], n_low[1], n_low[0] + 0.5, n_y[1]))

    # C: S2 drain and CD top plate up the lane beside CG5B to the CG5A plate
    drain = switch2.terminals["drain"][1]
    c_box = (drain[0] - 1.2, drain[1], drain[0] - 0.3, drain[3])
    dev.rect(cell, "met2", (c_box[0], drain[1], drain[2], drain[3]))
    c_land = dev.stack(cell, c_box, "met2", "met4")
    c_lane = (cap_right + 0.45, cap_right + 1.25)
    plate_d = cap_d.terminals["top"][1]
    dev.rect(cell, "met4", (plate_d[0], plate_d[3] - 1.0, plate_d[0] + 1.0, c_land[3]))
    dev.rect(cell, "met4", (c_lane[0], c_land[1], plate_d[0] + 1.0, c_land[3]))
    dev.rect(cell, "met4", (c_lane[0], c_land[1], c_lane[1], plate_a[1] + 1.0))
    dev.rect(cell, "met4", (plate_a[2] - 1.0, plate_a[1], c_lane[1], plate_a[1] + 1.0))

    # MODE_B: inverter drains to the S2 gate
    gate2 = switch2.terminals["gate"][1]
    dev.rect(cell, "met1", (gate2[0], gate2[1], gate2[2] + 1.0, gate2[3]))
    landing_b = dev.stack(cell, (gate2[2] + 0.3, gate2[1], gate2[2] + 1.0, gate2[3]), "met1", "met2")
    drains = [column[key].terminals["drain"][1] for key in ("xinvn", "xinvp")]
    for box in drains:
        dev.rect(cell, "met2", (box[0], box[1], box[2], landing_b[3]))
    dev.rect(cell, "met2", (landing_b[0], landing_b[1], drains[-1][2], landing_b[3]))

    # VDD for the inverter: up the right edge on metal3 to the M6 ring
    body_p = column["xinvp"].terminals["body"][1]
    riser = (max(right, column["xinvp"].extent[2]) - 1.0, max(right, column["xinvp"].extent[2]) - 0.4)
    dev.rect(cell, "met1", (body_p[0], body_p[1], riser[1], body_p[3]))
    dev.stack(cell, (riser[0], body_p[1], riser[1], body_p[3]), "met1", "met3")
    ring_x = right - dev.NWELL_DIFF_ENC - dev.TAP / 2
    ring_y = follower.extent[1] + 4.0
    top_box = dev.stack(cell, (ring_x - 0.25, ring_y, ring_x + 0.25, ring_y + 1.0), "met1", "met3")
    dev.rect(cell, "met3", (riser[0], body_p[1], riser[1], top_box[3]))
    dev.rect(cell, "met3", (top_box[0], top_box[1], riser[1], top_box[3]))

    # S2 ring to the same riser, under the capacitor
    ring2 = switch2.terminals["ring"][1]
    ring_box = dev.stack(cell, (ring2[0], ring2[1] - 0.1, ring2[0] + 1.0, ring2[3] + 0.1), "met1", "met3")
    vdd_y = (pull.extent[3] - 2.6, pull.extent[3] - 1.8)
    dev.rect(cell, "met3", (ring_box[0], vdd_y[0], ring_box[2], ring_box[3]))
    dev.rect(cell, "met3", (ring_box[0], vdd_y[0], riser[1], vdd_y[1]))
    dev.rect(cell, "met3", (riser[0], vdd_y[0], riser[1], body_p[3]))

    # VSS from the pair's tap down to the bottom rail
    source5 = row.terminals["source"][1]
    link = (cap_d.extent[0] - 1.4, cap_d.extent[0] - 0.6)
    dev.rect(cell, "met1", (link[0], base[1], link[1], source5[1]))

    # OUT to the very right edge
    edge = max(right, column["xinvp"].extent[2])
    out = ports["OUT"][1]
    ports["OUT"] = ("met2", dev.rect(cell, "met2", (out[0], out[1], edge, out[3])))

    for port, (layer, box) in ports.items():
        if port in ("B", "C"):
            box = (box[0], box[3] - 1.0, box[2], box[3])
        if port == "OUT":
            box = (box[2] - 1.0, box[1], box[2], box[3])
        dev.label(cell, port, layer, box)
    slots = {"replica": row.terminals["slot"][1], "source": row.terminals["source"][1],
             "drain": row.terminals["drain"][1]}
    gates = {"xm5a": [row.gates["a"]], "xm5b": [row.gates["b"]], "xm6": [follower.gates["gate"]]}
    return dev.Block(cell, ports, slots, gates)


def main():
    dev.write_cell(draw, "allband_comb")


if __name__ == "__main__":
    main()
