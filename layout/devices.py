# ----------------------------------------------------------------------------
# devices.py    SKY130 device drawing for the allband core
# ----------------------------------------------------------------------------
"""Device drawing with gdstk.

Every function draws one device flat into a cell, placed at ``origin`` and
turned by ``rotation`` degrees (a multiple of 90) after an optional mirror
about the x axis. It returns a ``Drawn`` record: the extent of everything
drawn and the terminal shapes, each a ``(layer, (x0, y0, x1, y1))`` pair in
the cell's coordinates.

Layer numbers are the GDS numbers of the kit's Magic technology file
(cifinput ``calma`` lines). Rule values are from the drc section of the same
file and the kit's KLayout deck, named after their rule in comments.
"""
import math
import pathlib
from dataclasses import dataclass, field

import gdstk

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "polyres": (66, 13),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "rpm":     (86, 20),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "diode":   (81, 23),
}
LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------
GRID               = 0.005
# diffusion and poly
DIFF_SPACE         = 0.27    # difftap.3
GATE_WIDTH_MIN     = 0.42    # diff/tap.2
POLY_SPACE         = 0.21    # poly.2
POLY_ENDCAP        = 0.13    # poly.8
POLY_TAP_SPACE     = 0.055   # poly.5
# licon
LICON              = 0.17    # licon.3
LICON_SPACE        = 0.17    # licon.2
LICON_GATE_SPACE   = 0.055   # licon.11
DIFF_LICON_END     = 0.06    # licon.5c
TAP_LICON_ENC      = 0.12    # licon.7
POLY_LICON_ENC     = 0.08    # licon.8a
POLY_LICON_PDIFF   = 0.235   # licon.9 + psdm.5a
NPC_LICON_ENC      = 0.10    # NPC grown around poly contacts
# li, mcon, metal1
LI_LICON_ENC       = 0.08    # li.5
LI_SPACE           = 0.17    # li.3
MCON               = 0.17    # ct.1
MCON_SPACE         = 0.19    # ct.2
MET1_MCON_ENC      = 0.03    # m1.4
MET1_MCON_END      = 0.06    # m1.5
MET1_SPACE         = 0.14    # m1.2
# via1 to via3
VIA1               = 0.15    # via.1a
VIA1_SPACE         = 0.17    # via.2
VIA1_ENC           = 0.055   # via.4a, m2.4
VIA1_END           = 0.085   # via.5a, m2.5
VIA2               = 0.20    # via2.1a
VIA2_SPACE         = 0.20    # via2.2
VIA2_ENC           = 0.085   # via2.4a, via2.5
VIA3               = 0.20    # via3.1
VIA3_SPACE         = 0.20    # via3.2
VIA3_ENC           = 0.09    # via3.5 (met4.3 is 0.065)
MET3_SPACE         = 0.30    # m3.2
# implants and wells
IMPLANT_ENC        = 0.125   # nsd.5a, psd.5a
NWELL_DIFF_ENC     = 0.18    # diff/tap.8, diff/tap.10
NWELL_NDIFF_SPACE  = 0.34    # diff/tap.9
NWELL_PTAP_SPACE   = 0.13    # diff/tap.11
NWELL_DNWELL_OUT   = 0.40    # nwell.5a
NWELL_DNWELL_IN    = 1.03    # nwell.7
# precision poly resistor
RES_WIDTHS         = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_SLOT           = 0.19    # licon.1b
RES_SLOT_LENGTH    = 2.00    # licon.1c
RES_SLOT_SPACE     = 0.52    # as Magic writes the slots
RES_SLOT_BORDER    = 0.08
RES_RPM_ENC        = 0.20
RES_RPM_WIDTH      = 1.27    # rpm.1a
RES_PSDM_ENC       = 0.11
RES_NPC_ENC        = 0.095
RES_DIFF_SPACE     = 0.48    # poly.9
# MIM capacitor
CAPM_WIDTH_MIN     = 1.00    # capm.1
CAPM_MET3_ENC      = 0.14    # capm.3
CAPM_VIA3_ENC      = 0.14    # capm.4
CAPM_MET3_SPACE    = 1.34    # capm.11 in Magic (1.2 from the bottom plate)
MET4_VIA3_ENC      = 0.065   # m4.3

