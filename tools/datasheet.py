#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py    datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 tools/datasheet.py --run LABEL [--signoff FOLDER] [--reuse-shunt], from the project root
(make datasheet).

LABEL names the sign-off run whose spec/values.csv is read, for example
"E3: make test on commit abc1234". The RFIN shunt bench is run here at the five corners.
"""
import argparse
import csv
import math
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.records import ROOT, commit, list_table, paragraph, require, run, run_figures, simulate, write

CONFIG = ROOT / "signoff" / "allband.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DOC = ROOT / "doc" / "datasheet_tables.rst"
SHUNT_OUT = "build/records/rfin_shunt"
SHUNT_ROW = "rfin_shunt"

# values.csv says "configured" for the netlists that the configuration names;
# for allband.toml that is Magic's extraction of the drawn core.
NETLISTS = {"configured": "extracted", "layout": "extracted", "schematic": "schematic"}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
# (title, sentence, [(row, parameter, unit)])
TABLES = [
    ("High-gain mode", "The following table gives the figures in high-gain mode, with MODE at 0 V or open.", [
        ("s11_high_gain", "Input reflection S11, worst in band", "dB"),
        ("s21_high_gain", "Gain S21, lowest in band", "dB"),
        ("flatness_high_gain", "Gain flatness, highest less lowest S21 in band", "dB"),
        ("s22_high_gain", "Output reflection S22, worst in band", "dB"),
        ("s12_high_gain", "Reverse transmission S12, highest in band", "dB"),
        ("nf_high_gain", "Noise figure, band average", "dB"),
        ("nf_high_gain_supply", "Noise figure, band average, at both ends of the supply range", "dB"),
        ("nf_typical", "Noise figure, band average", "dB"),
        ("cancellation", "Noise figure benefit of the cancellation path", "dB"),
        ("nf_model_high_gain", "Noise figure from the model, band average", "dB"),
        ("model_agreement", "Model less transistor noise figure, magnitude", "dB"),
        ("iip3_high_gain", "Input third-order intercept IIP3", "dBm"),
        ("cso_high_gain", "Composite second order CSO, cable test", "dBc"),
        ("ctb_high_gain", "Composite triple beat CTB, cable test", "dBc"),
        ("function_tt", "Transient gain, 500 MHz, -40 dBm", "dB"),
        ("function", "Transient gain, 500 MHz, -40 dBm", "dB"),
        ("mu_high_gain", "Stability factor mu, lowest from 10 MHz to 10 GHz", ""),
        ("power_high_gain", "Supply power", "mW"),
    ]),
    ("High-linearity mode", "The following table gives the figures in high-linearity mode, with MODE at VDD.", [
        ("s11_low_gain", "Input reflection S11, worst in band", "dB"),
        ("s21_low_gain", "Gain S21, lowest in band", "dB"),
        ("s22_low_gain", "Output reflection S22, worst in band", "dB"),
        ("s12_low_gain", "Reverse transmission S12, highest in band", "dB"),
        ("nf_low_gain", "Noise figure, band average", "dB"),
        ("compression_low_gain", "Gain at -40 dBm less gain at -20 dBm, 500 MHz", "dB"),
        ("iip3_low_gain", "Input third-order intercept IIP3", "dBm"),
        ("cso_low_gain", "Composite second order CSO, cable test", "dBc"),
        ("ctb_low_gain", "Composite triple beat CTB, cable test", "dBc"),
        ("mu_low_gain", "Stability factor mu, lowest from 10 MHz to 10 GHz", ""),
        ("power_low_gain", "Supply power", "mW"),
    ]),
    ("Both modes", "The following table gives the figures that compare the two modes or take the worse of them.", [
        ("gain_step", "Gain step, HG less LG S21 at 500 MHz", "dB"),
        ("startup", "Start-up to 1 % of the final supply current, worse mode", "us"),
        ("quiet", "Output ripple with no input after a current kick, worse mode", "mV"),
        ("cable_input_power", "Cable test total input power", "dBm"),
        (SHUNT_ROW, "Extra RFIN shunt capacitance for S11 of -9 dB or less", "fF"),
    ]),
]

# Rows whose source needs a caveat in the datasheet
MODEL_CHECK = ("model; checked against a transistor two-tone at tt only; at ss_hot the model reads higher "
               "than the transistors")
CAVEATS = {row: MODEL_CHECK for row in ("iip3_high_gain", "iip3_low_gain", "cso_high_gain", "ctb_high_gain",
                                        "cso_low_gain", "ctb_low_gain")}

DECIMALS = {"dB": 2, "dBm": 1, "dBc": 1, "mW": 2, "us": 2, "mV": 4, "fF": 0, "": 3}


# ----------------------------------------------------------------------------
# Specification and values
# ----------------------------------------------------------------------------

def specification(path=CONFIG):
    """{row: its [[spec]] table} from the configuration and the files it includes."""
    rows, pending = {}, [pathlib.Path(path)]
    while pending:
        current = pending.pop()
        try:
            settings = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"{current}: {error}") from None
        included = settings.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for row in settings.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """{row: {"unit", "netlist", "values": {where: value}}} from a run's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise MeasurementError(f"{path}: not a signoff values.csv")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected 5")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed value {text!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {row} is not finite")
            entry = found.setdefault(row, {"unit": unit, "netlist": netlist, "values": {}})
            if entry["netlist"] != netlist:
                raise MeasurementError(f"{path}:{number}: {row} on both {entry['netlist']} and {netlist} netlists")
            # A bench may print one figure twice (its measure and its echo), rounded differently.
            earlier = entry["values"].setdefault(where, value)
            if abs(earlier - value) > 1e-4 * max(1.0, abs(value)):
                raise MeasurementError(f"{path}:{number}: {row} at {where} is both {earlier:g} and {value:g}")
    if not found:
        raise MeasurementError(f"{path}: no rows")
    return found


