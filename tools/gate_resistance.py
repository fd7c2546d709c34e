#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gate_resistance.py    noise figure with the drawn gate resistances
# ----------------------------------------------------------------------------
"""Usage: python3 tools/gate_resistance.py, from the project root (make gate-resistance)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband.records import (ROOT, commit, header, list_table, number, paragraph, read_figures, require, run,
                             section, simulate, write)

CORNERS = ["tt", "ff_hot"]
OUT = "build/records/gate_resistance"
# the noise row's worst case, ff_hot at the low end of the supply, in a run of its own
LOW_SUPPLY = 1.71
LOW_OUT = "build/records/gate_resistance_low"
LOW_CASE = f"ff_hot_vdd_{LOW_SUPPLY:g}"
DOC = ROOT / "doc" / "gate_resistance.rst"
DEVICES = ["xm1", "xm3", "xm4", "xm5a", "xm5b", "xm6"]
NAMES = {"xm1": "M1", "xm3": "M3", "xm4": "M4", "xm5a": "M5a", "xm5b": "M5b", "xm6": "M6"}
LIMIT_DB = 4.5


def main():
    revision = commit()
    command = simulate(["gate_resistance"], CORNERS, OUT)
    low_command = simulate(["gate_resistance"], ["ff_hot"], LOW_OUT, extra=("--at", f"vdd={LOW_SUPPLY:g}"))
    figures = {corner: read_figures([ROOT / OUT / "spec" / "gate_resistance" / corner / "command.log"])
               for corner in CORNERS}
    figures[LOW_CASE] = read_figures([ROOT / LOW_OUT / "spec" / "gate_resistance" / LOW_CASE / "command.log"])
    cases = [(corner, corner) for corner in CORNERS] + [(LOW_CASE, f"ff_hot at {LOW_SUPPLY:g} V")]
    names = [f"rg_{device}_ohm" for device in DEVICES] + ["nf_hg_db", "nf_hg_gates_db", "nf_gates_added_db"]
    for case, _ in cases:
        require(figures[case], names, case)

    lines = header("gate_resistance.rst", "noise figure with drawn gate resistances",
                   "allband gate resistance and noise", "tools/gate_resistance.py (make gate-resistance)")
    lines += section(1, "Run")
    lines += paragraph(
        f"The record was made by ``make gate-resistance`` on commit {revision}, which runs "
        f"``{' '.join(command)}`` and, for ff_hot at {LOW_SUPPLY:g} V, ``{' '.join(low_command)}``. "
        "The kit's transistor cards carry no gate resistance and the "
        "extraction is capacitance only, so the rows of the specification see none. The bench "
        "``python3 -m allband.gate_resistance`` takes each signal device's gate resistance as the layout "
        "code computes it from the drawing (``doc/layout.rst``), puts it in series with the gates of "
        "that device's fingers in a copy of the extracted core, and runs the noise bench's high-gain "
        "analysis on the extracted core and on the copy, output across the load.")
    lines += section(2, "Resistances")
    lines += paragraph("The following table gives the resistance inserted for each device. Each figure holds "
                       "the distributed poly of the fingers, contacted at both ends, with the poly run from the "
                       "diffusion to each contact and the contact cuts, so it is larger than the distributed "
                       "poly alone that the 2 ohm budget of M3 and M4 counts (``doc/layout.rst``). It is the "
                       "same at every corner, because the poly sheet and contact resistances are taken at their "
                       "typical values.")
    lines += list_table(["Device", "Gate resistance (ohm)"],
                        [[NAMES[device], number(figures["tt"][f"rg_{device}_ohm"], 2)] for device in DEVICES])
    lines += section(3, "Noise figure")
    lines += paragraph(
        "The following table gives the high-gain average noise figure of the extracted core, as the "
        "rows nf_high_gain and nf_high_gain_supply read it, beside the same with the gate resistances in, "
        "against the "
        f"specification's {LIMIT_DB} dB.")
    rows = []
    for case, label in cases:
        plain, gates, added = require(figures[case], ["nf_hg_db", "nf_hg_gates_db", "nf_gates_added_db"], case)
        rows.append([label, number(plain, 3), number(gates, 3), number(added, 3),
                     "met" if gates <= LIMIT_DB else "**missed**"])
    lines += list_table(["Corner", "Extracted (dB)", "With gate resistance (dB)", "Added (dB)",
                         f"Against {LIMIT_DB} dB"], rows)
    write(DOC, lines)


if __name__ == "__main__":
    run(main)
