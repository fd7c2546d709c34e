#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# net_caps.py    extracted capacitance of the RF nets
# ----------------------------------------------------------------------------
"""Usage: python3 tools/net_caps.py, from the project root (make net-caps)."""
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.records import ROOT, commit, header, list_table, number, paragraph, run, section, write

COMMAND = ["signoff", "extract", "signoff/allband_core.toml", "allband_core"]
NETLIST = ROOT / "build" / "extracted" / "allband_core.spice"
DOC = ROOT / "doc" / "net_caps.rst"

# net: (wiring budget in fF or None, the schematic's wire-load estimate in fF)
# OUT's estimate holds C_OUT's bottom plate, 592 fF at tt, which the extraction also puts on OUT.
NETS = {"A": (40, 30), "X": (60, 15), "C": (60, 20), "B": (40, 15), "P": (40, 10), "OUT": (60, 612)}


def femtofarads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    match = re.fullmatch(r"([-+\d.eE]+)([fpna]?)", text)
    if not match:
        raise MeasurementError(f"{NETLIST}: cannot read the capacitance {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0) * 1e15


def read(netlist):
    """Capacitors as (net, net, fF), and the pairs of nets that MIM devices join."""
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is missing")
    capacitors, plates = [], set()
    for line in netlist.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1].lower(), words[2].lower(), femtofarads(words[3])))
        elif "cap_mim_m3_1" in line:
            plates.add(frozenset(word.lower() for word in words[1:3]))
    if not capacitors:
        raise MeasurementError(f"{netlist} holds no capacitor")
    return capacitors, plates


def main():
    revision = commit()
    if subprocess.run(COMMAND, cwd=ROOT).returncode != 0:
        raise MeasurementError(f"{' '.join(COMMAND)} failed")
    capacitors, plates = read(NETLIST)

    rows = []
    for net, (budget, estimate) in NETS.items():
        found = [(other, value) for a, b, value in capacitors for mine, other in ((a, b), (b, a)) if mine == net.lower()]
        if not found:
            raise MeasurementError(f"{NETLIST}: no capacitor on {net}")
        overlap = sum(value for other, value in found if frozenset((net.lower(), other)) in plates)
        wiring = sum(value for other, value in found if frozenset((net.lower(), other)) not in plates)
        largest = sorted(((value, other) for other, value in found if frozenset((net.lower(), other)) not in plates),
                         reverse=True)[:3]
        rows.append([net, number(overlap, 0), number(wiring, 1), number(estimate, 0), str(budget),
                     ", ".join(f"{other} {value:.1f}" for value, other in largest)])

    lines = header("net_caps.rst", "extracted capacitance of the RF nets", "allband RF net capacitance",
                   "tools/net_caps.py (make net-caps)")
    lines += section(1, "Run")
    lines += paragraph(
        f"The record was made by ``make net-caps`` on commit {revision}, which runs ``{' '.join(COMMAND)}`` "
        "and reads the capacitors of ``build/extracted/allband_core.spice``, Magic's capacitance-only "
        "extraction of ``build/gds/allband_core.gds``. The devices' own capacitance is in their models "
        "and is not counted here.")
    lines += section(2, "Capacitance by net")
    lines += paragraph(
        "The following table gives, for each RF net, the capacitance between the two plates of a MIM "
        "capacitor on that net, which is Magic's metal-4 overlap over the capacitor and lies in parallel "
        "with it, then all other capacitance on the net, against the schematic's wire-load estimate and "
        "the wiring budget. The largest other terms are named. X's figure includes the metal strips of "
        "the inverter rows, about 100 fF, which the one-device cells show for the rows alone, and OUT's includes C_OUT's bottom plate to the substrate, so its budget applies to the rest.")
    lines += list_table(["Net", "MIM plate overlap (fF)", "Other (fF)", "Estimate (fF)", "Budget (fF)",
                         "Largest terms (fF)"], rows)
    write(DOC, lines)


if __name__ == "__main__":
    run(main)