# drawing choices
SD_STRIP           = LICON_GATE_SPACE + LICON + LICON_GATE_SPACE
SD_END             = LICON_GATE_SPACE + LICON + DIFF_LICON_END
STRAP_GAP          = 0.20    # diffusion to gate strap: li.3 between li strips
STRAP              = LICON + 2 * POLY_LICON_ENC
BAR                = 0.50    # metal1 and metal2 bars
TAP                = LICON + 2 * TAP_LICON_ENC


@dataclass
class Drawn:
    extent: tuple
    terminals: dict = field(default_factory=dict)
    strips: dict = field(default_factory=dict)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union_box(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def fit(low, high, size, space):
    """Positions of the most cuts of ``size`` at ``space`` in [low, high], centred."""
    count = int(math.floor((high - low + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + math.floor((high - low - used) / 2 / GRID + 1e-9) * GRID
    return [snap(start + index * (size + space)) for index in range(count)]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
class Sketch:
    """Shapes in a device's own coordinates, placed into a cell at the end."""

    def __init__(self):
        self.shapes = []

    def rect(self, layer, box):
        x0, y0, x1, y1 = (snap(value) for value in box)
        assert x1 > x0 and y1 > y0, (layer, box)
        self.shapes.append((layer, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def cuts(self, layer, box, size, space):
        placed = []
        for x in fit(box[0], box[2], size, space):
            for y in fit(box[1], box[3], size, space):
                placed.append(self.rect(layer, (x, y, x + size, y + size)))
        assert placed, (layer, box)
        return placed

    def extent(self):
        return union_box(*(box for _, box in self.shapes))

    def place(self, cell, origin=(0, 0), rotation=0, mirror=False):
        def move(box):
            corners = []
            for x, y in ((box[0], box[1]), (box[2], box[3])):
                if mirror:
                    y = -y
                for _ in range((rotation // 90) % 4):
                    x, y = -y, x
                corners.append((x + origin[0], y + origin[1]))
            (xa, ya), (xb, yb) = corners
            return (snap(min(xa, xb)), snap(min(ya, yb)), snap(max(xa, xb)), snap(max(ya, yb)))

        assert rotation % 90 == 0
        for layer, box in self.shapes:
            moved = move(box)
            cell.add(gdstk.rectangle(moved[:2], moved[2:], *LAYERS[layer]))
        return move


def label(cell, text, layer, box):
    """Port label at the centre of a terminal shape."""
    cell.add(gdstk.Label(text, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2),
                         layer=LABELS[layer][0], texttype=LABELS[layer][1]))


# ----------------------------------------------------------------------------
# Contacts and taps
# ----------------------------------------------------------------------------
def li_to_met1(sketch, li_box):
    """Mcon array inside an li shape, with its metal1 cover."""
    cuts = sketch.cuts("mcon", li_box, MCON, MCON_SPACE)
    cover = union_box(*cuts)
    return sketch.rect("met1", grow(cover, MET1_MCON_END))


def tap_bar(sketch, box, kind):
    """Tap diffusion with licon, li, mcon and metal1; returns the metal1 bar."""
    sketch.rect("tap", box)
    sketch.rect("nsdm" if kind == "n" else "psdm", grow(box, IMPLANT_ENC))
    inner = grow(box, -TAP_LICON_ENC)
    licons = sketch.cuts("licon", inner, LICON, LICON_SPACE)
    li = sketch.rect("li", grow(union_box(*licons), LI_LICON_ENC, 0))
    return li_to_met1(sketch, li)


def tap_ring(sketch, outer, kind, width=TAP):
    """Closed tap ring inside ``outer``; returns its metal1 sides."""
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width + LICON_SPACE, x0 + width, y1 - width - LICON_SPACE),
             (x1 - width, y0 + width + LICON_SPACE, x1, y1 - width - LICON_SPACE)]
    implant = "nsdm" if kind == "n" else "psdm"
    metal = []
    for index, side in enumerate(sides):
        full = side if index < 2 else (side[0], y0, side[2], y1)
        sketch.rect("tap", full)
        sketch.rect(implant, grow(full, IMPLANT_ENC))
        inner = grow(side, -TAP_LICON_ENC) if index < 2 else (
            side[0] + TAP_LICON_ENC, side[1], side[2] - TAP_LICON_ENC, side[3])
        licons = sketch.cuts("licon", inner, LICON, LICON_SPACE)
        li = union_box(*licons)
        li = grow(li, LI_LICON_ENC, 0) if index < 2 else grow(li, 0, LI_LICON_ENC)
        sketch.rect("li", li)
        metal.append(li_to_met1(sketch, li))

    # close the metal1 ring at the corners
    for side in metal[2:]:
        sketch.rect("met1", (side[0], metal[0][1], side[2], metal[1][3]))
    return metal


# ----------------------------------------------------------------------------
# MOS transistors
# ----------------------------------------------------------------------------
def mos_sketch(kind, w, l, nf=1, dummies=0, gate_ends=("top",), tap=True, body_to_source=False):
    finger = snap(w / nf)
    assert abs(finger * nf - w) < 1e-6 and finger >= GATE_WIDTH_MIN, (w, nf)
    assert dummies == 0 or (nf % 2 == 0 and "bottom" not in gate_ends)
    sketch = Sketch()
    gates = nf + 2 * dummies
    pitch = l + SD_STRIP
    length = 2 * SD_END + gates * l + (gates - 1) * SD_STRIP
    sketch.rect("diff", (0, 0, length, finger))
    sketch.rect("nsdm" if kind == "n" else "psdm", grow((0, 0, length, finger), IMPLANT_ENC))
    strap_low = -(STRAP_GAP + STRAP)

    # gates and their straps
    gate_x = [SD_END + index * pitch for index in range(gates)]
    active = gate_x[dummies:gates - dummies]
    top = finger + STRAP_GAP + STRAP if "top" in gate_ends else finger + POLY_ENDCAP
    bottom = strap_low if "bottom" in gate_ends else -POLY_ENDCAP
    for x in active:
        sketch.rect("poly", (x, bottom, x + l, top))
    terminals = {}
    for end in gate_ends:
        y = finger + STRAP_GAP if end == "top" else strap_low
        pad = poly_contacts(sketch, (active[0], y, active[-1] + l, y + STRAP))
        if end == "top":
            bar = (min(pad[0], 0), pad[1], max(pad[2], length), pad[1] + BAR)
        else:
            bar = (min(pad[0], 0), pad[3] - BAR, max(pad[2], length), pad[3])
        terminals["gate" if end == gate_ends[0] else "gate_" + end] = ("met1", sketch.rect("met1", bar))

    # dummy gates, strapped below the row and tied to the source bar
    for group in (gate_x[:dummies], gate_x[gates - dummies:]) if dummies else ():
        for x in group:
            sketch.rect("poly", (x, strap_low, x + l, finger + POLY_ENDCAP))
        poly_contacts(sketch, (group[0], strap_low, group[-1] + l, strap_low + STRAP))

    # source and drain strips
    strips = {"source": [], "drain": []}
    for index in range(gates + 1):
        x = DIFF_LICON_END if index == 0 else gate_x[index - 1] + l + LICON_GATE_SPACE
        inner = dummies <= index <= gates - dummies
        role = "drain" if inner and (index - dummies) % 2 else "source"
        licons = sketch.cuts("licon", (x, DIFF_LICON_END, x + LICON, finger - DIFF_LICON_END),
                             LICON, LICON_SPACE)
        li = sketch.rect("li", grow(union_box(*licons), 0, LI_LICON_ENC))
        metal = li_to_met1(sketch, li)
        if role == "drain" or "bottom" in gate_ends:
            centre = (metal[0] + metal[2]) / 2
            metal = sketch.rect("met1", (centre - VIA1 / 2 - VIA1_ENC, metal[1],
                                         centre + VIA1 / 2 + VIA1_ENC, metal[3]))
        strips[role].append(metal)

    # drain comb on metal2, above the gate bar
    drain_low = terminals["gate"][1][3] + MET1_SPACE if "top" in gate_ends else finger + STRAP_GAP
    terminals["drain"] = ("met2", comb(sketch, strips["drain"], "met2", drain_low, drain_low + BAR))

    # source comb, on metal1 below the row or on metal2 below a lower gate bar
    if "bottom" in gate_ends:
        lower_gate = terminals["gate" if gate_ends[0] == "bottom" else "gate_bottom"][1]
        source_top = lower_gate[1] - MET1_SPACE
        terminals["source"] = ("met2", comb(sketch, strips["source"], "met2", source_top - BAR, source_top))
    else:
        source_top = -0.30 if not dummies else strap_low + POLY_LICON_ENC
        terminals["source"] = ("met1", comb(sketch, strips["source"], "met1", source_top - BAR, source_top,
                                            span=(0, length)))
    source = terminals["source"][1]

    # body tap below the source bar
    well = [grow((0, 0, length, finger), NWELL_DIFF_ENC)]
    if tap:
        tap_top = min(source[1], strap_low) - MET1_SPACE + (TAP_LICON_ENC - MET1_MCON_END)
        tap_box = (0, tap_top - TAP, length, tap_top)
        body = tap_bar(sketch, tap_box, "p" if kind == "n" else "n")
        well.append(grow(tap_box, NWELL_DIFF_ENC))
        if body_to_source:
            assert terminals["source"][0] == "met1"
            body = sketch.rect("met1", (min(body[0], source[0]), body[1], max(body[2], source[2]), source[3]))
        terminals["body"] = ("met1", body)
    if kind == "p":
        sketch.rect("nwell", union_box(*well))
    return sketch, terminals, strips


def comb(sketch, strips, layer, low, high, span=None):
    """Bar from ``low`` to ``high`` joining metal1 strips, through via1 on metal2."""
    left, right = min(s[0] for s in strips), max(s[2] for s in strips)
    if span:
        left, right = min(left, span[0]), max(right, span[1])
    bar = sketch.rect(layer, (left, low, right, high))
    for strip in strips:
        if layer == "met1":
            sketch.rect("met1", (strip[0], min(strip[1], low), strip[2], max(strip[3], high)))
            continue
        cuts = union_box(*sketch.cuts("via1", grow(strip, -VIA1_ENC, -VIA1_END), VIA1, VIA1_SPACE))
        sketch.rect("met2", (strip[0], min(cuts[1] - VIA1_END, low), strip[2], max(cuts[3] + VIA1_END, high)))
    return bar


def poly_contacts(sketch, strap):
    """Poly strap with licons, NPC, li and a metal1 cover; returns the metal1."""
    if strap[2] - strap[0] < LICON + 2 * POLY_LICON_ENC:
        centre = (strap[0] + strap[2]) / 2
        strap = (centre - LICON / 2 - POLY_LICON_ENC, strap[1], centre + LICON / 2 + POLY_LICON_ENC, strap[3])
    sketch.rect("poly", strap)
    row = union_box(*sketch.cuts("licon", grow(strap, -POLY_LICON_ENC), LICON, LICON_SPACE))
    sketch.rect("npc", grow(row, NPC_LICON_ENC))
    return li_to_met1(sketch, sketch.rect("li", grow(row, LI_LICON_ENC)))


def finish(sketch, cell, origin, rotation, mirror, terminals, strips=None):
    move = sketch.place(cell, origin, rotation, mirror)
    placed = {name: (layer, move(box)) for name, (layer, box) in terminals.items()}
    placed_strips = {role: [move(box) for box in boxes] for role, boxes in (strips or {}).items()}
    return Drawn(move(sketch.extent()), placed, placed_strips)


def mos(cell, kind, w, l, nf=1, origin=(0, 0), rotation=0, mirror=False,
        dummies=0, gate_ends=("top",), tap=True, body_to_source=False):
    """nfet_01v8 (kind "n") or pfet_01v8 (kind "p") as one row of fingers.

    Sources join on a metal1 bar below the row, drains on a metal2 bar above
    the metal1 gate bar. The body tap runs below the source bar. Terminals:
    gate, source, drain and body; strips holds each source and drain strip's
    metal1.
    """
    sketch, terminals, strips = mos_sketch(kind, w, l, nf, dummies, gate_ends, tap, body_to_source)
    return finish(sketch, cell, origin, rotation, mirror, terminals, strips)


def junctions(w, nf, dummies=0):
    """ad, as, pd, ps (um2, um) of a row drawn by ``mos``, as ngspice takes them.

    Each strip counts its drawn area and its whole outline, gate edges
    included. With dummies, the end source strips are shared with them and
    count half, which is what Magic gives the active fingers.
    """
    finger = w / nf
    drains = (nf + 1) // 2
    sources = nf + 1 - drains
    end_drains = nf % 2
    end_sources = 2 - end_drains
    inner_sources = sources - end_sources
    drain_length = (drains - end_drains) * SD_STRIP + end_drains * SD_END
    if dummies:
        source_area = (inner_sources + 1) * SD_STRIP * finger
        source_perimeter = (inner_sources + 1) * 2 * (finger + SD_STRIP)
    else:
        source_length = inner_sources * SD_STRIP + end_sources * SD_END
        source_area = source_length * finger
        source_perimeter = 2 * sources * finger + 2 * source_length
    return {"ad": round(drain_length * finger, 4), "as": round(source_area, 4),
            "pd": round(2 * drains * finger + 2 * drain_length, 4), "ps": round(source_perimeter, 4)}


# ----------------------------------------------------------------------------
# Isolated p-well
# ----------------------------------------------------------------------------
def pocket(cell, w, l, nf=1, origin=(0, 0), rotation=0, mirror=False, body_to_source=False):
    """nfet_01v8 in a p-well isolated by deep n-well and an n-well ring.

    The nfet's tap contacts the isolated p-well (terminal body). The n-well
    ring's own tap ring is terminal ring, to be tied to VDD.
    """
    sketch, terminals, strips = mos_sketch("n", w, l, nf, body_to_source=body_to_source)
    core = union_box(*(box for layer, box in sketch.shapes if layer in ("diff", "tap")))

    # deep n-well under an n-well ring that overlaps its edge
    hole = grow(core, NWELL_NDIFF_SPACE)
    dnwell = sketch.rect("dnwell", grow(hole, NWELL_DNWELL_IN))
    outer = grow(dnwell, NWELL_DNWELL_OUT)
    for box in ((outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3]),
                (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])):
        sketch.rect("nwell", box)
    ring = tap_ring(sketch, grow(outer, -NWELL_DIFF_ENC), "n")
    terminals["ring"] = ("met1", ring[0])
    return finish(sketch, cell, origin, rotation, mirror, terminals, strips)


# ----------------------------------------------------------------------------
# Substrate ring and via stacks
# ----------------------------------------------------------------------------
def substrate_ring(cell, box, origin=(0, 0), kind="p"):
    """Tap ring whose outer edge is ``box``; terminal tap is its bottom side."""
    sketch = Sketch()
    ring = tap_ring(sketch, box, kind)
    return finish(sketch, cell, origin, 0, False, {"tap": ("met1", ring[0])})


STACK = [
    # lower, cut, upper, cut size, cut space, lower enclosure, upper enclosure
    ("li",   "mcon", "met1", MCON, MCON_SPACE, 0.0,      MET1_MCON_END),
    ("met1", "via1", "met2", VIA1, VIA1_SPACE, VIA1_END, VIA1_END),
    ("met2", "via2", "met3", VIA2, VIA2_SPACE, VIA2_ENC, VIA2_ENC),
    ("met3", "via3", "met4", VIA3, VIA3_SPACE, VIA3_ENC, MET4_VIA3_ENC),
]


def via_stack(cell, box, bottom="li", top="met4", origin=(0, 0)):
    """Every metal from ``bottom`` to ``top`` over ``box``, with cut arrays between."""
    sketch = Sketch()
    names = [level[0] for level in STACK] + ["met4"]
    first, last = names.index(bottom), names.index(top)
    for lower, cut, upper, size, space, lower_enc, upper_enc in STACK[first:last]:
        sketch.rect(lower, box)
        sketch.cuts(cut, grow(box, -max(lower_enc, upper_enc)), size, space)
    sketch.rect(top, box)
    terminals = {name: (name, box) for name in names[first:last + 1]}
    return finish(sketch, cell, origin, 0, False, terminals)


# ----------------------------------------------------------------------------
# High-resistance poly resistor
# ----------------------------------------------------------------------------
def res_high_po(cell, w, l, origin=(0, 0), rotation=0, mirror=False):
    """res_high_po of width ``w`` and body ``l`` along y, heads on metal1.

    The body is the poly-resistor marker (66/13), which ends at the contact
    slots. Terminals: minus (bottom head) and plus (top head).
    """
    assert any(abs(w - width) < 1e-9 for width in RES_WIDTHS), w
    sketch = Sketch()
    head = RES_SLOT_LENGTH + RES_SLOT_BORDER
    poly = sketch.rect("poly", (0, -head, w, l + head))
    sketch.rect("polyres", (0, 0, w, l))
    rpm = grow(poly, RES_RPM_ENC)
    if rpm[2] - rpm[0] < RES_RPM_WIDTH:
        extra = (RES_RPM_WIDTH - (rpm[2] - rpm[0])) / 2
        rpm = grow(rpm, extra, 0)
    sketch.rect("rpm", rpm)
    sketch.rect("psdm", grow(poly, RES_PSDM_ENC))
    sketch.rect("npc", grow(poly, RES_NPC_ENC))

    # contact heads
    terminals = {}
    xs = fit(RES_SLOT_BORDER, w - RES_SLOT_BORDER, RES_SLOT, RES_SLOT_SPACE)
    for name, y0 in (("minus", -RES_SLOT_LENGTH), ("plus", l)):
        slots = [sketch.rect("licon", (x, y0, x + RES_SLOT, y0 + RES_SLOT_LENGTH)) for x in xs]
        span = union_box(*slots)
        li = (span[0] - LI_LICON_ENC, span[1], span[2] + LI_LICON_ENC, span[3])
        if name == "minus":
            li = (li[0], li[1] - LI_LICON_ENC, li[2], li[3])
        else:
            li = (li[0], li[1], li[2], li[3] + LI_LICON_ENC)
        li = sketch.rect("li", li)
        terminals[name] = ("met1", li_to_met1(sketch, li))
    return finish(sketch, cell, origin, rotation, mirror, terminals)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
def cap_mim(cell, w, l, origin=(0, 0), rotation=0, mirror=False, via_pitch=VIA3 + VIA3_SPACE):
    """cap_mim_m3_1 of ``w`` x ``l``: top plate on metal4, bottom plate metal3.

    Terminals: top (metal4 over the plate) and bottom (the metal3 plate).
    Unrelated metal3 must stay CAPM_MET3_SPACE from the capm edge, while
    metal3 drawn touching the plate is part of the bottom plate.

    Keep via3 at its minimum pitch. Magic then merges the cuts into one
    contact, and a 212 um plate extracts in seconds instead of minutes.
    """
    assert min(w, l) >= CAPM_WIDTH_MIN
    sketch = Sketch()
    capm = sketch.rect("capm", (0, 0, w, l))
    bottom = sketch.rect("met3", grow(capm, CAPM_MET3_ENC))
    top = sketch.rect("met4", grow(capm, MET4_VIA3_ENC - CAPM_VIA3_ENC))
    sketch.cuts("via3", grow(capm, -CAPM_VIA3_ENC), VIA3, via_pitch - VIA3)
    return finish(sketch, cell, origin, rotation, mirror, {"top": ("met4", top), "bottom": ("met3", bottom)})


# ----------------------------------------------------------------------------
# Antenna diode
# ----------------------------------------------------------------------------
def diode(cell, w, l, origin=(0, 0)):
    """diode_pw2nd_05v5: n+ diffusion of ``w`` x ``l`` in the substrate.

    Terminal cathode is on metal1. The anode is the substrate, held at VSS
    by the nearest substrate tap.
    """
    sketch = Sketch()
    body = sketch.rect("diff", (0, 0, w, l))
    sketch.rect("diode", body)
    sketch.rect("nsdm", grow(body, IMPLANT_ENC))
    licons = sketch.cuts("licon", grow(body, -DIFF_LICON_END), LICON, LICON_SPACE)
    li = sketch.rect("li", grow(union_box(*licons), 0, LI_LICON_ENC))
    cathode = li_to_met1(sketch, li)
    return finish(sketch, cell, origin, 0, False, {"cathode": ("met1", cathode)})


# ----------------------------------------------------------------------------
# Writing a cell
# ----------------------------------------------------------------------------
GDS = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds"


def write_cell(draw, name):
    """Draw one cell into a library of its own, write build/gds/NAME.gds and print its size.

    Returns what draw returned, the cell first.
    """
    GDS.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    drawn = draw(library)
    library.write_gds(GDS / f"{name}.gds")
    (x0, y0), (x1, y1) = drawn[0].bounding_box()
    print(f"{GDS / (name + '.gds')}  {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")
    return drawn
