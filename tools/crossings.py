#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    block benches at the corner crossings
# ----------------------------------------------------------------------------
"""Usage: python3 tools/crossings.py, from the project root (make crossings)."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.records import (ROOT, commit, header, list_table, paragraph, read_figures, section, write)
from allband.records import run as run_record

BLOCKS = ["inv", "cg", "comb", "bias"]
OUT = ROOT / "build" / "records" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
WORKERS = 3


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# name, transistors, resistors and capacitors, temperature (C), supply (V)
CROSSINGS = [
    ("tt", "tt", "typical", 27, 1.80),
    ("ss_cold_1v71", "ss", "typical", -20, 1.71),
    ("ff_hot_1v71", "ff", "typical", 85, 1.71),
    ("ss_low_rc", "ss", "low", -20, 1.71),
    ("ff_high_rc", "ff", "high", 85, 1.89),
]
PARAMETER_FILE = {"typical": "nom", "low": "low", "high": "high"}


def models(process, passives):
    """The kit's model includes for one corner, as the combined library's sections list them.

    sky130.lib.spice pairs low and high passives with tt transistors only (ll, hh), so a
    crossing of ss or ff with them names the parameter and rescap files itself.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set")
    combined = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{PARAMETER_FILE[passives]}.spice",
             f"continuous/parameters_cap_{PARAMETER_FILE[passives]}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{passives}__cap_{passives}.spice", f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    for name in files:
        if not (combined / name).is_file():
            raise MeasurementError(f"{combined / name}: no such model file")
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return [f".param {switch}" for switch in switches] + [f".include {combined / name}" for name in files]


# Each block bench holds these three lines once, in its corner section.
SETTINGS = [
    (re.compile(r"^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$"), "models"),
    (re.compile(r"^\.temp\s+\S+\s*$"), "temp"),
    (re.compile(r"^\.param\s+vsupply\s*=\s*\S+\s*$"), "supply"),
]


def deck(source, crossing):
    _, process, passives, temp, supply = crossing
    if not source.is_file():
        raise MeasurementError(f"{source}: no such bench")
    replacements = {"models": models(process, passives), "temp": [f".temp {temp}"],
                    "supply": [f".param vsupply = {supply}"]}
    lines, found = [], {key: 0 for _, key in SETTINGS}
    for line in source.read_text().splitlines():
        for pattern, key in SETTINGS:
            if pattern.match(line):
                found[key] += 1
                lines += replacements[key]
                break
        else:
            lines.append(line)
    wrong = [key for key, count in found.items() if count != 1]
    if wrong:
        raise MeasurementError(f"{source}: the {', '.join(wrong)} line is not there exactly once")
    return "\n".join(lines) + "\n"


def run(block, crossing):
    folder = OUT / crossing[0]
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice reads the kit's settings only from a .spiceinit: hsa makes W the total
    # width of a multi-finger device, as in signoff's runs.
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    path = folder / f"{block}.sp"
    path.write_text(deck(ROOT / "benches" / "blocks" / f"{block}.sp", crossing))
    log = folder / f"{block}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0:
        errors.append(f"ngspice exit status {result.returncode}")
    return read_figures([log]), errors


def main():
    revision = commit()
    OUT.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {(block, crossing[0]): pool.submit(run, block, crossing)
                for block in BLOCKS for crossing in CROSSINGS}
        results = {key: job.result() for key, job in jobs.items()}

    failures = []
    lines = header("crossings.rst", "block benches at the corner crossings",
                   "allband block figures at the corner crossings", "tools/crossings.py (make crossings)")
    lines += section(1, "Run")
    lines += paragraph(
        f"The record was made by ``make crossings`` on commit {revision}. For each crossing, "
        "``tools/crossings.py`` copies each block testbench of ``benches/blocks/`` into "
        "``build/records/crossings/CROSSING/`` with the kit's model files, temperature and supply "
        "of the crossing in place of its corner section, and runs it as ``ngspice -b BLOCK.sp`` "
        "there, with the kit's ``ngbehavior=hsa`` in a ``.spiceinit``. The combined library's "
        "sections pair low and high resistance and capacitance with tt transistors only (ll, hh), "
        "so the script includes the transistor, resistor and capacitor parameter files and the "
        "matching rescap files itself, as signoff does for the five corners.")
    lines += paragraph("The crossings are listed in the following table, with tt for reference.")
    lines += list_table(["Crossing", "Transistors", "R and C", "Temperature (C)", "Supply (V)"],
                        [[f"``{name}``", process, passives, str(temp), f"{supply:.2f}"]
                         for name, process, passives, temp, supply in CROSSINGS])
    for number, block in enumerate(BLOCKS, start=2):
        names = []
        for crossing in CROSSINGS:
            names += [name for name in results[block, crossing[0]][0] if name not in names]
        rows = []
        for name in names:
            row = [f"``{name}``"]
            for crossing in CROSSINGS:
                figures = results[block, crossing[0]][0]
                if name in figures:
                    row.append(f"{figures[name]:.4g}")
                else:
                    row.append("not printed")
                    failures.append(f"{block} at {crossing[0]}: {name} not printed")
            rows.append(row)
        lines += section(number, f"Block {block}")
        lines += paragraph(f"The following table gives every figure that ``benches/blocks/{block}.sp`` "
                           "prints, at each crossing.")
        lines += list_table(["Figure"] + [f"``{crossing[0]}``" for crossing in CROSSINGS], rows)
        for crossing in CROSSINGS:
            failures += [f"{block} at {crossing[0]}: {error}" for error in results[block, crossing[0]][1]]
    if failures:
        lines += section(len(BLOCKS) + 2, "Failed runs")
        lines += paragraph("The following errors were met, and the figures above that they touch "
                           "are not to be used.")
        lines += [f"- {failure}" for failure in failures] + [""]
    write(DOC, lines)
    if failures:
        raise MeasurementError(f"{len(failures)} failures:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    run_record(main)
