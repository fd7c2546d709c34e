# ----------------------------------------------------------------------------
# test_tone.py    tone amplitudes, two-tone IM3 and settling
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from allband import MeasurementError
from allband.post import _settling, two_tone
from allband.tone import tone_amplitude, tone_amplitudes, two_tone_figures


def uneven_time(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def test_amplitude_with_uneven_steps_and_a_harmonic():
    time = uneven_time(30e-9, 40000)
    value = 0.8 + 0.1 * np.sin(2 * np.pi * 500e6 * time + 0.3) + 0.05 * np.sin(2 * np.pi * 1e9 * time)
    assert tone_amplitude(time, value, 500e6, 10e-9, 10) == pytest.approx(0.1, rel=2e-3)


def test_amplitude_step_between_windows():
    time = uneven_time(60e-9, 60000)
    value = np.where(time < 30e-9, 0.01, 0.1) * np.sin(2 * np.pi * 500e6 * time)
    small = tone_amplitude(time, value, 500e6, 10e-9, 10)
    large = tone_amplitude(time, value, 500e6, 40e-9, 10)
    assert large / small == pytest.approx(10.0, rel=5e-3)


def test_window_outside_record_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.zeros_like(time), 500e6, 15e-9, 10)


def write_record(path, time, current):
    lines = [" time i(vsupply)"] + [f" {t:.9e} {i:.9e}" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")


def test_settling_time_and_power(tmp_path):
    time = np.linspace(0, 10e-6, 20001)
    current = -9e-3 * (1 - np.exp(-time / 0.5e-6))
    path = tmp_path / "startup.dat"
    write_record(path, time, current)
    settle, power = _settling(path, 1.8)
    assert settle == pytest.approx(0.5e-6 * np.log(100), rel=2e-3)
    assert power == pytest.approx(9e-3 * 1.8, rel=1e-6)


def test_late_glitch_sets_settling(tmp_path):
    time = np.linspace(0, 10e-6, 20001)
    current = np.full_like(time, 5e-3)
    current[(time > 6e-6) & (time < 6.2e-6)] = 6e-3
    path = tmp_path / "glitch.dat"
    write_record(path, time, current)
    assert _settling(path, 1.8)[0] == pytest.approx(6.2e-6, abs=1e-8)


def test_never_settling_fails(tmp_path):
    time = np.linspace(0, 10e-6, 20001)
    path = tmp_path / "ringing.dat"
    write_record(path, time, 5e-3 * (1 + 0.5 * np.sin(2 * np.pi * 3e6 * time)))
    with pytest.raises(MeasurementError):
        _settling(path, 1.8)


def test_fine_record_stopped_early_with_coarse_final(tmp_path):
    # the fine run stops 1 us after settling; the coarse run gives the final current
    coarse_time = np.linspace(0, 15e-6, 1501)
    fine_time = np.linspace(0, 4e-6, 8001)
    shape = lambda time: -9e-3 * (1 - np.exp(-time / 0.5e-6))
    fine, coarse = tmp_path / "fine.dat", tmp_path / "coarse.dat"
    write_record(fine, fine_time, shape(fine_time))
    write_record(coarse, coarse_time, shape(coarse_time))
    settle, power = _settling(fine, 1.8, coarse)
    assert settle == pytest.approx(0.5e-6 * np.log(100), rel=2e-3)
    assert power == pytest.approx(9e-3 * 1.8, rel=1e-6)


def test_coarse_leaving_band_after_fine_stops_fails(tmp_path):
    coarse_time = np.linspace(0, 15e-6, 1501)
    fine_time = np.linspace(0, 4e-6, 8001)
    settled = lambda time: np.full_like(time, 5e-3)
    coarse_current = settled(coarse_time)
    coarse_current[(coarse_time > 8e-6) & (coarse_time < 9e-6)] = 6e-3
    fine, coarse = tmp_path / "fine.dat", tmp_path / "coarse.dat"
    write_record(fine, fine_time, settled(fine_time))
    write_record(coarse, coarse_time, coarse_current)
    with pytest.raises(MeasurementError, match="leaves 1 %"):
        _settling(fine, 1.8, coarse)


def test_coarse_not_following_fine_fails(tmp_path):
    coarse_time = np.linspace(0, 15e-6, 1501)
    fine_time = np.linspace(0, 4e-6, 8001)
    fine, coarse = tmp_path / "fine.dat", tmp_path / "coarse.dat"
    write_record(fine, fine_time, np.full_like(fine_time, 5.02e-3))
    write_record(coarse, coarse_time, np.full_like(coarse_time, 5e-3))
    with pytest.raises(MeasurementError, match="differs"):
        _settling(fine, 1.8, coarse)


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------
TONES = (500e6, 501e6)
LOWER, UPPER = 499e6, 502e6


def dbm(peak_volts, ohms=75.0):
    return 10 * np.log10(peak_volts**2 / (2 * ohms) / 1e-3)


def two_tone_record(time, emf, gain, lower, upper, offset=0.3):
    """Source EMF and load voltage with the given products, a DC offset and a harmonic."""
    source = sum(emf * np.sin(2 * np.pi * tone * time) for tone in TONES)
    load = (offset + gain * emf / 2 * (np.sin(2 * np.pi * TONES[0] * time + 0.4) +
                                       np.sin(2 * np.pi * TONES[1] * time + 1.1))
            + lower * np.sin(2 * np.pi * LOWER * time + 2.0) + upper * np.cos(2 * np.pi * UPPER * time - 0.7)
            + 0.01 * np.sin(2 * np.pi * 2 * TONES[0] * time))
    return source, load


def test_amplitudes_of_several_tones_on_uneven_steps():
    time = uneven_time(1.2e-6, 60000)
    value = (0.5 + 0.1 * np.sin(2 * np.pi * 500e6 * time) + 2e-5 * np.sin(2 * np.pi * 499e6 * time)
             + 4e-5 * np.sin(2 * np.pi * 502e6 * time + 1.0))
    amplitudes = tone_amplitudes(time, value, [500e6, 501e6, 499e6, 502e6], 100e-9, 1e-6)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[1] < 1e-7
    assert amplitudes[2] == pytest.approx(2e-5, rel=1e-3)
    assert amplitudes[3] == pytest.approx(4e-5, rel=1e-3)


@pytest.mark.parametrize("lower, upper", [(3e-5, 1e-5), (1e-5, 3e-5)])
def test_two_tone_figures_with_unequal_products(lower, upper):
    time = uneven_time(1.2e-6, 60000, seed=11)
    emf, gain = 13.77e-3, 7.0
    source, load = two_tone_record(time, emf, gain, lower, upper)
    figures = two_tone_figures(time, load, source, TONES, 100e-9, 1e-6, 75.0)

    pin = 10 * np.log10(emf**2 / (8 * 75.0) / 1e-3)
    fundamental = dbm(gain * emf / 2)
    im3 = dbm(max(lower, upper)) - fundamental
    assert figures["pin_dbm"] == pytest.approx(pin, abs=0.005)
    assert figures["fund_dbm"] == pytest.approx(fundamental, abs=0.005)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.005)
    assert figures["lower_dbm"] == pytest.approx(dbm(lower), abs=0.005)
    assert figures["upper_dbm"] == pytest.approx(dbm(upper), abs=0.005)
    assert figures["im3_dbc"] == pytest.approx(im3, abs=0.005)
    assert figures["iip3_dbm"] == pytest.approx(pin - im3 / 2, abs=0.005)