def expected_where(row, settings):
    if settings.get("samples"):
        return [f"tt sample {index}" for index in range(1, settings["samples"] + 1)]
    corners = settings.get("corners", CORNERS)
    if "at" in settings:
        if set(settings["at"]) != {"vdd"}:
            raise MeasurementError(f"{row}: the datasheet reads an at table of vdd alone")
        return [f"{corner} vdd={volts:g}" for corner in corners for volts in settings["at"]["vdd"]]
    return corners


def spread(row, entry, settings):
    """(least, typical, greatest, conditions): least and greatest as (value, where)."""
    values = entry["values"]
    wanted = expected_where(row, settings)
    missing = [where for where in wanted if where not in values]
    if missing:
        raise MeasurementError(f"{row}: no value at {', '.join(missing)}")
    chosen = {where: values[where] for where in wanted}
    least = min(chosen.items(), key=lambda item: item[1])
    greatest = max(chosen.items(), key=lambda item: item[1])
    if settings.get("samples"):
        typical = sum(chosen.values()) / len(chosen)
        conditions = f"{len(chosen)} mismatch samples at tt, typ is their mean"
        least = (least[1], least[0].replace("tt ", ""))
        greatest = (greatest[1], greatest[0].replace("tt ", ""))
    elif "at" in settings:
        # no run at the corners' own supply, so no typ
        typical = None
        supplies = " and ".join(f"{volts:g}" for volts in settings["at"]["vdd"])
        conditions = f"{len(settings.get('corners', CORNERS))} corners, each at {supplies} V"
        least = (least[1], least[0].replace(" vdd=", ", ") + " V")
        greatest = (greatest[1], greatest[0].replace(" vdd=", ", ") + " V")
    else:
        if "tt" not in chosen:
            raise MeasurementError(f"{row}: no value at tt")
        typical = chosen["tt"]
        conditions = "tt only" if len(chosen) == 1 else f"{len(chosen)} corners"
        least, greatest = (least[1], least[0]), (greatest[1], greatest[0])
    return least, typical, greatest, conditions


def limit_text(settings):
    low, high = settings.get("min"), settings.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "none"
    return f"goal, {text}" if settings.get("stretch") else text


def formatted(value, unit):
    if value is None:
        return "-"
    decimals = DECIMALS.get(unit, 3)
    if value != 0 and abs(value) < 10 ** (1 - decimals):
        return f"{value:.2g}"
    return f"{value:.{decimals}f}"


# ----------------------------------------------------------------------------
# RFIN shunt capacitance
# ----------------------------------------------------------------------------

