# ----------------------------------------------------------------------------
# devices.py    SKY130 device drawing for the allband core
# ----------------------------------------------------------------------------
"""Device drawing with gdstk, and the helpers that every layout script shares.

Every device function draws one device flat into a cell, placed at
``origin`` and turned by ``rotation`` degrees (a multiple of 90) after an
optional mirror about the x axis. It returns a ``Drawn`` record: the extent
of everything drawn and the terminal shapes, each a ``(layer, (x0, y0, x1,
y1))`` pair in the cell's coordinates.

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
    "via4":    (71, 44),
    "met5":    (72, 20),
    "capm":    (89, 44),
    "diode":   (81, 23),
}
LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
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
# via4 and metal5
VIA4               = 0.80    # via4.1
VIA4_SPACE         = 0.80    # via4.2
VIA4_ENC           = 0.19    # via4.4, met4 around via4
MET5_ENC           = 0.31    # m5.3
MET5_WIDTH         = 1.60    # m5.1
# poly head of one finger
HEAD_POLY_ENC      = 0.05    # licon.8, across the finger
HEAD_SPACE         = 0.136   # diagonal poly.2 between heads a finger apart

# drawing choices
SD_STRIP           = LICON_GATE_SPACE + LICON + LICON_GATE_SPACE
SD_END             = LICON_GATE_SPACE + LICON + DIFF_LICON_END
STRAP_GAP          = 0.20    # diffusion to gate strap: li.3 between li strips
STRAP              = LICON + 2 * POLY_LICON_ENC
BAR                = 0.50    # metal1 and metal2 bars
TAP                = LICON + 2 * TAP_LICON_ENC
TIE_REACH          = MET1_SPACE + BAR    # gate bar beyond the row, to the tie between its two bars
SOURCE_TOP         = -0.30   # top of the source bar below a row without dummies
STRIP_REACH        = 0.75    # metal2 on a strip from its end at the bar, with both ends contacted

# sheet and contact resistance (ohm/sq, ohm), extract section of the Magic technology file
POLY_SHEET         = 48.2
LICON_POLY         = 152.0
MCON_OHMS          = 9.3

# cut arrays of at least this many cuts are written as one array reference
ARRAY_MIN          = 16


@dataclass
class Gate:
    """A row's gate as drawn, for its resistance.

    ``runs`` holds, for each contacted end, the poly run of gate length from
    the diffusion edge to the contact, and ``licons`` and ``mcons`` the cuts
    that the end shares among all fingers.
    """
    finger: float
    length: float
    nf: int
    ends: tuple
    runs: tuple
    licons: tuple
    mcons: tuple


@dataclass
class Drawn:
    extent: tuple
    terminals: dict = field(default_factory=dict)
    strips: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union_box(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def centre_x(box):
    return (box[0] + box[2]) / 2


def fit(low, high, size, space):
    """Positions of the most cuts of ``size`` at ``space`` in [low, high], centred."""
    count = int(math.floor((high - low + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + math.floor((high - low - used) / 2 / GRID + 1e-9) * GRID
    return [snap(start + index * (size + space)) for index in range(count)]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def parse(path):
    """Instances of a block's netlist, keyed by lower-case name.

    Each is a dict of its parameters, with its nodes under "nodes" and its
    model or subcircuit under "model".
    """
    devices = {}
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        fields = line.split()
        params = {key.lower(): float(value) for key, value in
                  (item.split("=", 1) for item in fields if "=" in item)}
        nodes = [item for item in fields[1:] if "=" not in item]
        devices[fields[0].lower()] = {"nodes": nodes[:-1], "model": nodes[-1], **params}
    return devices


# ----------------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------------
# Large cut arrays go into the GDS as one reference to a one-cut cell,
# because GDSII writes a polygon's repetition out as that many polygons.
# signoff flattens the layout before Magic reads it, so Magic still sees
# every cut in the cell that holds its metals.
CUT_CELLS = {}


def cut_cell(layer, width, height):
    key = (layer, snap(width), snap(height))
    if key not in CUT_CELLS:
        name = f"allband_{layer}_{round(key[1] * 1000)}x{round(key[2] * 1000)}"
        cell = gdstk.Cell(name)
        cell.add(gdstk.rectangle((0, 0), (key[1], key[2]), *LAYERS[layer]))
        CUT_CELLS[key] = cell
    return CUT_CELLS[key]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
class Sketch:
    """Shapes in a device's own coordinates, placed into a cell at the end."""

    def __init__(self):
        self.shapes = []
        self.arrays = []
        self.gate = None

    def rect(self, layer, box):
        x0, y0, x1, y1 = (snap(value) for value in box)
        assert x1 > x0 and y1 > y0, (layer, box)
        self.shapes.append((layer, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def cuts(self, layer, box, size, space):
        """The most cuts that fit in ``box``; returns the box they cover."""
        xs, ys = fit(box[0], box[2], size, space), fit(box[1], box[3], size, space)
        assert xs and ys, (layer, box)
        if len(xs) * len(ys) >= ARRAY_MIN:
            self.arrays.append((layer, (xs[0], ys[0], xs[0] + size, ys[0] + size), len(xs), len(ys),
                                size + space))
        else:
            for x in xs:
                for y in ys:
                    self.rect(layer, (x, y, x + size, y + size))
        return (xs[0], ys[0], snap(xs[-1] + size), snap(ys[-1] + size))

    def extent(self):
        boxes = [box for _, box in self.shapes]
        for _, first, columns, rows, pitch in self.arrays:
            boxes.append((first[0], first[1], first[2] + (columns - 1) * pitch, first[3] + (rows - 1) * pitch))
        return union_box(*boxes)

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
        turned = (rotation // 90) % 2 == 1
        for layer, first, columns, rows, pitch in self.arrays:
            last = (first[0] + (columns - 1) * pitch, first[1] + (rows - 1) * pitch,
                    first[2] + (columns - 1) * pitch, first[3] + (rows - 1) * pitch)
            a, b = move(first), move(last)
            low = (min(a[0], b[0]), min(a[1], b[1]))
            if turned:
                columns, rows = rows, columns
            unit = cut_cell(layer, a[2] - a[0], a[3] - a[1])
            cell.add(gdstk.Reference(unit, low, columns=columns, rows=rows, spacing=(pitch, pitch)))
        return move


def rect(cell, layer, box):
    """One rectangle on a layer named in LAYERS, snapped to the grid; returns its box, lower corner first."""
    x0, y0, x1, y1 = (snap(value) for value in box)
    box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    assert box[2] > box[0] and box[3] > box[1], (layer, box)
    cell.add(gdstk.rectangle(box[:2], box[2:], *LAYERS[layer]))
    return box


def cuts(cell, layer, box, size, space):
    """Cut array in ``box``, drawn straight into a cell; returns the box it covers."""
    sketch = Sketch()
    covered = sketch.cuts(layer, box, size, space)
    sketch.place(cell)
    return covered


def label(cell, text, layer, box):
    """Port label at the centre of a terminal shape."""
    cell.add(gdstk.Label(text, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2),
                         layer=LABELS[layer][0], texttype=LABELS[layer][1]))


# ----------------------------------------------------------------------------
# Contacts and taps
# ----------------------------------------------------------------------------
def li_to_met1(sketch, li_box):
    """Mcon array inside an li shape, with its metal1 cover."""
    cover = sketch.cuts("mcon", li_box, MCON, MCON_SPACE)
    return sketch.rect("met1", grow(cover, MET1_MCON_END))


def tap_bar(sketch, box, kind):
    """Tap diffusion with licon, li, mcon and metal1; returns the metal1 bar."""
    sketch.rect("tap", box)
    sketch.rect("nsdm" if kind == "n" else "psdm", grow(box, IMPLANT_ENC))
    licons = sketch.cuts("licon", grow(box, -TAP_LICON_ENC), LICON, LICON_SPACE)
    li = sketch.rect("li", grow(licons, LI_LICON_ENC, 0))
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
        li = sketch.cuts("licon", inner, LICON, LICON_SPACE)
        li = grow(li, LI_LICON_ENC, 0) if index < 2 else grow(li, 0, LI_LICON_ENC)
        sketch.rect("li", li)
        metal.append(li_to_met1(sketch, li))

    # close the metal1 ring at the corners
    for side in metal[2:]:
        sketch.rect("met1", (side[0], metal[0][1], side[2], metal[1][3]))
    return metal


def cut_count(size, space, box):
    """Cuts that ``fit`` places in ``box``."""
    return len(fit(box[0], box[2], size, space)) * len(fit(box[1], box[3], size, space))


# ----------------------------------------------------------------------------
# MOS transistors
# ----------------------------------------------------------------------------
def mos_sketch(kind, w, l, nf=1, dummies=0, gate_ends=("top",), tap=True, body_to_source=False,
               ties=("left", "right")):
    """One row of fingers in its own coordinates; returns (sketch, terminals, strips).

    The sketch's ``gate`` is the drawn gate. With gates contacted at both ends, metal1 ties join the two gate bars
    beyond the row ends named in ``ties``, the sources join on a metal2 bar
    under the lower gate bar and dummies are tied on li to their own source
    strip. The body tap then keeps its place, so a pocket's well is the same
    as with one contacted end.
    """
    finger = snap(w / nf)
    assert abs(finger * nf - w) < 1e-6 and finger >= GATE_WIDTH_MIN, (w, nf)
    both = "top" in gate_ends and "bottom" in gate_ends
    assert not both or tuple(gate_ends) == ("top", "bottom"), gate_ends
    assert dummies == 0 or (nf % 2 == 0 and ("bottom" not in gate_ends or (both and dummies >= 2)))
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
    left = -TIE_REACH if both and "left" in ties else 0
    right = length + TIE_REACH if both and "right" in ties else length
    terminals = {}
    licons, mcons = [], []
    for end in gate_ends:
        y = finger + STRAP_GAP if end == "top" else strap_low
        pad, cut_rows = poly_contacts(sketch, (active[0], y, active[-1] + l, y + STRAP), counts=True)
        licons.append(cut_rows[0])
        mcons.append(cut_rows[1])
        if end == "top":
            bar = (min(pad[0], left), pad[1], max(pad[2], right), pad[1] + BAR)
        else:
            bar = (min(pad[0], left), pad[3] - BAR, max(pad[2], right), pad[3])
        terminals["gate" if end == gate_ends[0] else "gate_" + end] = ("met1", sketch.rect("met1", bar))
    sketch.gate = Gate(finger, l, nf, tuple(gate_ends), tuple(STRAP_GAP for _ in gate_ends),
                       tuple(licons), tuple(mcons))

    # source and drain strips
    strips = {"source": [], "drain": []}
    strip_li = []
    for index in range(gates + 1):
        x = DIFF_LICON_END if index == 0 else gate_x[index - 1] + l + LICON_GATE_SPACE
        inner = dummies <= index <= gates - dummies
        role = "drain" if inner and (index - dummies) % 2 else "source"
        column = sketch.cuts("licon", (x, DIFF_LICON_END, x + LICON, finger - DIFF_LICON_END), LICON, LICON_SPACE)
        li = sketch.rect("li", grow(column, 0, LI_LICON_ENC))
        strip_li.append(li)
        metal = li_to_met1(sketch, li)
        if role == "drain" or "bottom" in gate_ends:
            centre = (metal[0] + metal[2]) / 2
            metal = sketch.rect("met1", (centre - VIA1 / 2 - VIA1_ENC, metal[1],
                                         centre + VIA1 / 2 + VIA1_ENC, metal[3]))
        strips[role].append(metal)

    # dummy gates, tied to the source: strapped below the row, or on li to
    # the strip between them where the lower gate strap is in the way
    for group, strip in ((gate_x[:dummies], 1), (gate_x[gates - dummies:], gates - 1)) if dummies else ():
        for x in group:
            sketch.rect("poly", (x, strap_low, x + l, finger + POLY_ENDCAP))
        strap = (group[0], strap_low, group[-1] + l, strap_low + STRAP)
        if both:
            pad = poly_contacts(sketch, strap, metal=False)
            sketch.rect("li", (strip_li[strip][0], pad[3], strip_li[strip][2], strip_li[strip][1]))
        else:
            poly_contacts(sketch, strap)

    # ties between the two gate bars
    if both:
        upper, lower = terminals["gate"][1], terminals["gate_bottom"][1]
        for side in ties:
            x = -TIE_REACH if side == "left" else length + MET1_SPACE
            sketch.rect("met1", (x, lower[1], x + BAR, upper[3]))

    # drain comb on metal2, above the gate bar; with both ends contacted the
    # drain and source metal2 keep to opposite ends of the strips, off each other
    drain_low = terminals["gate"][1][3] + MET1_SPACE if "top" in gate_ends else finger + STRAP_GAP
    terminals["drain"] = ("met2", comb(sketch, strips["drain"], "met2", drain_low, drain_low + BAR,
                                       reach=STRIP_REACH if both else None))

    # source comb: metal1 below the row, or metal2 below a lower gate bar
    if both:
        lower_gate = terminals["gate_bottom"][1]
        terminals["source"] = ("met2", comb(sketch, strips["source"], "met2", lower_gate[1] - BAR, lower_gate[1],
                                            reach=STRIP_REACH))
    elif "bottom" in gate_ends:
        lower_gate = terminals["gate"][1]
        source_top = lower_gate[1] - MET1_SPACE
        terminals["source"] = ("met2", comb(sketch, strips["source"], "met2", source_top - BAR, source_top))
    else:
        source_top = SOURCE_TOP if not dummies else strap_low + POLY_LICON_ENC
        terminals["source"] = ("met1", comb(sketch, strips["source"], "met1", source_top - BAR, source_top,
                                            span=(0, length)))
    source = terminals["source"][1]

    # body tap below the source bar
    well = [grow((0, 0, length, finger), NWELL_DIFF_ENC)]
    if tap:
        # with both ends the tap keeps its place under the metal2 source bar
        tap_top = min(source[1], strap_low) - MET1_SPACE + (TAP_LICON_ENC - MET1_MCON_END)
        if both:
            tap_top = SOURCE_TOP - BAR - MET1_SPACE + (TAP_LICON_ENC - MET1_MCON_END)
        tap_box = (0, tap_top - TAP, length, tap_top)
        body = tap_bar(sketch, tap_box, "p" if kind == "n" else "n")
        well.append(grow(tap_box, NWELL_DIFF_ENC))
        if body_to_source and terminals["source"][0] == "met1":
            body = sketch.rect("met1", (min(body[0], source[0]), body[1], max(body[2], source[2]), source[3]))
        elif body_to_source:
            join = sketch.rect("met2", (min(body[0], source[0]), body[1], max(body[2], source[2]), source[3]))
            sketch.cuts("via1", grow(body, -VIA1_END, -VIA1_ENC), VIA1, VIA1_SPACE)
            terminals["source_tap"] = ("met2", join)
        terminals["body"] = ("met1", body)
    if kind == "p":
        sketch.rect("nwell", union_box(*well))
    return sketch, terminals, strips


def comb(sketch, strips, layer, low, high, span=None, reach=None):
    """Bar from ``low`` to ``high`` joining metal1 strips, through via1 on metal2.

    With ``reach``, via1 and metal2 cover only that length of each strip at
    the bar's end, which keeps metal2 off the strips of the other terminal.
    """
    left, right = min(s[0] for s in strips), max(s[2] for s in strips)
    if span:
        left, right = min(left, span[0]), max(right, span[1])
    bar = sketch.rect(layer, (left, low, right, high))
    for strip in strips:
        if layer == "met1":
            sketch.rect("met1", (strip[0], min(strip[1], low), strip[2], max(strip[3], high)))
            continue
        if reach and high <= strip[1]:
            strip = (strip[0], strip[1], strip[2], strip[1] + reach)
        elif reach:
            strip = (strip[0], strip[3] - reach, strip[2], strip[3])
        cuts = sketch.cuts("via1", grow(strip, -VIA1_ENC, -VIA1_END), VIA1, VIA1_SPACE)
        sketch.rect("met2", (strip[0], min(cuts[1] - VIA1_END, low), strip[2], max(cuts[3] + VIA1_END, high)))
    return bar


def poly_contacts(sketch, strap, metal=True, counts=False):
    """Poly strap with licons, NPC and li, and a metal1 cover unless ``metal`` is off.

    Returns the metal1 cover (the li without it), and with ``counts`` the
    numbers of licons and mcons as well.
    """
    if strap[2] - strap[0] < LICON + 2 * POLY_LICON_ENC:
        centre = (strap[0] + strap[2]) / 2
        strap = (centre - LICON / 2 - POLY_LICON_ENC, strap[1], centre + LICON / 2 + POLY_LICON_ENC, strap[3])
    sketch.rect("poly", strap)
    inner = grow(strap, -POLY_LICON_ENC)
    row = sketch.cuts("licon", inner, LICON, LICON_SPACE)
    sketch.rect("npc", grow(row, NPC_LICON_ENC))
    li = sketch.rect("li", grow(row, LI_LICON_ENC))
    cover = li_to_met1(sketch, li) if metal else li
    if counts:
        return cover, (cut_count(LICON, LICON_SPACE, inner), cut_count(MCON, MCON_SPACE, li))
    return cover


def finish(sketch, cell, origin, rotation, mirror, terminals, strips=None, gates=None):
    move = sketch.place(cell, origin, rotation, mirror)
    placed = {name: (layer, move(box)) for name, (layer, box) in terminals.items()}
    placed_strips = {role: [move(box) for box in boxes] for role, boxes in (strips or {}).items()}
    return Drawn(move(sketch.extent()), placed, placed_strips, gates or {})


def mos(cell, kind, w, l, nf=1, origin=(0, 0), rotation=0, mirror=False,
        dummies=0, gate_ends=("top",), tap=True, body_to_source=False, ties=("left", "right")):
    """nfet_01v8 (kind "n") or pfet_01v8 (kind "p") as one row of fingers.

    Sources join on a metal1 bar below the row, drains on a metal2 bar above
    the metal1 gate bar. The body tap runs below the source bar. Terminals:
    gate, source, drain and body, and with both ends contacted gate_bottom
    and, when the body is on the source, source_tap, the metal2 from the
    source bar over the tap. strips holds each source and drain strip's
    metal1, gates the drawn gate.
    """
    sketch, terminals, strips = mos_sketch(kind, w, l, nf, dummies, gate_ends, tap, body_to_source, ties)
    return finish(sketch, cell, origin, rotation, mirror, terminals, strips, {"gate": sketch.gate})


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
# Gate resistance
# ----------------------------------------------------------------------------
def gate_ohms(gate, parts=False):
    """Gate resistance of a drawn row, in ohms.

    Each finger is a distributed line of POLY_SHEET * finger / L, reached at
    each contacted end through its poly run and its share of the end's licon
    and mcon cuts. With both ends fed the finger gives
    R1 a + Rf (a / 2 - 1 / 6), a = (R2 + Rf / 2) / (R1 + R2 + Rf), which is
    Rf / 12 with ideal ends and R1 + Rf / 3 with one end. The fingers are in
    parallel. Metal bars and straps are taken as ideal.

    With ``parts``, returns (distributed, with runs, total): the distributed
    poly alone, then with the runs, then with the cuts as well.
    """
    line = POLY_SHEET * gate.finger / gate.length

    def finger_ohms(ends):
        if len(ends) == 1:
            return ends[0] + line / 3
        near, far = ends
        share = (far + line / 2) / (near + far + line)
        return near * share + line * (share / 2 - 1 / 6)

    runs = [POLY_SHEET * run / gate.length for run in gate.runs]
    cuts = [LICON_POLY * gate.nf / licons + MCON_OHMS * gate.nf / mcons
            for licons, mcons in zip(gate.licons, gate.mcons)]
    distributed = finger_ohms([0.0 for _ in gate.ends]) / gate.nf
    with_runs = finger_ohms(runs) / gate.nf
    total = finger_ohms([run + cut for run, cut in zip(runs, cuts)]) / gate.nf
    return (distributed, with_runs, total) if parts else total


# ----------------------------------------------------------------------------
# Isolated p-well
# ----------------------------------------------------------------------------
def pocket(cell, w, l, nf=1, origin=(0, 0), rotation=0, mirror=False, body_to_source=False,
           gate_ends=("top",)):
    """nfet_01v8 in a p-well isolated by deep n-well and an n-well ring.

    The nfet's tap contacts the isolated p-well (terminal body). The n-well
    ring's own tap ring is terminal ring, to be tied to VDD.
    """
    sketch, terminals, strips = mos_sketch("n", w, l, nf, gate_ends=gate_ends, body_to_source=body_to_source)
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
    return finish(sketch, cell, origin, rotation, mirror, terminals, strips, {"gate": sketch.gate})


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
    ("met4", "via4", "met5", VIA4, VIA4_SPACE, VIA4_ENC, MET5_ENC),
]


def via_stack(cell, box, bottom="li", top="met4", origin=(0, 0)):
    """Every metal from ``bottom`` to ``top`` over ``box``, with cut arrays between."""
    sketch = Sketch()
    names = [level[0] for level in STACK] + ["met5"]
    first, last = names.index(bottom), names.index(top)
    for lower, cut, upper, size, space, lower_enc, upper_enc in STACK[first:last]:
        sketch.rect(lower, box)
        sketch.cuts(cut, grow(box, -max(lower_enc, upper_enc)), size, space)
    sketch.rect(top, box)
    terminals = {name: (name, box) for name in names[first:last + 1]}
    return finish(sketch, cell, origin, 0, False, terminals)


def stack(cell, box, bottom, top):
    """Via stack over ``box`` snapped to the grid; returns its box."""
    box = tuple(snap(value) for value in box)
    if bottom != top:
        via_stack(cell, box, bottom, top)
    return box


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
    li = sketch.rect("li", grow(licons, 0, LI_LICON_ENC))
    cathode = li_to_met1(sketch, li)
    return finish(sketch, cell, origin, 0, False, {"cathode": ("met1", cathode)})


# ----------------------------------------------------------------------------
# Blocks and writing
# ----------------------------------------------------------------------------
GDS = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds"


@dataclass
class Block:
    """A drawn block as its placer sees it.

    ``ports`` maps each schematic port to (layer, box), ``slots`` names the
    boxes that the level above fills (a replica's diffusion gap, say) and
    ``gates`` lists the drawn gates of each signal device by instance name,
    one per row of fingers. Boxes are in the cell's own coordinates.
    """
    cell: gdstk.Cell
    ports: dict
    slots: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (x0, y0, x1, y1)


def new_library():
    return gdstk.Library(unit=1e-6, precision=5e-9)


def write(library, path):
    """Write a library with every cell that its cells reference, the cut cells included."""
    present = set(cell.name for cell in library.cells)
    for cell in list(library.cells):
        for used in cell.dependencies(True):
            if used.name not in present:
                library.add(used)
                present.add(used.name)
    library.write_gds(path)


def write_cell(draw, name):
    """Draw one block into a library of its own, write build/gds/NAME.gds and print its size.

    Returns the Block that draw returned.
    """
    GDS.mkdir(parents=True, exist_ok=True)
    library = new_library()
    block = draw(library)
    write(library, GDS / f"{name}.gds")
    x0, y0, x1, y1 = block.box()
    print(f"{GDS / (name + '.gds')}  {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")
    return block
