# ----------------------------------------------------------------------------
# test_breakdown.py    band-averaged noise shares by device
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from allband import MeasurementError
from allband.noise import BOLTZMANN, average_noise_figure_db, band_shares
from allband.post import breakdown, noise_sources

BAND = (50e6, 1.2e9)
SOURCE = 4 * BOLTZMANN * 290 * 75
FREQUENCY = np.linspace(*BAND, 3)
GAIN = np.array([2.0, 4.0, 8.0])


def spectra(powers):
    """Output and added input noise of devices with these F - 1 shares, source noiseless."""
    added = np.sqrt(SOURCE * sum(powers.values()))
    output = added * GAIN
    contributions = {name: np.sqrt(SOURCE * power) * GAIN for name, power in powers.items()}
    return output, added, contributions


def test_shares_are_band_averages_that_close_on_f():
    powers = {"m3": np.array([3.0, 1.0, 0.5]), "ra": np.array([0.2, 0.2, 0.2])}
    output, added, contributions = spectra(powers)
    shares = band_shares(FREQUENCY, output, added, contributions, 75.0, BAND)
    assert shares["m3"] == pytest.approx(1.5, rel=1e-12)
    assert shares["ra"] == pytest.approx(0.2, rel=1e-12)
    factor = 10 ** (average_noise_figure_db(FREQUENCY, added, 75.0, BAND) / 10)
    assert sum(shares.values()) == pytest.approx(factor - 1, rel=1e-12)


def test_shares_in_both_orders():
    powers = {"m3": np.array([3.0, 1.0, 0.5]), "ra": np.array([0.2, 0.6, 1.0])}
    output, added, contributions = spectra(powers)
    reversed_contributions = {name: value[::-1] for name, value in contributions.items()}
    forward = band_shares(FREQUENCY, output, added, contributions, 75.0, BAND)
    backward = band_shares(FREQUENCY, output[::-1], added[::-1], reversed_contributions, 75.0, BAND)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward["m3"] == pytest.approx(1.5) and forward["ra"] == pytest.approx(0.6)


def test_bad_spectra_fail():
    output, added, contributions = spectra({"m3": np.ones(3)})
    with pytest.raises(MeasurementError):
        band_shares(FREQUENCY, output, added * 0, contributions, 75.0, BAND)
    with pytest.raises(MeasurementError):
        band_shares(FREQUENCY, output, added, {"m3": np.array([1e-9, np.nan, 1e-9])}, 75.0, BAND)
    with pytest.raises(MeasurementError):
        band_shares(FREQUENCY, output, added, {"m3": np.ones(2)}, 75.0, BAND)
    with pytest.raises(MeasurementError):
        band_shares(np.geomspace(*BAND, 3), output, added, contributions, 75.0, BAND)


MOS = "onoise.m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8"
KIT_RESISTOR = "onoise_r.xcore.xcg.xra.rbody"


def test_sources_group_by_device():
    names = ["frequency", "onoise_spectrum", "inoise_spectrum", MOS, MOS + ".1overf", MOS + ".id",
             KIT_RESISTOR, KIT_RESISTOR + "_1overf", KIT_RESISTOR + "_thermal", "onoise_r.xcore.xcg.xra.rhead",
             "onoise_r.xpeak.rl1", "onoise_r.xpeak.rl1_thermal", "onoise_rvdd",
             "onoise.m.xcore.xdecap.xmdcap00.msky130_fd_pr__nfet_01v8"]
    sources = noise_sources(names)
    assert sources["inv_m3"] == {"total": [MOS], "flicker": [MOS + ".1overf"]}
    assert sources["cg_ra"] == {"total": [KIT_RESISTOR, "onoise_r.xcore.xcg.xra.rhead"],
                                "flicker": [KIT_RESISTOR + "_1overf"]}
    assert sources["peak_rl1"]["total"] == ["onoise_r.xpeak.rl1"]
    assert set(sources) == {"inv_m3", "cg_ra", "peak_rl1", "rvdd", "decap"}


@pytest.mark.parametrize("name", ["onoise.d.xcore.d1", MOS + ".unknown", "onoise_q1", "inoise.m.x"])
def test_unknown_vectors_fail(name):
    with pytest.raises(MeasurementError):
        noise_sources(["frequency", name])


def write_breakdown(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def breakdown_columns(leave_out=()):
    powers = {"m3": np.array([3.0, 1.0, 0.5]), "ra": np.array([0.2, 0.6, 1.0])}
    output, added, contributions = spectra(powers)
    flicker = contributions["m3"] * np.sqrt([0.5, 0.1, 0.0])
    columns = {"frequency": FREQUENCY, "onoise_spectrum": output, "inoise_spectrum": added,
               MOS: contributions["m3"], MOS + ".1overf": flicker,
               KIT_RESISTOR: contributions["ra"], KIT_RESISTOR + "_1overf": np.zeros(3)}
    for name in leave_out:
        columns.pop(name)
    return columns


def test_breakdown_prints_band_shares(tmp_path, capsys):
    write_breakdown(tmp_path / "breakdown.dat", breakdown_columns())
    breakdown(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_minus_one"]) == pytest.approx(2.1, rel=1e-5)
    assert float(figures["share_inv_m3"]) == pytest.approx(1.5, rel=1e-5)
    assert float(figures["flicker_inv_m3"]) == pytest.approx((3.0 * 0.5 + 1.0 * 0.1) / 3, rel=1e-5)
    assert float(figures["share_cg_ra"]) == pytest.approx(0.6, rel=1e-5)
    assert float(figures["nf_db"]) == pytest.approx(10 * math.log10(3.1), rel=1e-5)


def test_breakdown_missing_device_or_file_fails(tmp_path):
    write_breakdown(tmp_path / "breakdown.dat", breakdown_columns(leave_out=[KIT_RESISTOR, KIT_RESISTOR + "_1overf"]))
    with pytest.raises(MeasurementError, match="add to"):
        breakdown(tmp_path)
    write_breakdown(tmp_path / "breakdown.dat", breakdown_columns(leave_out=[KIT_RESISTOR]))
    with pytest.raises(MeasurementError, match="without a total"):
        breakdown(tmp_path)
    with pytest.raises(MeasurementError):
        breakdown(tmp_path / "absent")