def test_two_tone_record_too_short_fails():
    time = uneven_time(0.9e-6, 45000)
    source, load = two_tone_record(time, 13.77e-3, 7.0, 3e-5, 1e-5)
    with pytest.raises(MeasurementError):
        two_tone_figures(time, load, source, TONES, 100e-9, 1e-6, 75.0)


def test_window_of_partial_cycles_fails():
    time = uneven_time(1.2e-6, 60000)
    source, load = two_tone_record(time, 13.77e-3, 7.0, 3e-5, 1e-5)
    with pytest.raises(MeasurementError):
        two_tone_figures(time, load, source, TONES, 100e-9, 0.9e-6, 75.0)
    with pytest.raises(MeasurementError):
        tone_amplitudes(time, load, [500.5e6], 100e-9, 1e-6)


def test_garbled_two_tone_record_fails():
    time = uneven_time(1.2e-6, 60000)
    source, load = two_tone_record(time, 13.77e-3, 7.0, 3e-5, 1e-5)
    broken = load.copy()
    broken[30000] = np.nan
    with pytest.raises(MeasurementError):
        two_tone_figures(time, broken, source, TONES, 100e-9, 1e-6, 75.0)
    shuffled = time.copy()
    shuffled[[20000, 20001]] = shuffled[[20001, 20000]]
    with pytest.raises(MeasurementError):
        two_tone_figures(shuffled, load, source, TONES, 100e-9, 1e-6, 75.0)
    with pytest.raises(MeasurementError):
        two_tone_figures(time, load[:-1], source, TONES, 100e-9, 1e-6, 75.0)


