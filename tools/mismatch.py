#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py    mismatch spread of the noise and sparam figures
# ----------------------------------------------------------------------------
"""Usage: python3 tools/mismatch.py, from the project root (make mismatch)."""
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.records import (ROOT, commit, header, jobs, list_table, number, paragraph, run, run_figures, section,
                             spread, write)

SAMPLES = 20
BENCHES = {"noise": True, "sparam": False}
OUT = "build/records/mismatch"
COMMAND = ["signoff", "sim", "signoff/allband.toml", *BENCHES, "--corner", "tt",
           "--samples", str(SAMPLES), "--out", OUT, *jobs()]
DOC = ROOT / "doc" / "mismatch.rst"

# Which way each figure gets worse; the rest are judged by their distance from the mean.
WORSE = [(r"nf_\w+", "high"), (r"s11_\w+", "high"), (r"s21_(hg|lg|open)(_500|_peak)?_db", "low")]
WORDS = {"high": "highest", "low": "lowest", "mean": "farthest from the mean"}


def _worse(name):
    for pattern, direction in WORSE:
        if re.fullmatch(pattern, name):
            return direction
    return "mean"


def main():
    revision = commit()
    if subprocess.run(COMMAND, cwd=ROOT).returncode != 0:
        raise MeasurementError(f"{' '.join(COMMAND)} failed")

    rows = []
    for bench, post in BENCHES.items():
        folder = ROOT / OUT / "spec" / bench
        nominal = run_figures(folder / "tt", post=post)
        samples = [run_figures(folder / f"tt_sample_{index}", post=post) for index in range(1, SAMPLES + 1)]
        for name in nominal:
            missing = [index + 1 for index, sample in enumerate(samples) if name not in sample]
            if missing:
                raise MeasurementError(f"{bench}: {name} missing from samples {missing}")
            values = [sample[name] for sample in samples]
            direction = _worse(name)
            mean, sigma, worst = spread(values, direction)
            rows.append([f"``{bench}.{name}``", number(nominal[name]), number(mean), number(sigma, 4),
                         f"{number(values[worst])} (sample {worst + 1})", WORDS[direction]])

    lines = header("mismatch.rst", "mismatch spread of the noise and sparam figures",
                   "allband mismatch record", "tools/mismatch.py (make mismatch)")
    lines += section(1, "Run")
    lines += paragraph(
        f"The record was made by ``make mismatch`` on commit {revision}, which runs ``{' '.join(COMMAND)}`` "
        "on the extracted core at tt (1.80~V, 27~C): Magic's capacitance extraction of "
        "``build/gds/allband_core.gds`` (``make gds``) with the isolated p-wells' sidewall junctions, "
        f"and no wire-load estimate. signoff draws each of the {SAMPLES} samples with its own "
        "fixed seed from the kit's mismatch models, so a rerun on the same netlist gives the same "
        "figures. The run is kept out of CI for its length.")
    lines += section(2, "Figures")
    lines += paragraph(
        "The following table gives every figure that the two benches print, with the nominal run, "
        f"the mean and sigma (sample standard deviation) of the {SAMPLES} samples and the worst "
        "sample. A noise figure or S11 is worst at its highest, an S21 at its lowest, and any other "
        "figure at its farthest from the mean.")
    lines += list_table(["Figure", "Nominal", "Mean", "Sigma", "Worst", "Worst is"], rows)
    write(DOC, lines)


if __name__ == "__main__":
    run(main)
