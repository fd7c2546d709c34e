#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py    datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 tools/datasheet_plots.py --run LABEL [--signoff FOLDER] [--touchstone FOLDER]
[--model FOLDER] [--out FOLDER], from the project root (make datasheet).

LABEL names the sign-off run, as for tools/datasheet.py; the S-parameter plots
name the make touchstone run recorded in the Touchstone folder.
"""
import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.noise import average_noise_figure_db, noise_factor
from allband.records import ROOT, run
from allband.spicedata import number_rows, read_table
from allband.stability import mu, mu_prime
from allband.touchstone import read_two_port
from datasheet import CORNERS, NETLISTS, read_values

SOURCE_OHMS = 75.0
BAND_HZ = (50e6, 1.2e9)
MODES = {"hg": "HG", "lg": "LG"}
MODEL_HEADER = ["frequency_hz", "s11_db", "s21_db", "nf_db", "iip3_dbm"]
LIGHT = 0.3
DPI = 85


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def touchstone_label(folder):
    note = folder / "run.txt"
    if not note.is_file():
        raise MeasurementError(f"{note}: no such file; run make touchstone")
    return note.read_text().splitlines()[0]


def read_model(path):
    """Columns of a model CSV as arrays, by header name."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [name.strip() for name in rows[0]] != MODEL_HEADER:
        raise MeasurementError(f"{path}: header is not {','.join(MODEL_HEADER)}")
    data = number_rows(path, rows[1:])
    if any(len(values) != len(MODEL_HEADER) for values in data):
        raise MeasurementError(f"{path}: a row without {len(MODEL_HEADER)} fields")
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(data)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequencies not increasing")
    return {name: table[:, index] for index, name in enumerate(MODEL_HEADER)}


def worst_corner(values, row, higher_is_worse=True):
    entry = values.get(row)
    if entry is None:
        raise MeasurementError(f"{row}: not in the run's values.csv")
    found = {corner: entry["values"][corner] for corner in CORNERS if corner in entry["values"]}
    if set(found) != set(CORNERS):
        raise MeasurementError(f"{row}: no value at {', '.join(sorted(set(CORNERS) - set(found)))}")
    return max(found, key=found.get) if higher_is_worse else min(found, key=found.get)


def netlist(values, row):
    return NETLISTS.get(values[row]["netlist"], values[row]["netlist"])


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def corner_lines(axes, frequency, curves, color, label):
    """tt in full, the other corners light."""
    for corner in CORNERS:
        if corner == "tt":
            continue
        axes.plot(frequency[corner], curves[corner], color=color, alpha=LIGHT, linewidth=0.8)
    axes.plot(frequency["tt"], curves["tt"], color=color, linewidth=1.5, label=label)


