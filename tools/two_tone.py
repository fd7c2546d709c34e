#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# two_tone.py    two-tone IIP3 record at 500 MHz, tt
# ----------------------------------------------------------------------------
"""Usage: python3 tools/two_tone.py [MODEL_FIGURES], from the project root (make two-tone).

MODEL_FIGURES is the model bench's command.log at tt (iip3_hg_500_dbm and
iip3_lg_500_dbm); without it the record says that the comparison is not made.
"""
import os
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.records import (ROOT, commit, header, jobs, list_table, number, paragraph, read_figures, require, run,
                             section, write)

# The first level gives the figures, the second the slope.
LEVELS_DBM = (-35, -29)
OUT = "build/records/two_tone"
COMMAND = ["signoff", "sim", "signoff/allband.toml", "two_tone", "--corner", "tt",
           "--at", "tone_dbm=" + ",".join(str(level) for level in LEVELS_DBM), "--out", OUT, *jobs()]
DOC = ROOT / "doc" / "two_tone.rst"
MODES = {"hg": "HG", "lg": "LG"}

# Bounds of the checks
SLOPE_TOLERANCE = 0.2
WINDOW_TOLERANCE_DB = 0.05

FIGURES = ["pin_{}_dbm", "fund_{}_dbm", "im3_lower_{}_dbm", "im3_upper_{}_dbm", "im3_{}_dbc", "iip3_{}_dbm",
           "gain_{}_db", "im3_{}_late_dbc", "iip3_{}_late_dbm", "gain_{}_late_db", "cpu_{}_s"]
MODEL_FIGURES = ["iip3_hg_500_dbm", "iip3_lg_500_dbm"]
MODEL_TOLERANCE_DB = 1.0


def post_log(level):
    return pathlib.Path(OUT) / "spec" / "two_tone" / f"tt_tone_dbm_{float(level)}" / "post.log"


def simulate():
    # The post script runs as python3, which must be the venv's.
    environment = dict(os.environ, PATH=f"{ROOT / 'build' / 'venv' / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}")
    began = time.monotonic()
    if subprocess.run(COMMAND, cwd=ROOT, env=environment).returncode != 0:
        raise MeasurementError(f"{' '.join(COMMAND)} failed")
    return time.monotonic() - began