def test_unequal_source_tones_fail():
    time = uneven_time(1.2e-6, 60000)
    source, load = two_tone_record(time, 13.77e-3, 7.0, 3e-5, 1e-5)
    source = source + 2e-3 * np.sin(2 * np.pi * TONES[1] * time)
    with pytest.raises(MeasurementError):
        two_tone_figures(time, load, source, TONES, 100e-9, 1e-6, 75.0)


# ----------------------------------------------------------------------------
# Two-tone post script
# ----------------------------------------------------------------------------
# run: (stop, EMF, gain, lower product, upper product)
RUNS = {"two_tone_hg": (1.5e-6, 13.77e-3, 7.0, 3e-5, 1e-5), "two_tone_lg": (1.5e-6, 13.77e-3, 4.0, 1e-5, 2e-5)}
ANALYSIS_LOG = ["analysis two_tone_hg", "Total analysis time (seconds) = 630.5", "analysis two_tone_lg",
                "Total analysis time (seconds) = 1250.25"]


def write_two_tone_folder(folder, log_lines):
    for run, (stop, emf, gain, lower, upper) in RUNS.items():
        time = uneven_time(stop, int(stop / 20e-12), seed=len(run))
        source, load = two_tone_record(time, emf, gain, lower, upper)
        vss = 1e-3 * np.sin(2 * np.pi * TONES[0] * time)
        lines = [" time v(rfout) v(vss_pin) v(sig)"]
        lines += [f" {t:.12e} {o:.12e} {v:.12e} {s:.12e}" for t, o, v, s in zip(time, load + vss, vss, source)]
        (folder / f"{run}.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("\n".join(log_lines) + "\n")


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_two_tone_post_figures(tmp_path, capsys):
    write_two_tone_folder(tmp_path, ANALYSIS_LOG)
    two_tone(tmp_path)
    figures = printed(capsys.readouterr().out)

    pin = 10 * np.log10(13.77e-3**2 / 600 / 1e-3)
    for mode, gain, lower, upper in (("hg", 7.0, 3e-5, 1e-5), ("lg", 4.0, 1e-5, 2e-5)):
        fundamental = dbm(gain * 13.77e-3 / 2)
        im3 = dbm(max(lower, upper)) - fundamental
        assert figures[f"pin_{mode}_dbm"] == pytest.approx(pin, abs=0.005)
        assert figures[f"fund_{mode}_dbm"] == pytest.approx(fundamental, abs=0.005)
        assert figures[f"im3_lower_{mode}_dbm"] == pytest.approx(dbm(lower), abs=0.005)
        assert figures[f"im3_upper_{mode}_dbm"] == pytest.approx(dbm(upper), abs=0.005)
        assert figures[f"gain_{mode}_db"] == pytest.approx(20 * np.log10(gain), abs=0.005)
        assert figures[f"im3_{mode}_dbc"] == pytest.approx(im3, abs=0.005)
        assert figures[f"iip3_{mode}_dbm"] == pytest.approx(pin - im3 / 2, abs=0.005)
        assert figures[f"iip3_{mode}_late_dbm"] == pytest.approx(pin - im3 / 2, abs=0.005)
    assert figures["cpu_hg_s"] == pytest.approx(630.5)
    assert figures["cpu_lg_s"] == pytest.approx(619.75)


def test_two_tone_post_without_analysis_time_fails(tmp_path):
    write_two_tone_folder(tmp_path, ANALYSIS_LOG[:2])
    with pytest.raises(MeasurementError):
        two_tone(tmp_path)


def test_two_tone_post_with_garbled_record_fails(tmp_path):
    write_two_tone_folder(tmp_path, ANALYSIS_LOG)
    record = tmp_path / "two_tone_lg.dat"
    lines = record.read_text().splitlines()
    lines[1000] = lines[1000][:20] + " nan?"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        two_tone(tmp_path)


def test_two_tone_post_with_short_record_fails(tmp_path):
    write_two_tone_folder(tmp_path, ANALYSIS_LOG)
    record = tmp_path / "two_tone_hg.dat"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    with pytest.raises(MeasurementError):
        two_tone(tmp_path)