def band(axes):
    axes.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="0.92", zorder=0)


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({path.stat().st_size // 1024} kB)")


def sparameters(folder, out):
    label = touchstone_label(folder)
    for mode, name in MODES.items():
        frequency, matrices = {}, {}
        for corner in CORNERS:
            hertz, s_matrix, impedance = read_two_port(folder / f"allband_{mode}_{corner}.s2p")
            if abs(impedance - SOURCE_OHMS) > 1e-6:
                raise MeasurementError(f"allband_{mode}_{corner}.s2p is referred to {impedance:g} ohm")
            frequency[corner], matrices[corner] = hertz / 1e6, s_matrix
        figure, grid = plt.subplots(2, 2, figsize=(7.6, 5.2), sharex=True)
        for axes, (title, (i, j)) in zip(grid.flat, [("S11", (0, 0)), ("S21", (1, 0)),
                                                      ("S22", (1, 1)), ("S12", (0, 1))]):
            curves = {corner: 20 * np.log10(np.abs(matrices[corner][:, i, j])) for corner in CORNERS}
            band(axes)
            corner_lines(axes, frequency, curves, "C0", "tt")
            axes.set_xscale("log")
            axes.set_ylabel(f"{title} (dB)")
            axes.grid(True, which="major", linewidth=0.4)
        for axes in grid[1]:
            axes.set_xlabel("Frequency (MHz)")
        grid[0, 0].plot([], [], color="C0", alpha=LIGHT, label="other corners")
        grid[0, 0].legend(fontsize=8)
        figure.suptitle(f"{name} S-parameters, 75 ohm, extracted core, band shaded\n{label}", fontsize=10)
        figure.tight_layout()
        save(figure, out / f"datasheet_sparam_{mode}.png")


def noise_figure(folder, values, run_label, out):
    worst = worst_corner(values, "nf_high_gain")
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, color in (("tt", "C0"), (worst, "C3")):
        table = read_table(folder / "spec" / "noise" / corner / "noise_hg.dat", ["frequency", "inoise"])
        inside = (table["frequency"] >= BAND_HZ[0] * (1 - 1e-9)) & (table["frequency"] <= BAND_HZ[1] * (1 + 1e-9))
        average = average_noise_figure_db(table["frequency"], table["inoise"], SOURCE_OHMS, BAND_HZ)
        spot = 10 * np.log10(noise_factor(table["inoise"][inside], SOURCE_OHMS))
        axes.plot(table["frequency"][inside] / 1e6, spot, color=color,
                  label=f"{corner}, band average {average:.2f} dB")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    axes.set_title(f"HG noise figure, 75 ohm source at 290 K, {netlist(values, 'nf_high_gain')}\n"
                   f"run {run_label}", fontsize=10)
    figure.tight_layout()
    save(figure, out / "datasheet_nf.png")


def stability(folder, values, run_label, out):
    figure, grid = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axes, (mode, name) in zip(grid, MODES.items()):
        frequency, factors, primes = {}, {}, {}
        for corner in CORNERS:
            hertz, s_matrix, _ = read_two_port(folder / "spec" / "stability" / corner / f"{mode}.s2p")
            frequency[corner], factors[corner], primes[corner] = hertz / 1e6, mu(s_matrix), mu_prime(s_matrix)
        corner_lines(axes, frequency, factors, "C0", "mu, tt")
        corner_lines(axes, frequency, primes, "C1", "mu', tt")
        axes.axhline(1.0, color="k", linewidth=0.8)
        axes.set_xscale("log")
        axes.set_xlabel("Frequency (MHz)")
        axes.set_title(name, fontsize=10)
        axes.grid(True, which="major", linewidth=0.4)
    grid[0].set_ylabel("Edwards-Sinsky factor")
    grid[0].plot([], [], color="0.5", alpha=LIGHT, label="other corners")
    grid[0].legend(fontsize=8)
    figure.suptitle(f"mu and mu', bond wires on supply and ground, {netlist(values, 'mu_high_gain')}\n"
                    f"run {run_label}", fontsize=10)
    figure.tight_layout()
    save(figure, out / "datasheet_stability.png")


def intercept(folder, run_label, out):
    """IIP3 from the model at each corner it ran."""
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no model run")
    corners = [corner for corner in CORNERS if (folder / corner).is_dir()]
    if "tt" not in corners:
        raise MeasurementError(f"{folder}: no tt run of the model")
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for (mode, name), color in zip(MODES.items(), ("C0", "C3")):
        tables = {corner: read_model(folder / corner / f"model_{mode}.csv") for corner in corners}
        for corner in corners:
            if corner != "tt":
                axes.plot(tables[corner]["frequency_hz"] / 1e6, tables[corner]["iip3_dbm"], color=color,
                          alpha=LIGHT, linewidth=0.8)
        axes.plot(tables["tt"]["frequency_hz"] / 1e6, tables["tt"]["iip3_dbm"], color=color, linewidth=1.5,
                  label=f"{name}, tt")
    if len(corners) > 1:
        axes.plot([], [], color="0.5", alpha=LIGHT, label="other corners")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    axes.set_title(f"IIP3 from the model\nrun {run_label}", fontsize=10)
    figure.tight_layout()
    save(figure, out / "datasheet_iip3.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--run", required=True, help='label of the sign-off run, as "E3: make test on commit abc1234"')
    parser.add_argument("--signoff", default="build/signoff/allband", help="sign-off run folder")
    parser.add_argument("--touchstone", default="build/touchstone", help="folder of make touchstone")
    parser.add_argument("--model", help="model run folder, holding a folder for each corner (default: the "
                                        "sign-off run's spec/model)")
    parser.add_argument("--model-run", help="label of the model's run (default: --run)")
    parser.add_argument("--out", default="doc", help="folder for the plots")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        raise MeasurementError("--run names no run")

    signoff = ROOT / arguments.signoff
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    values = read_values(signoff / "spec" / "values.csv")

    sparameters(ROOT / arguments.touchstone, out)
    noise_figure(signoff, values, arguments.run, out)
    stability(signoff, values, arguments.run, out)
    model = ROOT / arguments.model if arguments.model else signoff / "spec" / "model"
    intercept(model, arguments.model_run or arguments.run, out)


if __name__ == "__main__":
    run(main)