def main(arguments):
    if len(arguments) > 1:
        raise MeasurementError("usage: python3 tools/two_tone.py [MODEL_FIGURES]")
    model = None
    if arguments:
        model = read_figures([arguments[0]])
        require(model, MODEL_FIGURES, arguments[0])

    revision = commit()
    wall = simulate()
    levels = {}
    for level in LEVELS_DBM:
        levels[level] = read_figures([ROOT / post_log(level)])
        for mode in MODES:
            require(levels[level], [name.format(mode) for name in FIGURES], str(post_log(level)))
    first, second = (levels[level] for level in LEVELS_DBM)

    def cell(figures, name, mode, decimals=2):
        return number(figures[name.format(mode)], decimals)

    # figures at the first level
    rows = [[label] + [cell(first, name, mode) for name in FIGURES[:7]] for mode, label in MODES.items()]

    # slope and window checks
    misses, slope_rows, window_rows = [], [], []
    for mode, label in MODES.items():
        step = second[f"pin_{mode}_dbm"] - first[f"pin_{mode}_dbm"]
        if step < 1:
            raise MeasurementError(f"{label}: the second level is {step:.3g} dB above the first, too little")
        slopes = [(second[f"im3_{product}_{mode}_dbm"] - first[f"im3_{product}_{mode}_dbm"]) / step
                  for product in ("lower", "upper")]
        slope_met = all(abs(slope - 3) <= SLOPE_TOLERANCE for slope in slopes)
        slope_rows.append([label, cell(first, "pin_{}_dbm", mode), cell(second, "pin_{}_dbm", mode),
                           cell(first, "im3_{}_dbc", mode), cell(second, "im3_{}_dbc", mode),
                           number(slopes[0]), number(slopes[1]), cell(second, "iip3_{}_dbm", mode),
                           "met" if slope_met else "missed"])

        shift = first[f"iip3_{mode}_late_dbm"] - first[f"iip3_{mode}_dbm"]
        window_met = abs(shift) <= WINDOW_TOLERANCE_DB
        window_rows.append([label, cell(first, "iip3_{}_dbm", mode, 3), cell(first, "iip3_{}_late_dbm", mode, 3),
                            number(shift), cell(first, "im3_{}_dbc", mode, 3),
                            cell(first, "im3_{}_late_dbc", mode, 3), cell(first, "gain_{}_db", mode, 3),
                            cell(first, "gain_{}_late_db", mode, 3), "met" if window_met else "missed"])
        misses += [f"{label} slope"] * (not slope_met) + [f"{label} window"] * (not window_met)

    cpu_rows = [[label] + [cell(levels[level], "cpu_{}_s", mode, 0) for level in LEVELS_DBM]
                for mode, label in MODES.items()]
    cpu_total = sum(levels[level][f"cpu_{mode}_s"] for level in LEVELS_DBM for mode in MODES)

    lines = header("two_tone.rst", "two-tone IIP3 at 500 MHz, tt", "allband two-tone intermodulation at 500 MHz",
                   "tools/two_tone.py (make two-tone)")
    lines += section(1, "Run")
    lines += paragraph(
        f"The record was made by ``make two-tone`` on commit {revision}, which runs ``{' '.join(COMMAND)}`` "
        "on the extracted core at tt (1.80~V, 27~C): Magic's capacitance extraction of "
        "``build/gds/allband_core.gds`` with the isolated p-wells' sidewall junctions, and no wire-load "
        f"estimate. The two levels ({LEVELS_DBM[0]} and {LEVELS_DBM[1]}~dBm a tone) run "
        f"{'side by side' if int(COMMAND[-1]) > 1 else 'one after the other'}, "
        "and the record is kept out of CI for its length.")
    lines += paragraph(
        "The bench ``benches/two_tone.sp`` drives RFIN from one 75~ohm source holding two sine sources of "
        "equal EMF at 500 and 501~MHz, and loads RFOUT with 75~ohm || 0.3~pF returned to the VSS pin. Each "
        "mode runs for 1.5~us in 20~ps steps (99 a cycle of 502~MHz). The post script "
        "``python3 -m allband.post two_tone`` resamples the voltage across the load and the source EMF "
        "through a cubic spline and takes a single DFT bin at each tone and at the third-order products "
        "(499 and 502~MHz) over their 1~us common period, from 100~ns on. The input is the available "
        "power of one tone. The output fundamental is the mean of the two tones' powers in the load, IM3 "
        "is the worse product relative to it, and IIP3 is the input plus half the distance from the "
        "fundamental down to that product.")
    lines += section(2, "Figures")
    lines += paragraph(f"The following table gives the figures of each mode at {LEVELS_DBM[0]}~dBm a tone, "
                       "in dBm unless stated otherwise.")
    lines += list_table(["Mode", "Input a tone", "Output fundamental", "IM3 at 499 MHz", "IM3 at 502 MHz",
                         "IM3 (dBc)", "IIP3", "Gain (dB)"], rows)
    lines += section(3, "Checks")
    lines += paragraph(
        "Each product must follow the 3:1 slope between the two levels, within "
        f"{SLOPE_TOLERANCE}~dB per dB, for the IIP3 to be read in the weakly nonlinear region. The "
        "following table gives the slope of each product's output power against the input power per "
        "tone, and the IIP3 read at the second level.")
    lines += list_table(["Mode", "Input (dBm)", "Second input (dBm)", "IM3 (dBc)", "Second IM3 (dBc)",
                         "Slope at 499 MHz", "Slope at 502 MHz", "Second IIP3 (dBm)", "Check"], slope_rows)
    lines += paragraph(
        "The bias RC corners near 0.5~MHz see the tones' rectified part, so the first level is read again "
        f"over a window that opens 400~ns later. IIP3 must move by at most {WINDOW_TOLERANCE_DB}~dB. The "
        "following table gives both windows.")
    lines += list_table(["Mode", "IIP3 (dBm)", "IIP3, later (dBm)", "Change (dB)", "IM3 (dBc)",
                         "IM3, later (dBc)", "Gain (dB)", "Gain, later (dB)", "Check"], window_rows)
    lines += section(4, "Model")
    if model is None:
        lines += paragraph(
            "The comparison with the Python model's IIP3 at 500~MHz at tt has not been made yet, because "
            "no model figures were given to this run.")
    else:
        lines += paragraph(
            f"The following table compares the IIP3 of section 2 with the model's at 500~MHz, read from "
            f"``{arguments[0]}``. The model should agree within {number(MODEL_TOLERANCE_DB, 1)}~dB, and a "
            "larger difference is a finding of the model, printed as such.")
        rows = []
        for mode, label in MODES.items():
            difference = model[f"iip3_{mode}_500_dbm"] - first[f"iip3_{mode}_dbm"]
            rows.append([label, cell(first, "iip3_{}_dbm", mode), number(model[f"iip3_{mode}_500_dbm"], 2),
                         number(difference, 2),
                         "within" if abs(difference) <= MODEL_TOLERANCE_DB else "**outside**, found"])
        lines += list_table(["Mode", "Transistors (dBm)", "Model (dBm)", "Model less transistors (dB)",
                             f"Within {number(MODEL_TOLERANCE_DB, 1)} dB"], rows)
    lines += section(5, "Run time")
    lines += paragraph(
        "The following table gives ngspice's analysis time of each 1.5~us transient, its CPU time, in "
        f"seconds. The four took {number(cpu_total / 60, 1)}~min of CPU in all, and the command "
        f"{number(wall / 60, 1)}~min of wall time.")
    lines += list_table(["Mode"] + [f"{level} dBm" for level in LEVELS_DBM], cpu_rows)
    write(DOC, lines)

    if misses:
        raise MeasurementError(f"checks missed: {', '.join(misses)}; see {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    run(lambda: main(sys.argv[1:]))
