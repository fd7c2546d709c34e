#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# views.py    schematic against extracted figures at five corners
# ----------------------------------------------------------------------------
"""Usage: python3 tools/views.py, from the project root (make views)."""
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.records import (ROOT, commit, header, jobs, list_table, number, paragraph, require, run, run_figures,
                             section, write)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VIEWS = {
    "schematic": ["--schematic", "-D", "wire_load=circuit/allband_wires.spice"],
    "extracted": ["-D", "wire_load=circuit/allband_wires_none.spice"],
}

# bench: (post script, [(figure, label, unit)])
FIGURES = {
    "sparam": (False, [("s11_hg_db", "Worst S11, HG", "dB"), ("s11_lg_db", "Worst S11, LG", "dB"),
                       ("s21_hg_db", "Lowest HG S21", "dB"), ("gain_step_db", "Gain step", "dB")]),
    "noise": (True, [("nf_hg_db", "HG average NF", "dB"), ("nf_lg_db", "LG average NF", "dB")]),
    "compression": (True, [("compression_lg_db", "LG compression", "dB")]),
    "stability": (True, [("mu_hg", "Lowest mu, HG", ""), ("mu_prime_hg", "Lowest mu', HG", ""),
                         ("mu_lg", "Lowest mu, LG", ""), ("mu_prime_lg", "Lowest mu', LG", "")]),
    "function": (True, [("gain_hg_db", "Transient HG gain", "dB")]),
    "startup": (True, [("settle_us", "Start-up", "us"), ("power_hg_mw", "Supply power, HG", "mW")]),
    "quiet": (False, [("ripple_mv", "Output ripple", "mV")]),
    "cancel": (True, [("nf_benefit_db", "Cancellation benefit", "dB")]),
}
OUT = "build/records/views"
DOC = ROOT / "doc" / "views.rst"


def simulate(view):
    command = ["signoff", "sim", "signoff/allband.toml", *FIGURES, "--samples", "0", "--out", f"{OUT}/{view}",
               *VIEWS[view], *jobs()]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise MeasurementError(f"{' '.join(command)} failed")
    return command


def figures(view):
    found = {}
    for bench, (post, names) in FIGURES.items():
        for corner in CORNERS:
            values = run_figures(ROOT / OUT / view / "spec" / bench / corner, post=post)
            for name, value in zip([name for name, _, _ in names],
                                   require(values, [name for name, _, _ in names], f"{view} {bench} {corner}")):
                found[(bench, name, corner)] = value
    return found


def main():
    revision = commit()
    commands = {view: simulate(view) for view in VIEWS}
    schematic, extracted = figures("schematic"), figures("extracted")

    rows = []
    for bench, (_, names) in FIGURES.items():
        for name, label, unit in names:
            for corner in CORNERS:
                key = (bench, name, corner)
                rows.append([f"{label}{f' ({unit})' if unit else ''}", corner, number(schematic[key]),
                             number(extracted[key]), number(extracted[key] - schematic[key])])

    lines = header("views.rst", "schematic against extracted figures", "allband schematic and extracted figures",
                   "tools/views.py (make views)")
    lines += section(1, "Runs")
    lines += paragraph(
        f"The record was made by ``make views`` on commit {revision}. The schematic view ran as "
        f"``{' '.join(commands['schematic'])}``, with the wire-load estimate, and the extracted view as "
        f"``{' '.join(commands['extracted'])}``, on the netlist that Magic extracts from "
        "``build/gds/allband_core.gds`` with the p-well junctions of ``allband_wells`` beside it. "
        "Mismatch samples are left out of both.")
    lines += section(2, "Figures")
    lines += paragraph("The following table gives each figure in both views at each corner, and the extracted "
                       "figure less the schematic one.")
    lines += list_table(["Figure", "Corner", "Schematic", "Extracted", "Difference"], rows)
    write(DOC, lines)


if __name__ == "__main__":
    run(main)
