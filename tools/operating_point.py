#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# operating_point.py    operating-point table at the five corners
# ----------------------------------------------------------------------------
"""Usage: python3 tools/operating_point.py, from the project root (make op)."""
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.records import (ROOT, commit, header, jobs, list_table, number, paragraph, require, run, run_figures,
                             section, write)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = "build/records/op"
COMMAND = ["signoff", "sim", "signoff/allband.toml", "op", "--corner", ",".join(CORNERS),
           "--schematic", "-D", "wire_load=circuit/allband_wires.spice", "--out", OUT, *jobs()]
DOC = ROOT / "doc" / "operating_point.rst"
SWITCHES = {"s2": "closed switch in high gain, in triode by design"}


# ----------------------------------------------------------------------------
# Stack rules
# ----------------------------------------------------------------------------
# Each rule gives (low, high) from one corner's figures; None leaves a side open.

def _below_supply(f):
    return None, f["v_vdd_v"] - 0.2


NODES = [
    ("A", "v_a_v", "0.30 to 0.40 V", lambda f: (0.30, 0.40)),
    ("M1 drain", "v_d1_v", "at least A + Vdsat1 + 0.1 V", lambda f: (f["v_a_v"] + f["vdsat_m1_v"] + 0.1, None)),
    ("B", "v_b_v", "at least M1 drain + Vdsat2 + 0.15 V", lambda f: (f["v_d1_v"] + f["vdsat_m2_v"] + 0.15, None)),
    ("OUT", "v_out_v", "at least Vdsat5 + 0.15 V", lambda f: (f["vdsat_m5a_v"] + 0.15, None)),
    ("X", "v_x_v", "", None),
    ("C", "v_c_v", "", None),
    ("VG1", "v_vg1_v", "at most VDD - 0.2 V", _below_supply),
    ("VCAS", "v_vcas_v", "at most VDD - 0.2 V", _below_supply),
    ("VB5", "v_vb5_v", "at most VDD - 0.2 V", _below_supply),
    ("VBN", "v_vbn_v", "at most VDD - 0.2 V", _below_supply),
]
RULE_FIGURES = ["v_vdd_v", "vdsat_m1_v", "vdsat_m2_v", "vdsat_m5a_v"]


def _mark(value, limits):
    low, high = limits
    met = (low is None or value >= low) and (high is None or value <= high)
    return "pass" if met else "miss"


def _label(name):
    match = re.match(r"([a-z]+)(.*)", name)
    return match.group(1).upper() + match.group(2)


def main():
    revision = commit()
    if subprocess.run(COMMAND, cwd=ROOT).returncode != 0:
        raise MeasurementError(f"{' '.join(COMMAND)} failed")
    figures = {corner: run_figures(ROOT / OUT / "spec" / "op" / corner) for corner in CORNERS}
    for corner in CORNERS:
        require(figures[corner], [figure for _, figure, _, _ in NODES] + RULE_FIGURES, corner)
    margins = [name for name in figures["tt"] if name.startswith("margin_")]
    currents = [name for name in figures["tt"] if re.fullmatch(r"i_\w+_ma", name)]
    for corner in CORNERS:
        require(figures[corner], margins + currents, corner)

    misses = []
    node_rows = []
    for label, figure, rule, limits in NODES:
        row = [label]
        for corner in CORNERS:
            value = figures[corner][figure]
            cell = number(value)
            if limits is not None:
                mark = _mark(value, limits(figures[corner]))
                cell += f" {mark}"
                if mark == "miss":
                    misses.append(f"{label} at {corner}")
            row.append(cell)
        node_rows.append(row + [rule])
    supply_row = ["VDD (board)"] + [number(figures[corner]["v_vdd_v"], 2) for corner in CORNERS] + [""]
    vdsat_rows = [[f"Vdsat of {device}"] + [number(figures[corner][f"vdsat_{device.lower()}_v"]) for corner in CORNERS]
                  + [""] for device in ("M1", "M2", "M5a")]

    margin_rows = []
    for name in margins:
        device = name[len("margin_"):-len("_v")]
        row = [_label(device)]
        for corner in CORNERS:
            value = figures[corner][name]
            if device in SWITCHES:
                row.append(number(value))
                continue
            mark = _mark(value, (0.0, None))
            row.append(f"{number(value)} {mark}")
            if mark == "miss":
                misses.append(f"{_label(device)} saturation at {corner}")
        margin_rows.append(row + [SWITCHES.get(device, "at least 0 V")])

    current_rows = [["Whole supply" if name == "i_supply_ma" else _label(name[len("i_"):-len("_ma")])]
                    + [number(figures[corner][name]) for corner in CORNERS] for name in currents]

    lines = header("operating_point.rst", "DC operating point at the five corners",
                   "allband operating point (DC)", "tools/operating_point.py (make op)")
    lines += section(1, "Run")
    lines += paragraph(
        f"The tables were made by ``make op`` on commit {revision}, which runs ``{' '.join(COMMAND)}``. "
        "The bench ``benches/op.sp`` is a plain ``.op`` of the whole amplifier in high gain on the "
        "schematic, with its bond wires, the 100~uA bench reference and the 75~ohm source and load. "
        "The corners are tt (1.80~V, 27~C), ss_cold (ss, 1.71~V, -20~C), ss_hot (ss, 1.71~V, 85~C), "
        "ff_cold (ff, 1.89~V, -20~C) and ff_hot (ff, 1.89~V, 85~C), with high resistance and "
        "capacitance at ss and low at ff. The supply power of the specification is taken from the "
        "start-up transient, not from this table.")
    lines += section(2, "Node voltages")
    lines += paragraph(
        "The following table gives the nodes of the stack rules relative to the IP's VSS pin, each "
        "marked pass or miss against its rule at that corner. VDD in the rules is the corner's board "
        "supply, and the Vdsat values are those of the same run.")
    lines += list_table(["Node"] + [f"{corner} (V)" for corner in CORNERS] + ["Rule"],
                        node_rows + [supply_row] + vdsat_rows)
    lines += section(3, "Saturation margins")
    lines += paragraph("The following table gives each device's |VDS| less its |Vdsat|.")
    lines += list_table(["Device"] + [f"{corner} (V)" for corner in CORNERS] + ["Rule"], margin_rows)
    lines += section(4, "Branch currents")
    lines += paragraph("The following table gives the drain current of each device and the whole "
                       "supply current, bias and IREF included.")
    lines += list_table(["Branch"] + [f"{corner} (mA)" for corner in CORNERS], current_rows)
    write(DOC, lines)
    print("misses: " + (", ".join(misses) if misses else "none"))


if __name__ == "__main__":
    run(main)