def shunt_run(out, reuse, cores):
    """(figures at each corner, run label) of the rfin_shunt bench."""
    folder = ROOT / out
    if reuse:
        note = folder / "run.txt"
        if not note.is_file():
            raise MeasurementError(f"{note}: no such file; run without --reuse-shunt")
        label = note.read_text().splitlines()[0]
    else:
        label = f"tools/datasheet.py (make datasheet) on commit {commit()}"
        command = simulate(["rfin_shunt"], CORNERS, out, cores)
        (folder / "run.txt").write_text(f"{label}\n{' '.join(command)}\n")
    figures = {}
    for corner in CORNERS:
        where = folder / "spec" / "rfin_shunt" / corner
        figures[corner] = require(run_figures(where, post=True), ["c_shunt_max_ff"], f"rfin_shunt {corner}")[0]
    return figures, label


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def short_label(label):
    return label.split(":", 1)[0].strip()


def table_rows(rows, values, specification_rows, run_label, shunt):
    lines = []
    for row, parameter, unit in rows:
        settings = specification_rows.get(row, {})
        if row == SHUNT_ROW:
            figures, label = shunt
            entry, source = {"unit": unit, "values": figures}, "extracted"
        elif row in values:
            if row not in specification_rows:
                raise MeasurementError(f"{row}: in the run's values.csv but not a row of the configuration")
            entry, label = values[row], run_label
            bench = settings.get("figure", "").split(".")[0]
            source = CAVEATS.get(row, "model") if bench == "model" else NETLISTS.get(entry["netlist"])
            if source is None:
                raise MeasurementError(f"{row}: unknown netlist {entry['netlist']!r}")
        else:
            raise MeasurementError(f"{row}: not in the run's values.csv")
        if entry["unit"] != unit:
            raise MeasurementError(f"{row}: the run gives it in {entry['unit'] or 'no unit'!r}, the datasheet in {unit!r}")
        least, typical, greatest, conditions = spread(row, entry, settings)
        lines.append([parameter, limit_text(settings), f"{formatted(least[0], unit)} ({least[1]})",
                      formatted(typical, unit), f"{formatted(greatest[0], unit)} ({greatest[1]})", unit,
                      f"{conditions}; {source}, run {short_label(label)}"])
    return lines


def main():
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("--run", required=True, help='label of the sign-off run, as "E3: make test on commit abc1234"')
    parser.add_argument("--signoff", default="build/signoff/allband", help="sign-off run folder")
    parser.add_argument("--config", default=str(CONFIG.relative_to(ROOT)), help="configuration of the run")
    parser.add_argument("--shunt-out", default=SHUNT_OUT, help="run folder of the rfin_shunt bench")
    parser.add_argument("--reuse-shunt", action="store_true", help="read the rfin_shunt run left in --shunt-out")
    parser.add_argument("--cores", type=int, help="cores for signoff sim (its -j)")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        raise MeasurementError("--run names no run")

    specification_rows = specification(ROOT / arguments.config)
    values = read_values(ROOT / arguments.signoff / "spec" / "values.csv")

    # every row of the specification has its place
    placed = {row for _, _, rows in TABLES for row, _, _ in rows}
    unplaced = sorted(set(specification_rows) - placed)
    if unplaced:
        raise MeasurementError(f"rows of the specification with no place in the datasheet: {', '.join(unplaced)}")

    shunt = shunt_run(arguments.shunt_out, arguments.reuse_shunt, arguments.cores)

    rule = ".. " + "-" * 75
    lines = [rule, ".. datasheet_tables.rst    allband datasheet tables", rule,
             ".. Generated by tools/datasheet.py (make datasheet); do not edit.",
             f".. Sign-off run: {arguments.run}.", f".. RFIN shunt run: {shunt[1]}.", ""]
    lines += paragraph(
        f"The figures come from run {arguments.run}, read from its ``spec/values.csv``, and the RFIN "
        f"shunt capacitance from run {shunt[1]}, which ran the rfin_shunt bench at the five corners. "
        "In band means 50~MHz to 1.2~GHz. Min and max are taken over the corners or samples that each "
        "row names, with the one that gave them in parentheses, and typ is the tt value.")
    for title, sentence, rows in TABLES:
        lines += paragraph(sentence)
        body = list_table(["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Conditions and source"],
                          table_rows(rows, values, specification_rows, arguments.run, shunt))
        body[0] = f".. list-table:: {title}"
        lines += body

    # the worst corner's figure, for the section on integration
    figures, label = shunt
    corner = min(figures, key=figures.get)
    lines += [f".. |rfin_shunt_max| replace:: {formatted(figures[corner], 'fF')} fF at {corner} "
              f"(run {short_label(label)})", ""]
    write(DOC, lines)


if __name__ == "__main__":
    run(main)
