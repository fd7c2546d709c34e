#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_breakdown.py    band-averaged noise shares table
# ----------------------------------------------------------------------------
"""Usage: python3 tools/noise_breakdown.py, from the project root (make noise-breakdown)."""
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.post import SHARE_FLOOR
from allband.records import (ROOT, commit, header, jobs, list_table, number, paragraph, require, run, run_figures,
                             section, write)

CORNERS = ["tt", "ff_hot"]
OUT = "build/records/noise_breakdown"
COMMAND = ["signoff", "sim", "signoff/allband.toml", "noise_breakdown", "--corner", ",".join(CORNERS),
           "--schematic", "-D", "wire_load=circuit/allband_wires.spice", "--out", OUT, *jobs()]
DOC = ROOT / "doc" / "noise_breakdown.rst"


def main():
    revision = commit()
    if subprocess.run(COMMAND, cwd=ROOT).returncode != 0:
        raise MeasurementError(f"{' '.join(COMMAND)} failed")
    figures = {corner: run_figures(ROOT / OUT / "spec" / "noise_breakdown" / corner, post=True)
               for corner in CORNERS}
    for corner in CORNERS:
        require(figures[corner], ["nf_db", "f_minus_one", "share_other", "flicker_other"], corner)

    devices = []
    for corner in CORNERS:
        ranked = sorted((name for name in figures[corner] if name.startswith("share_") and name != "share_other"),
                        key=lambda name: -figures[corner][name])
        devices += [name[len("share_"):] for name in ranked if name[len("share_"):] not in devices]

    rows = []
    for device in devices:
        row = [f"``{device}``"]
        for corner in CORNERS:
            if f"share_{device}" in figures[corner]:
                share, flicker = require(figures[corner], [f"share_{device}", f"flicker_{device}"], corner)
                row += [number(share), number(flicker)]
            else:
                row += [f"under {SHARE_FLOOR}", ""]
        rows.append(row)
    rows.append(["Other devices"] + sum(([number(figures[corner]["share_other"]),
                                          number(figures[corner]["flicker_other"])] for corner in CORNERS), []))
    rows.append(["Total F - 1"] + sum(([number(figures[corner]["f_minus_one"]), ""] for corner in CORNERS), []))
    rows.append(["Average NF (dB)"] + sum(([number(figures[corner]["nf_db"], 2), ""] for corner in CORNERS), []))

    columns = ["Device"] + sum(([f"{corner} share", f"{corner} 1/f part"] for corner in CORNERS), [])
    lines = header("noise_breakdown.rst", "band-averaged noise shares by device",
                   "allband noise breakdown", "tools/noise_breakdown.py (make noise-breakdown)")
    lines += section(1, "Run")
    lines += paragraph(
        f"The shares were made by ``make noise-breakdown`` on commit {revision}, which runs "
        f"``{' '.join(COMMAND)}``. The bench ``benches/noise_breakdown.sp`` takes ngspice's ``.noise`` "
        "of the whole amplifier in high gain on the schematic, on the noise bench's linear grid of "
        "116~points from 50~MHz to 1.2~GHz, with every device's contribution at each point. The post "
        "script ``python3 -m allband.post breakdown`` divides each contribution's power by the output "
        "power of a 75~ohm source at 290~K and averages it over the grid, as the noise figure averages "
        "F, so the shares add up to the band's average F~-~1.")
    lines += section(2, "Shares")
    lines += paragraph(
        "The following table gives each device's share of F~-~1, largest first at tt, and the part "
        "of it that is flicker (1/f) noise. Kit resistors are counted with their heads, and the "
        f"decoupling array as one device. Devices under {SHARE_FLOOR} at a corner are summed in the "
        "row of other devices.")
    lines += list_table(columns, rows)
    write(DOC, lines)


if __name__ == "__main__":
    run(main)
