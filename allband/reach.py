# ----------------------------------------------------------------------------
# reach.py    inner core nets named by the top level and the benches
# ----------------------------------------------------------------------------
"""Usage: python3 -m allband.reach EXTRACTED, from the project root.

The top level and the benches reach nets inside the core as xcore.NET. Such a
name holds only if NET is a net of allband_core by that very name, in the
schematic and in the extracted netlist alike. A name through a block, such as
xcore.xcg.d1, exists in the hierarchical schematic alone; on a flat extracted
core ngspice makes a new node for it, held by whatever the line attaches.
Device probes (@m.xcore...) are not nets and are left out.
"""
import pathlib
import re
import sys

from . import MeasurementError
from .model.netlist import read_cells

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = "allband_core"
INSTANCE = "xcore"
SCHEMATIC = ["circuit/allband_core.spice", "circuit/allband_inv.spice", "circuit/allband_cg.spice",
             "circuit/allband_comb.spice", "circuit/allband_bias.spice", "circuit/allband_decap.spice"]
SOURCES = ["circuit/allband.spice", "benches/*.sp", "benches/*.spice"]

NAME = re.compile(rf"(?<![@\w.]){INSTANCE}\.([\w.\[\]]*\w)", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Names in the sources
# ----------------------------------------------------------------------------

def references(text):
    """[(line number, inner name)] of every xcore.NAME outside comments."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0] if " $ " in raw or raw.startswith("$") else raw
        if line.lstrip().startswith("*"):
            continue
        found += [(number, match.group(1).lower()) for match in NAME.finditer(line)]
    return found


def source_files(root=ROOT, patterns=SOURCES):
    files = []
    for pattern in patterns:
        matched = sorted(root.glob(pattern))
        if not matched:
            raise MeasurementError(f"no file matches {pattern}")
        files += matched
    return files


# ----------------------------------------------------------------------------
# Nets of the core
# ----------------------------------------------------------------------------

def nets(cell):
    return set(cell.ports) | {node for element in cell.elements for node in element.nodes}


def schematic_net(cells, name):
    """True where a dotted name walks from allband_core through its instances to a net."""
    cell = cells[CORE]
    *path, net = name.split(".")
    for instance in path:
        element = next((element for element in cell.elements if element.name == instance), None)
        if element is None or element.model not in cells:
            return False
        cell = cells[element.model]
    return net in nets(cell)


def read_core(text, where):
    cells = read_cells(text)
    if CORE not in cells:
        raise MeasurementError(f"{where} holds no {CORE}")
    return cells


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def misses(files, schematic_text, extracted_text, root=ROOT):
    """[(file, line, name, views that lack it)] and the number of names read."""
    cells = read_core(schematic_text, "the schematic")
    flat = nets(read_core(extracted_text, "the extracted netlist")[CORE])
    missed, count = [], 0
    for path in files:
        for number, name in references(path.read_text()):
            count += 1
            lacking = [view for view, holds in (("schematic", schematic_net(cells, name)), ("extracted", name in flat))
                       if not holds]
            if lacking:
                missed.append((str(path.relative_to(root)), number, name, lacking))
    return missed, count


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m allband.reach EXTRACTED", file=sys.stderr)
        return 2
    try:
        extracted = pathlib.Path(argv[1]).read_text()
        schematic = "\n".join((ROOT / path).read_text() for path in SCHEMATIC)
        missed, count = misses(source_files(), schematic, extracted)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if count == 0:
        print("error: no xcore.NAME found in the sources", file=sys.stderr)
        return 1
    for path, number, name, lacking in missed:
        print(f"{path}:{number}: xcore.{name} is no net of {CORE} in the {' and '.join(lacking)} view")
    print(f"{count} names read, {len(missed)} missing")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
