#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# allband_bias.py    replica bias generator block layout
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/allband_bias.py

Writes build/gds/allband_bias.gds. Sizes are read from
circuit/allband_bias.spice.
"""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuit" / "allband_bias.spice"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
EDGE         = 1.60    # left edge to the resistor band, room for the IREF drop
RES_GAP      = 0.60    # poly to poly between resistors (poly.9 is 0.48)
UPPER_OFFSET = 2.90    # upper resistor lines start past R_C1's left head
ZONE         = 3.40    # resistor band to the device band, for S1R and D1R
LANDING      = 1.00    # gate bar reach beyond a row, for a via stack
ROW_GAP      = 2.40    # nfet mirror to the pfet row's n-well
WELL_GAP     = 4.30    # pfet n-well to a pocket (nwell.7 is 4.5 from its deep n-well)
RES_MARGIN   = 1.60    # pocket ring to the R_A column
TRACK        = 0.60    # channel tracks on metal2
TRACK_PITCH  = 1.10
RISER        = 0.80    # metal3 risers
CAP_GAP      = 2.00    # capm to capm, the bottom plates merged across
TOP_MARGIN   = 1.00    # capm to the top edge
SWITCH_X     = 2.00    # LG sink: SL's origin, clear of the IREF drop
SINK_X       = 6.00    # LG sink: MN2's origin, clear of the VSS spine

# pfet mirror order along the row, MP0 near the middle
PFET_ORDER = ("xmp1", "xmp3", "xmp0", "xmp4", "xmp2")
CAP_ORDER = ("xcbn", "xcg1", "xccas", "xcb5")


# ----------------------------------------------------------------------------
# Mirror row
# ----------------------------------------------------------------------------
def mirror_row(cell, kind, finger, l, groups, drains, origin=(0, 0), diodes=(), reach=(0, 0), extend=None):
    """Fingers of several devices with one gate, in one row between dummies.

    ``groups`` lists (device, nf) from left to right and ``drains`` gives each
    device's drain net. Sources share the metal1 bar below the row and each
    drain net gets its own metal2 bar above the gate bar. A dummy takes the
    net of the strip beside it on all its terminals, so that LVS drops it.
    ``diodes`` are drain nets tied to the gate bar, ``reach`` extends the
    gate bar beyond each end and ``extend`` carries a drain bar to one end.
    A device of odd nf can only stand at an end, with its drain outermost.
    """
    owners = [name for name, count in groups for _ in range(count)]
    nets = [drains[owners[0]] if groups[0][1] % 2 else "source"]
    for index, owner in enumerate(owners):
        nets.append(drains[owner] if nets[-1] == "source" else "source")
        if nets[index] != "source" and index:
            assert drains[owners[index - 1]] == drains[owner] == nets[index], owners[index - 1:index + 1]
    nets = [nets[0]] + nets + [nets[-1]]
    gates = len(owners) + 2
    pitch = l + dev.SD_STRIP
    length = 2 * dev.SD_END + gates * l + (gates - 1) * dev.SD_STRIP
    sketch = dev.Sketch()
    diff = sketch.rect("diff", (0, 0, length, finger))
    sketch.rect("nsdm" if kind == "n" else "psdm", dev.grow(diff, dev.IMPLANT_ENC))
    strap_low = -(dev.STRAP_GAP + dev.STRAP)
    gate_x = [dev.SD_END + index * pitch for index in range(gates)]

    # common gate strap above the row
    top = finger + dev.STRAP_GAP + dev.STRAP
    for x in gate_x[1:-1]:
        sketch.rect("poly", (x, -dev.POLY_ENDCAP, x + l, top))
    pad = dev.poly_contacts(sketch, (gate_x[1], finger + dev.STRAP_GAP, gate_x[-2] + l, top))
    gate = sketch.rect("met1", (-reach[0], pad[1], length + reach[1], pad[1] + dev.BAR))

    # strips
    strips = []
    for index in range(gates + 1):
        x = dev.DIFF_LICON_END if index == 0 else gate_x[index - 1] + l + dev.LICON_GATE_SPACE
        column = sketch.cuts("licon", (x, dev.DIFF_LICON_END, x + dev.LICON, finger - dev.DIFF_LICON_END),
                             dev.LICON, dev.LICON_SPACE)
        li = sketch.rect("li", dev.grow(column, 0, dev.LI_LICON_ENC))
        metal = dev.li_to_met1(sketch, li)
        if nets[index] != "source":
            centre = (metal[0] + metal[2]) / 2
            half = dev.VIA1 / 2 + dev.VIA1_ENC
            metal = sketch.rect("met1", (centre - half, metal[1], centre + half, metal[3]))
        strips.append(metal)

    # dummies strapped below the row, each on the net beside it
    source_top = strap_low + dev.POLY_LICON_ENC
    for index in (0, gates - 1):
        x = gate_x[index]
        sketch.rect("poly", (x, strap_low, x + l, finger + dev.POLY_ENDCAP))
        dummy = dev.poly_contacts(sketch, (x, strap_low, x + l, strap_low + dev.STRAP))
        sides = strips[index], strips[index + 1]
        sketch.rect("met1", (sides[0][0], dummy[1], sides[1][2], dummy[3]))
        if nets[index] != "source":
            for side in sides:
                sketch.rect("met1", (side[0], dummy[1], side[2], side[3]))

    # source bar, stopped short of a dummy on a drain net
    sources = [strip for strip, net in zip(strips, nets) if net == "source"]
    left = 0 if nets[0] == "source" else sources[0][0]
    right = length if nets[-1] == "source" else sources[-1][2]
    source = dev.comb(sketch, sources, "met1", source_top - dev.BAR, source_top, span=(left, right))

    # drain bars
    terminals = {"gate": ("met1", gate), "source": ("met1", source)}
    drain_low = gate[3] + dev.MET1_SPACE
    for net in dict.fromkeys(net for net in nets if net != "source"):
        members = [strip for strip, name in zip(strips, nets) if name == net]
        span = None
        if extend and extend.get(net) == "left":
            span = (-reach[0], members[0][2])
        elif extend and extend.get(net) == "right":
            span = (members[0][0], length + reach[1])
        bar = dev.comb(sketch, members, "met2", drain_low, drain_low + dev.BAR, span=span)
        terminals[net] = ("met2", bar)
        if net in diodes:
            for strip in members:
                middle = (strip[0] + strip[2]) / 2
                level = (gate[1] + gate[3]) / 2
                sketch.rect("via1", (middle - dev.VIA1 / 2, level - dev.VIA1 / 2,
                                     middle + dev.VIA1 / 2, level + dev.VIA1 / 2))

    # body tap below the source bar, tied to it
    tap_top = min(source[1], strap_low) - dev.MET1_SPACE + (dev.TAP_LICON_ENC - dev.MET1_MCON_END)
    tap = (0, tap_top - dev.TAP, length, tap_top)
    body = dev.tap_bar(sketch, tap, "p" if kind == "n" else "n")
    sketch.rect("met1", (source[0], body[1], source[2], source[3]))
    terminals["body"] = ("met1", body)
    if kind == "p":
        sketch.rect("nwell", dev.union_box(dev.grow(diff, dev.NWELL_DIFF_ENC), dev.grow(tap, dev.NWELL_DIFF_ENC)))
    return dev.finish(sketch, cell, origin, 0, False, terminals)


def row_order(preferred, counts):
    """``preferred`` with devices of odd nf moved to the row ends."""
    odd = [key for key in preferred if counts[key] % 2]
    assert len(odd) <= 2, f"{odd}: one row holds at most two devices of odd nf"
    even = [key for key in preferred if not counts[key] % 2]
    return odd[:-1] + even + odd[-1:]


def lg_sink(cell, sizes, band, iref, spine):
    """MN2 and its switch SL in the band between the nfet mirror and the VBN
    track. SL's drain rises to the track; MN2's gate reaches the IREF drop on
    metal3 and its source the VSS spine. Returns the MODE port on metal1 at the
    left edge, on SL's gate."""
    bottom, track = band
    switch = dev.mos(cell, "n", sizes["xsl"]["w"], sizes["xsl"]["l"], int(sizes["xsl"]["nf"]), origin=(SWITCH_X, bottom))
    sink = dev.mos(cell, "n", sizes["xmn2"]["w"], sizes["xmn2"]["l"], int(sizes["xmn2"]["nf"]), origin=(SINK_X, bottom),
                   body_to_source=True)

    # SL's drain up to the VBN track
    drain = switch.terminals["drain"][1]
    dev.rect(cell, "met2", (drain[0], drain[1], drain[2], track[1]))

    # MN2's gate to the IREF drop, over SL on metal3
    gate = sink.terminals["gate"][1]
    dev.rect(cell, "met1", (gate[0] - 1.4, gate[1], gate[2], gate[3]))
    land = dev.stack(cell, (gate[0] - 1.4, gate[1] - 0.1, gate[0] - 0.6, gate[3] + 0.1), "met1", "met3")
    dev.rect(cell, "met3", (iref[0], land[1], land[2], land[3]))
    dev.rect(cell, "met3", (iref[0], iref[1], iref[2], land[3]))

    # LGS: MN2's drain round its right side and under both rows to SL's source
    drain, source = sink.terminals["drain"][1], switch.terminals["source"][1]
    lane = (drain[2] + 0.5, drain[2] + 1.0)
    dev.rect(cell, "met2", (drain[0], drain[1], lane[1], drain[3]))
    dev.rect(cell, "met2", (lane[0], source[1], lane[1], drain[3]))
    dev.rect(cell, "met2", (source[0], source[1], lane[1], source[3]))
    dev.stack(cell, (source[0], source[1], source[2], source[3]), "met1", "met2")

    # MN2's source and tap to the VSS spine
    body = sink.terminals["body"][1]
    dev.rect(cell, "met1", (body[0], body[1], spine[1], body[1] + 0.5))
    dev.stack(cell, (spine[0], body[1], spine[1], body[1] + 0.5), "met1", "met3")

    # MODE: SL's gate out to the left edge on metal1
    gate = switch.terminals["gate"][1]
    return "met1", dev.rect(cell, "met1", (0.0, gate[1], gate[2], gate[3]))


