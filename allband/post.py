# ----------------------------------------------------------------------------
# post.py    figures from the records that the benches write
# ----------------------------------------------------------------------------
"""Usage: python3 -m allband.post BENCH, from the project root, with SIGNOFF_DIR set.

Each bench writes its records into its run folder; this prints the figures as
"name = value" lines for signoff, and exits non-zero when a record is missing or bad.
"""
import math
import os
import pathlib
import re
import sys

import numpy as np

from . import MeasurementError
from .noise import average_noise_figure_db, band_shares
from .spicedata import read_table
from .stability import worst_mu, worst_mu_prime
from .tone import tone_amplitude, two_tone_figures
from .touchstone import read_two_port

SOURCE_OHMS = 75.0
BAND = (50e6, 1.2e9)
STABILITY_BAND = (10e6, 10e9)
TONE_HZ = 500e6


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def _print(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def _noise_figure(path):
    table = read_table(path, ["frequency", "inoise"])
    return average_noise_figure_db(table["frequency"], table["inoise"], SOURCE_OHMS, BAND)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def noise(folder):
    _print("nf_hg_db", _noise_figure(folder / "noise_hg.dat"))
    _print("nf_lg_db", _noise_figure(folder / "noise_lg.dat"))


def cancel(folder):
    amplifier = _noise_figure(folder / "noise_cancel.dat")
    held = _noise_figure(folder / "noise_held.dat")
    _print("nf_cancel_db", amplifier)
    _print("nf_held_db", held)
    _print("nf_benefit_db", held - amplifier)


def stability(folder):
    gain_db = {}
    for mode in ("hg", "lg"):
        frequency, s_matrix, impedance = read_two_port(folder / f"{mode}.s2p")
        if abs(impedance - SOURCE_OHMS) > 1e-6:
            raise MeasurementError(f"{mode}.s2p is referred to {impedance:g} ohm, not {SOURCE_OHMS:g}")
        lowest, where = worst_mu(frequency, s_matrix, STABILITY_BAND)
        lowest_prime, where_prime = worst_mu_prime(frequency, s_matrix, STABILITY_BAND)
        _print(f"mu_{mode}", lowest)
        _print(f"mu_{mode}_at_ghz", where / 1e9)
        _print(f"mu_prime_{mode}", lowest_prime)
        _print(f"mu_prime_{mode}_at_ghz", where_prime / 1e9)
        gain_db[mode] = 20 * math.log10(abs(np.interp(TONE_HZ, frequency, s_matrix[:, 1, 0])))
    # The step shows that the second S-matrix really is the other mode.
    _print("s21_step_db", gain_db["hg"] - gain_db["lg"])


def _tone_gain_db(table, start, cycles):
    output = tone_amplitude(table["time"], table["out"], TONE_HZ, start, cycles)
    drive = tone_amplitude(table["time"], table["source"], TONE_HZ, start, cycles)
    if drive <= 0:
        raise MeasurementError("no source tone in the record")
    return 20 * math.log10(2 * output / drive)


def function(folder):
    table = read_table(folder / "function.dat", ["time", "out", "source"])
    _print("gain_hg_db", _tone_gain_db(table, 10e-9, 10))


def compression(folder):
    table = read_table(folder / "compression.dat", ["time", "out", "source"])
    small = _tone_gain_db(table, 10e-9, 10)
    large = _tone_gain_db(table, 40e-9, 10)
    _print("gain_small_lg_db", small)
    _print("gain_large_lg_db", large)
    _print("compression_lg_db", small - large)


def two_tone(folder):
    """IM3 and IIP3 in each mode, over the first window and one 400 ns later.

    Every window is the 1 us common period of the tones at 500 and 501 MHz and of the
    products at 499 and 502 MHz. ngspice prints its analysis time, the CPU time of all
    runs so far, after each "analysis NAME" line of the deck's log.
    """
    tones, period, settle, late = (500e6, 501e6), 1e-6, 100e-9, 500e-9

    # analysis time of each run
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log")
    seconds, name, total = {}, None, 0.0
    for line in log.read_text(errors="replace").splitlines():
        label = re.match(r"analysis (\w+)\s*$", line)
        spent = re.match(r"Total analysis time \(seconds\) = (\S+)", line)
        if label:
            name = label.group(1)
        elif spent and name:
            try:
                running = float(spent.group(1))
            except ValueError:
                raise MeasurementError(f"{log}: unparsed analysis time {line.strip()!r}") from None
            seconds[name], total, name = running - total, running, None

    for mode in ("hg", "lg"):
        if f"two_tone_{mode}" not in seconds:
            raise MeasurementError(f"{log}: no analysis time for two_tone_{mode}")
        table = read_table(folder / f"two_tone_{mode}.dat", ["time", "out", "vss", "source"])
        record = (table["time"], table["out"] - table["vss"], table["source"])
        first = two_tone_figures(*record, tones, settle, period, SOURCE_OHMS)
        later = two_tone_figures(*record, tones, late, period, SOURCE_OHMS)

        _print(f"pin_{mode}_dbm", first["pin_dbm"])
        _print(f"fund_{mode}_dbm", first["fund_dbm"])
        _print(f"im3_lower_{mode}_dbm", first["lower_dbm"])
        _print(f"im3_upper_{mode}_dbm", first["upper_dbm"])
        _print(f"im3_{mode}_dbc", first["im3_dbc"])
        _print(f"iip3_{mode}_dbm", first["iip3_dbm"])
        _print(f"gain_{mode}_db", first["gain_db"])

        # window 400 ns later
        _print(f"im3_{mode}_late_dbc", later["im3_dbc"])
        _print(f"iip3_{mode}_late_dbm", later["iip3_dbm"])
        _print(f"gain_{mode}_late_db", later["gain_db"])

        _print(f"cpu_{mode}_s", seconds[f"two_tone_{mode}"])


FINAL_WINDOW = 0.5e-6
SETTLED_BAND = 0.01
TRACKING     = 1e-3
FINE_MARGIN  = 50e-9


def _settling(path, supply_volts, coarse_path=None):
    """(settling time, supply power) of one mode's power-up.

    The final current is the mean of the last 0.5 us of the coarse run, or of
    the record itself when there is none. The settling time is read from the
    record, which may stop early; from there on the coarse run must stay in the
    band, and where they overlap it must follow the record.
    """
    fine = read_table(path, ["time", "current"])
    coarse = read_table(coarse_path, ["time", "current"]) if coarse_path else fine
    coarse_path = coarse_path or path
    time, current = fine["time"], np.abs(fine["current"])
    coarse_time, coarse_current = coarse["time"], np.abs(coarse["current"])

    # final current
    tail = coarse_time >= coarse_time[-1] - FINAL_WINDOW
    if tail.sum() < 10:
        raise MeasurementError(f"{coarse_path}: too few points in the last 0.5 us")
    final = float(coarse_current[tail].mean())
    if final <= 0:
        raise MeasurementError(f"{coarse_path}: no supply current")
    late = np.nonzero(np.abs(coarse_current - final) > SETTLED_BAND * final)[0]
    if late.size and late[-1] + 1 >= coarse_time.size - tail.sum():
        raise MeasurementError(f"{coarse_path}: the supply current is not within 1 % over the last 0.5 us")
    if time[-1] > coarse_time[-1] * (1 + 1e-9):
        raise MeasurementError(f"{path}: runs past the end of {coarse_path}")

    # settling time
    outside = np.nonzero(np.abs(current - final) > SETTLED_BAND * final)[0]
    if outside.size and outside[-1] + 1 >= time.size:
        raise MeasurementError(f"{path}: ends outside 1 % of the final current")
    settle = time[outside[-1] + 1] if outside.size else time[0]
    if time[-1] < coarse_time[-1] * (1 - 1e-9):
        if time[-1] - settle < FINE_MARGIN:
            raise MeasurementError(f"{path}: stops {(time[-1] - settle) * 1e9:.0f} ns after settling")
        if late.size and coarse_time[late[-1]] >= time[-1]:
            raise MeasurementError(f"{coarse_path}: the supply current leaves 1 % of its final value "
                                   f"after {path} stops")
        overlap = time >= time[-1] - FINAL_WINDOW
        error = np.abs(np.interp(time[overlap], coarse_time, coarse_current) - current[overlap]).max()
        if error > TRACKING * final:
            raise MeasurementError(f"{coarse_path}: differs from {path} by {error / final:.1e} of the "
                                   "final current over its last 0.5 us")
    return float(settle), final * supply_volts


def startup(folder):
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        raise MeasurementError("SIGNOFF_VDD is not set")
    settle_hg, power_hg = _settling(folder / "startup_hg.dat", supply, folder / "startup_hg_coarse.dat")
    settle_lg, power_lg = _settling(folder / "startup_lg.dat", supply, folder / "startup_lg_coarse.dat")
    _print("settle_hg_us", settle_hg * 1e6)
    _print("settle_lg_us", settle_lg * 1e6)
    _print("settle_us", max(settle_hg, settle_lg) * 1e6)
    _print("power_hg_mw", power_hg * 1e3)
    _print("power_lg_mw", power_lg * 1e3)


MOS_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
SHARE_FLOOR = 0.002


def _device(path):
    """Short device name from an instance path: xcore.xinv.xm3 gives inv_m3."""
    parts = [part for part in path.split(".") if part not in ("xcore", "xdut")]
    if parts and parts[0] == "xdecap":
        return "decap"
    return "_".join(part.removeprefix("x") for part in parts)


def noise_sources(names):
    """{device: {"total": [vectors], "flicker": [vectors]}} from ngspice's noise vector names.

    A BSIM4 device gives its total and its parts (.1overf, .id, ...); a resistor gives its
    total with _1overf and _thermal beside it, and a kit resistor has a body and a head.
    """
    sources = {}

    def add(device, part, name):
        sources.setdefault(device, {"total": [], "flicker": []})[part].append(name)

    for name in names:
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        if name.startswith("onoise.m."):
            path, _, leaf = name[len("onoise.m."):].partition(".msky130_fd_pr__")
            model, _, part = leaf.partition(".")
            if not leaf or not model.endswith("01v8") or part not in ("",) + MOS_PARTS:
                raise MeasurementError(f"unknown noise vector {name}")
            if part == "":
                add(_device(path), "total", name)
            elif part == "1overf":
                add(_device(path), "flicker", name)
        elif name.startswith("onoise_"):
            stem = name[len("onoise_"):]
            kind = "total"
            for suffix, part in (("_1overf", "flicker"), ("_thermal", None)):
                if stem.endswith(suffix):
                    stem, kind = stem[: -len(suffix)], part
            if stem.startswith("r."):
                stem = stem[2:]
            elif "." in stem or not stem.startswith("r"):
                raise MeasurementError(f"unknown noise vector {name}")
            if stem.endswith((".rbody", ".rhead")):
                stem = stem.rsplit(".", 1)[0]
            if kind is not None:
                add(_device(stem), kind, name)
        else:
            raise MeasurementError(f"unknown noise vector {name}")
    for device, parts in sources.items():
        if not parts["total"]:
            raise MeasurementError(f"{device}: flicker noise without a total")
    return sources


def breakdown(folder):
    """Band-averaged share of F - 1 for each device, largest first, with its flicker part."""
    path = folder / "breakdown.dat"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    with path.open() as handle:
        names = handle.readline().split()
    table = read_table(path, names)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in table:
            raise MeasurementError(f"{path}: no {name} column")
    sources = noise_sources(names)

    def root_sum(vectors):
        return np.sqrt(sum(table[vector] ** 2 for vector in vectors)) if vectors else np.zeros_like(table["frequency"])

    totals = {device: root_sum(parts["total"]) for device, parts in sources.items()}
    flickers = {device: root_sum(parts["flicker"]) for device, parts in sources.items()}
    arguments = (table["frequency"], table["onoise_spectrum"], table["inoise_spectrum"])
    shares = band_shares(*arguments, totals, SOURCE_OHMS, BAND)
    flicker_shares = band_shares(*arguments, flickers, SOURCE_OHMS, BAND)
    factor = 10 ** (average_noise_figure_db(table["frequency"], table["inoise_spectrum"], SOURCE_OHMS, BAND) / 10)

    # The shares must close on F - 1, or a device was left out.
    if abs(sum(shares.values()) - (factor - 1)) > 0.01 * (factor - 1):
        raise MeasurementError(f"{path}: device shares add to {sum(shares.values()):.4g}, F - 1 is {factor - 1:.4g}")

    _print("nf_db", 10 * math.log10(factor))
    _print("f_minus_one", factor - 1)
    other = other_flicker = 0.0
    for device, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= SHARE_FLOOR:
            _print(f"share_{device}", share)
            _print(f"flicker_{device}", flicker_shares[device])
        else:
            other += share
            other_flicker += flicker_shares[device]
    _print("share_other", other)
    _print("flicker_other", other_flicker)


BENCHES = {"noise": noise, "cancel": cancel, "stability": stability, "function": function,
           "compression": compression, "startup": startup, "breakdown": breakdown, "two_tone": two_tone}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m allband.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
