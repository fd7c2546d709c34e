# ----------------------------------------------------------------------------
# netlist.py    extracted cells read into elements and device groups
# ----------------------------------------------------------------------------
import re
from collections import Counter
from dataclasses import dataclass, field

from .. import MeasurementError

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR_PREFIX = "sky130_fd_pr__res_high_po"


@dataclass
class Element:
    """One netlist line: a kit device (X), a capacitor (C) or a resistor (R)."""
    name: str
    nodes: list
    model: str
    parameters: str
    value: float = 0.0

    @property
    def kind(self):
        if self.model in MOS_MODELS:
            return "mos"
        if self.model.startswith(RESISTOR_PREFIX) or self.model == "resistor":
            return "resistor"
        if self.model in (MIM_MODEL, "capacitor"):
            return "capacitor"
        if self.model == "inductor":
            return "inductor"
        if self.model == "source":
            return "source"
        return "other"

    def line(self, name, nodes):
        """The element as a netlist line under a new name and nodes."""
        if self.model in ("capacitor", "resistor", "inductor", "source"):
            return f"{name} {' '.join(nodes)} {self.parameters}"
        return f"{name} {' '.join(nodes)} {self.model} {self.parameters}".rstrip()


@dataclass
class Cell:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line starts the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _element(line):
    tokens = line.split()
    # a kit subcircuit writes its values as r='1e-2'; take the bare number
    if tokens[0][0].lower() in "crl" and len(tokens) > 3:
        tokens[3] = re.sub(r"^[rcl]='?([^']*)'?$", r"\1", tokens[3], flags=re.IGNORECASE)
    name = tokens[0].lower()
    letter = name[0]
    if letter in "crl":
        if len(tokens) < 4:
            raise MeasurementError(f"unparsed element line: {line}")
        value = _number(tokens[3]) if letter == "c" else 0.0
        kind = {"c": "capacitor", "r": "resistor", "l": "inductor"}[letter]
        return Element(name, [tokens[1].lower(), tokens[2].lower()], kind, " ".join(tokens[3:]), value)
    if letter in "vi":
        if len(tokens) < 3:
            raise MeasurementError(f"unparsed source line: {line}")
        return Element(name, [tokens[1].lower(), tokens[2].lower()], "source", " ".join(tokens[3:]))
    if letter != "x":
        raise MeasurementError(f"unexpected element: {line}")
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = " ".join(token for token in tokens[1:] if "=" in token)
    model = positional[-1]
    if not model.startswith("sky130_fd_pr__"):
        model = model.lower()
    return Element(name, [node.lower() for node in positional[:-1]], model, parameters)


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(token):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", token.lower())
    if not match:
        raise MeasurementError(f"unparsed value {token}")
    return float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)


def read_cells(text):
    """{name: Cell} for every .subckt in a netlist, nodes and names in lower case."""
    lines = _logical_lines(text)
    cells, current = {}, None
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            tokens = line.split()
            current = Cell(tokens[1].lower(), [token.lower() for token in tokens[2:] if "=" not in token])
        elif lower.startswith(".ends"):
            if current is None:
                raise MeasurementError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif lower.startswith("."):
            continue
        elif current is not None:
            current.elements.append(_element(line))
    if current is not None:
        raise MeasurementError(f"cell {current.name} has no .ends")
    return cells


def flatten(cell, library):
    """The cell's elements with every call of a cell in library replaced by that
    cell's elements, named and netted below the instance (r_xl1a_r31, xl1a.net27)."""
    elements = []
    for element in cell.elements:
        inner = library.get(element.model.lower())
        if element.kind != "other" or inner is None:
            elements.append(element)
            continue
        if len(inner.ports) != len(element.nodes):
            raise MeasurementError(f"{element.name} has {len(element.nodes)} nodes for {inner.name}'s {len(inner.ports)} ports")
        mapping = dict(zip(inner.ports, element.nodes))
        for child in flatten(inner, library):
            nodes = [mapping.get(node, f"{element.name}.{node}") for node in child.nodes]
            elements.append(Element(f"{child.name[0]}_{element.name}_{child.name}", nodes, child.model,
                                    child.parameters, child.value))
    return elements


def read_elements(text):
    """Elements at the top level of a deck, outside any .subckt."""
    elements, depth = [], 0
    for line in _logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            depth += 1
        elif lower.startswith(".ends"):
            depth -= 1
        elif not lower.startswith(".") and depth == 0:
            elements.append(_element(line))
    return elements


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

@dataclass
class Group:
    """Fingers or segments of one device: the same model, size and nets."""
    block: str
    model: str
    channel: tuple          # the two nets that the noise current flows between
    control: str            # gate net, or "" for a resistor
    elements: list

    @property
    def key(self):
        return f"{self.block}:{self.model.removeprefix('sky130_fd_pr__')}:{self.control}:{'-'.join(self.channel)}"


def device_groups(elements, block):
    """Noisy devices of a cell, fingers joined: MOS channels and resistor bodies.

    A MOS whose drain and source are one net, and a resistor shorted on itself,
    carry no current and are left out.
    """
    groups = {}
    for element in elements:
        if element.kind == "mos":
            drain, gate, source, _ = element.nodes
            if drain == source:
                continue
            channel, control = tuple(sorted((drain, source))), gate
        elif element.kind == "resistor":
            if element.nodes[0] == element.nodes[1]:
                continue
            channel, control = tuple(sorted(element.nodes[:2])), ""
        else:
            continue
        key = (element.model, channel, control)
        groups.setdefault(key, Group(block, element.model, channel, control, [])).elements.append(element)
    return list(groups.values())


def capacitance_pairs(cell, rename):
    """Counter of capacitance (F) by unordered net pair, for the plain capacitors of a cell."""
    pairs = Counter()
    for element in cell.elements:
        if element.model == "capacitor":
            first, second = rename(element.nodes[0]), rename(element.nodes[1])
            if first is None or second is None or first == second:
                continue
            pairs[tuple(sorted((first, second)))] += element.value
    return pairs