def lying(cell, w, l, left, bottom):
    """res_high_po along x with its poly from ``left``; plus head on the left."""
    head = dev.RES_SLOT_LENGTH + dev.RES_SLOT_BORDER
    drawn = dev.res_high_po(cell, w, l, origin=(left + head + l, bottom), rotation=90)
    return drawn, left + l + 2 * head


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
def draw(library, netlist=NETLIST, name="allband_bias"):
    """Adds the bias cell to ``library`` and returns its Block."""
    sizes = dev.parse(netlist)
    cell = library.new_cell(name)
    probe = gdstk.Cell("probe")
    head = dev.RES_SLOT_LENGTH + dev.RES_SLOT_BORDER
    ports = {}

    # ------------------------------------------------------------------------
    # Resistor band along the bottom
    # ------------------------------------------------------------------------
    rc1, rcu, rc2 = sizes["xrc1"], sizes["xrcu"], sizes["xrc2"]
    chain = [key for key in sorted(sizes) if key.startswith("xraur")]
    rau = sizes[chain[0]]
    line1 = dev.RES_RPM_ENC + 0.4
    line2 = line1 + rc1["w"] + RES_GAP
    line3 = line2 + rcu["w"] + RES_GAP
    lengths = {"xrc1": rc1["l"] + 2 * head, "xrcu": rcu["l"] + 2 * head,
               "chain": len(chain) * (rau["l"] + 2 * head + RES_GAP) + rc2["l"] + 2 * head}
    upper_length = max(lengths["xrcu"], lengths["chain"])
    right = max(EDGE + lengths["xrc1"], EDGE + UPPER_OFFSET + upper_length)
    upper_left = right - upper_length

    res_c1, _ = lying(cell, rc1["w"], rc1["l"], EDGE, line1)
    res_cu, _ = lying(cell, rcu["w"], rcu["l"], upper_left, line2)
    upper = {}
    x = upper_left
    for key in chain:
        upper[key], x = lying(cell, sizes[key]["w"], sizes[key]["l"], x, line3)
        x += RES_GAP
    res_c2, _ = lying(cell, rc2["w"], rc2["l"], x, line3)
    band_top = line3 + rau["w"]

    # one set of implants over the whole band, so no narrow gap is left in RPM
    lines = [res_c1, res_cu, res_c2, *upper.values()]
    dev.rect(cell, "rpm", dev.union_box(*(drawn.extent for drawn in lines)))
    area = (EDGE, line1, right, band_top)
    for layer, enclosure in (("psdm", dev.RES_PSDM_ENC), ("npc", dev.RES_NPC_ENC)):
        dev.rect(cell, layer, dev.grow(area, enclosure))

    # chain links on metal1
    for first, second in zip(chain, chain[1:]):
        a, b = upper[first].terminals["minus"][1], upper[second].terminals["plus"][1]
        dev.rect(cell, "met1", (a[0], a[1], b[2], a[3]))

    # AR: the right heads of all three lines, joined at the right end
    ar = [res_c1.terminals["minus"][1], res_cu.terminals["minus"][1], res_c2.terminals["minus"][1]]
    ar_x = (right - 1.2, right - 0.6)
    for box in ar:
        dev.rect(cell, "met1", (box[0], box[1], ar_x[1], box[3]))
    dev.rect(cell, "met1", (ar_x[0], ar[0][1], ar_x[1], ar[2][3]))

    # VDD heads at the left of the upper lines
    vdd_heads = [res_cu.terminals["plus"][1], upper[chain[0]].terminals["plus"][1]]
    dev.rect(cell, "met1", (vdd_heads[0][0], vdd_heads[0][1], vdd_heads[0][0] + 0.6, vdd_heads[1][3]))

    # ------------------------------------------------------------------------
    # Device band
    # ------------------------------------------------------------------------
    row_bottom = band_top + dev.RES_RPM_ENC + ZONE

    # nfet reference mirror, MN0 left of MN1
    mn0, mn1 = sizes["xmn0"], sizes["xmn1"]
    assert (mn0["w"], mn0["l"], mn0["nf"]) == (mn1["w"], mn1["l"], mn1["nf"])
    n_groups = [("xmn0", int(mn0["nf"])), ("xmn1", int(mn1["nf"]))]
    iref, vbp = mn0["nodes"][0], mn1["nodes"][0]
    n_drains = {"xmn0": iref, "xmn1": vbp}
    n_finger = dev.snap(mn0["w"] / mn0["nf"])
    n_options = dict(diodes=(iref,), reach=(LANDING + 0.6, LANDING), extend={vbp: "right"})
    n_shape = mirror_row(probe, "n", n_finger, mn0["l"], n_groups, n_drains, **n_options).extent
    n_row = mirror_row(cell, "n", n_finger, mn0["l"], n_groups, n_drains,
                       origin=(-n_shape[0], row_bottom - n_shape[1]), **n_options)

    # pfet mirror, every device of the same finger
    base = sizes["xmp0"]
    p_finger = dev.snap(base["w"] / base["nf"])
    p_groups, p_drains = [], {}
    order = row_order(PFET_ORDER, {key: int(sizes[key]["nf"]) for key in PFET_ORDER})
    for key in order:
        size = sizes[key]
        assert abs(size["w"] / size["nf"] - p_finger) < 1e-6 and size["l"] == base["l"], key
        p_groups.append((key, int(size["nf"])))
        p_drains[key] = size["nodes"][0]
    p_options = dict(diodes=(base["nodes"][0],), reach=(LANDING, 0))
    p_shape = mirror_row(probe, "p", p_finger, base["l"], p_groups, p_drains, **p_options).extent
    p_x = n_row.extent[2] + ROW_GAP - p_shape[0]
    p_row = mirror_row(cell, "p", p_finger, base["l"], p_groups, p_drains,
                       origin=(p_x, row_bottom - p_shape[1]), **p_options)

    # M2R's pocket (M1R and M2RA are drawn beside M1 in allband_cg)
    m2r_size = sizes["xm2r"]
    shape = dev.pocket(probe, m2r_size["w"], m2r_size["l"], int(m2r_size["nf"]), body_to_source=True).extent
    m2r = dev.pocket(cell, m2r_size["w"], m2r_size["l"], int(m2r_size["nf"]),
                     origin=(p_row.extent[2] + WELL_GAP - shape[0], row_bottom - shape[1]), body_to_source=True)

    # R_A column, the six copies side by side
    column = [key for key in sorted(sizes) if key.startswith("xrar")]
    ra = sizes[column[0]]
    res_a = {}
    x = m2r.extent[2] + RES_MARGIN
    body = row_bottom + dev.RES_RPM_ENC + head
    for key in column:
        res_a[key] = dev.res_high_po(cell, sizes[key]["w"], sizes[key]["l"], origin=(x, body))
        x += sizes[key]["w"] + RES_GAP
    first, last = res_a[column[0]].extent, res_a[column[-1]].extent
    area = (first[0] + dev.RES_RPM_ENC, body - head, last[2] - dev.RES_RPM_ENC, body + ra["l"] + head)
    for layer, enclosure in (("rpm", dev.RES_RPM_ENC), ("psdm", dev.RES_PSDM_ENC), ("npc", dev.RES_NPC_ENC)):
        dev.rect(cell, layer, dev.grow(area, enclosure))
    for index, (one, other) in enumerate(zip(column, column[1:])):
        end = "plus" if index % 2 == 0 else "minus"
        a, b = res_a[one].terminals[end][1], res_a[other].terminals[end][1]
        dev.rect(cell, "met1", (a[0], a[1], b[2], a[3]))
    width = last[2]

    band_high = max(n_row.extent[3], p_row.extent[3], last[3], m2r.extent[3])

    # ------------------------------------------------------------------------
    # Capacitor row along the top
    # ------------------------------------------------------------------------
    track_base = band_high + 1.0
    track_nets = tuple(sizes[key]["nodes"][0] for key in reversed(CAP_ORDER))
    tracks = {net: (track_base + index * TRACK_PITCH, track_base + index * TRACK_PITCH + TRACK)
              for index, net in enumerate(track_nets)}
    via3_low = tracks[track_nets[-1]][1] + 0.8
    capm_low = via3_low + RISER + dev.CAPM_MET3_SPACE + 0.06
    caps = {}
    x = dev.CAPM_MET3_ENC
    for key in CAP_ORDER:
        size = sizes[key]
        caps[key] = dev.cap_mim(cell, size["w"], size["l"], origin=(x, capm_low))
        x += size["w"] + CAP_GAP
    plates = [caps[key].terminals["bottom"][1] for key in CAP_ORDER]
    plate = dev.rect(cell, "met3", dev.union_box(*plates))
    height = max(caps[key].extent[3] for key in CAP_ORDER) - dev.CAPM_MET3_ENC + TOP_MARGIN
    width = max(width, plate[2])

    def cap_riser(key, x, low):
        """Metal3 from ``low`` up to via3 under a capacitor, metal4 on to its plate."""
        top_plate = caps[key].terminals["top"][1]
        landing = (x, via3_low, x + RISER, via3_low + RISER)
        dev.rect(cell, "met3", (x, low, x + RISER, landing[3]))
        dev.stack(cell, landing, "met3", "met4")
        dev.rect(cell, "met4", (x, via3_low, x + RISER, top_plate[1] + 1.0))

    # top plates up to the top edge
    for key in CAP_ORDER:
        top_plate = caps[key].terminals["top"][1]
        centre = middle(top_plate)[0]
        net = sizes[key]["nodes"][0]
        ports[net] = ("met4", dev.rect(cell, "met4", (centre - 2.0, top_plate[3] - 1.0, centre + 2.0, height)))

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------
    vcas = sizes["xm2r"]["nodes"][1]
    taps = {net: [] for net in track_nets}
    left_spine = (n_row.extent[2] + 0.6, n_row.extent[2] + 0.6 + RISER)

    def tap_to_track(net, x, low):
        """Metal3 riser from ``low`` to a channel track, via2 onto the track."""
        track = tracks[net]
        dev.rect(cell, "met3", (x, low, x + RISER, track[1]))
        dev.stack(cell, (x, track[0], x + RISER, track[1]), "met2", "met3")
        taps[net].append((x, x + RISER))

    # pfet drains up to the channel
    for key in order:
        net = p_drains[key]
        if net in tracks:
            bar = p_row.terminals[net][1]
            x = middle(bar)[0] - RISER / 2
            dev.stack(cell, (x, bar[1], x + RISER, bar[3]), "met2", "met3")
            tap_to_track(net, x, bar[1])

    # pocket terminals
    def gate_landing(pocket):
        gate = pocket.terminals["gate"][1]
        dev.rect(cell, "met1", (gate[0] - 0.95, gate[1], gate[0] + 0.1, gate[3]))
        return dev.stack(cell, (gate[0] - 0.95, gate[1], gate[0] + 0.05, gate[3]), "met1", "met3")

    # VCAS at M2R's gate and drain
    land = gate_landing(m2r)
    drain = m2r.terminals["drain"][1]
    dev.rect(cell, "met2", (land[0], drain[1], drain[2], drain[3]))
    dev.rect(cell, "met2", (land[0], land[1], land[2], drain[3]))
    tap_to_track(vcas, land[0], land[1])

    # capacitor risers, each clear of every other riser through the channel
    occupied = [span for spans in taps.values() for span in spans] + [left_spine, (width - RISER, width)]
    for key in CAP_ORDER:
        net = sizes[key]["nodes"][0]
        top_plate = caps[key].terminals["top"][1]
        x = top_plate[0] + 1.0
        while any(x < high + 0.4 and x + RISER + 0.4 > low for low, high in occupied):
            x += 0.2
        assert x + RISER < top_plate[2] - 1.0, key
        dev.stack(cell, (x, tracks[net][0], x + RISER, tracks[net][1]), "met2", "met3")
        cap_riser(key, x, tracks[net][0])
        taps[net].append((x, x + RISER))

    # channel tracks
    for net in track_nets:
        low, high = min(span[0] for span in taps[net]), max(span[1] for span in taps[net])
        dev.rect(cell, "met2", (low, tracks[net][0], high, tracks[net][1]))

    # S1R: the chain's last head and R_A's first
    zone = (band_top + dev.RES_RPM_ENC + 0.4, row_bottom - 0.4)
    s1r_track = (zone[0] + 0.3, zone[0] + 0.3 + TRACK)
    d1r_track = (s1r_track[1] + 0.6, s1r_track[1] + 0.6 + TRACK)
    s1r_head = upper[chain[-1]].terminals["minus"][1]
    ra_head = res_a[column[0]].terminals["minus"][1]
    link = (s1r_head[2] - 0.8, s1r_head[2] - 0.3)
    dev.rect(cell, "met1", (link[0], s1r_head[1], link[1], s1r_track[1]))
    dev.stack(cell, (link[0], s1r_track[0], link[1], s1r_track[1]), "met1", "met3")
    ra_link = (ra_head[0] + 0.3, ra_head[0] + 0.8)
    dev.rect(cell, "met1", (ra_link[0], s1r_track[0], ra_link[1], ra_head[3]))
    dev.stack(cell, (ra_link[0], s1r_track[0], ra_link[1], s1r_track[1]), "met1", "met2")
    dev.rect(cell, "met2", (min(link[0], ra_link[0]), s1r_track[0], max(link[1], ra_link[1]), s1r_track[1]))

    # D1R: M2R source to R_C2's left head
    d1r_head = res_c2.terminals["plus"][1]
    source = m2r.terminals["source"][1]
    rise = (source[0] - 0.2, source[0] + 0.6)
    dev.stack(cell, (rise[0], source[1], rise[1], source[3]), "met1", "met2")
    dev.rect(cell, "met2", (rise[0], d1r_track[0], rise[1], source[3]))
    down = (d1r_head[2] - 0.7, d1r_head[2] - 0.1)
    ports["D1R"] = ("met2", dev.rect(cell, "met2", (rise[0], d1r_track[0], down[1], d1r_track[1])))
    dev.rect(cell, "met1", (down[0], d1r_head[1], down[1], d1r_track[1]))
    dev.stack(cell, (down[0], d1r_track[0], down[1], d1r_track[1]), "met1", "met2")

    # VDD: pfet tap, pocket ring and the upper resistor heads
    body = p_row.terminals["body"][1]
    ring = m2r.terminals["ring"][1]
    dev.rect(cell, "met1", (body[2] - 0.5, ring[1], ring[0] + 0.5, ring[3]))
    vdd_x = (vdd_heads[1][0], vdd_heads[1][0] + 0.6)
    dev.rect(cell, "met1", (vdd_x[0], vdd_heads[1][1], vdd_x[1], s1r_track[1]))
    dev.stack(cell, (vdd_x[0], s1r_track[0], vdd_x[1], s1r_track[1]), "met1", "met2")
    dev.rect(cell, "met2", (vdd_x[0], s1r_track[0], body[0] + 0.6, s1r_track[1]))
    dev.rect(cell, "met2", (body[0], s1r_track[0], body[0] + 0.6, body[3]))
    dev.stack(cell, (body[0], body[1] - 0.1, body[0] + 0.6, body[3]), "met1", "met2")
    ports["VDD"] = p_row.terminals["body"]

    # VBP: MN1's drain bar to the pfet gate bar
    bar = n_row.terminals[vbp][1]
    gate = p_row.terminals["gate"][1]
    landing = (gate[0], gate[1], gate[0] + 0.6, gate[3])
    dev.stack(cell, landing, "met1", "met2")
    dev.rect(cell, "met2", (bar[2] - 0.6, bar[1], landing[2], bar[3]))
    dev.rect(cell, "met2", (landing[0], landing[1], landing[2], bar[3]))

    # IREF: gate bar out of the left end and down to the bottom edge
    gate = n_row.terminals["gate"][1]
    iref = dev.stack(cell, (gate[0], gate[1], gate[0] + RISER, gate[3]), "met1", "met3")
    ports["IREF"] = ("met3", dev.rect(cell, "met3", (iref[0], 0, iref[2], iref[3])))

    # LG sink above the nfet mirror: MN2 on IREF, switched onto VBN by SL
    sink = lg_sink(cell, sizes, (n_row.extent[3] + 1.9, tracks["VBN"]), iref, left_spine)
    ports["MODE"] = sink

    # S1R: from the chain's end on metal3 over both tracks, up to the IREF drop
    ports["S1R"] = ("met3", dev.rect(cell, "met3", (iref[2] + 0.4, s1r_track[0], link[1], d1r_track[1])))

    # VSS: mirror tap to R_C1's left head, and up to the capacitor plates
    body = n_row.terminals["body"][1]
    vss_head = res_c1.terminals["plus"][1]
    dev.rect(cell, "met1", (vss_head[0], vss_head[1], vss_head[0] + 0.6, body[3]))
    dev.rect(cell, "met1", (vss_head[0], body[1], body[2], body[3]))
    spine = left_spine
    dev.rect(cell, "met1", (body[0], body[1], spine[1], body[3]))
    dev.stack(cell, (spine[0], body[1] - 0.25, spine[1], body[3] + 0.25), "met1", "met3")
    dev.rect(cell, "met3", (spine[0], body[1], spine[1], plate[1] + 0.5))
    ports["VSS"] = ("met1", body)

    # VSS: R_A's last head up the right edge to the plates
    end = "minus" if len(column) % 2 == 0 else "plus"
    vss_head = res_a[column[-1]].terminals[end][1]
    spine = (width - RISER, width)
    low = dev.stack(cell, (vss_head[0] + 0.5, vss_head[1], vss_head[0] + 0.5 + RISER, vss_head[3]), "met1", "met3")
    dev.rect(cell, "met3", (low[0], low[1], spine[1], low[3]))
    dev.rect(cell, "met3", (spine[0], low[1], spine[1], plate[1] + RISER))
    dev.rect(cell, "met3", (plate[2] - 0.5, plate[1], spine[1], plate[1] + RISER))

    for port, (layer, box) in ports.items():
        if layer == "met4":
            box = (box[0], box[3] - 1.0, box[2], box[3])
        if port == "IREF":
            box = (box[0], 0, box[2], 1.0)
        dev.label(cell, port, layer, box)
    return dev.Block(cell, ports)


def main():
    block = dev.write_cell(draw, "allband_bias")
    for name, (layer, box) in block.ports.items():
        print(f"  {name:5s} {layer}  {box}")


if __name__ == "__main__":
    main()
