# ----------------------------------------------------------------------------
# test_rfin_shunt.py    largest RFIN shunt capacitance within S11
# ----------------------------------------------------------------------------
import pytest

from allband import MeasurementError
from allband import rfin_shunt
from allband.rfin_shunt import first_crossing, shunt_limits

HEADER = "c_shunt_ff s11_hg_db s11_lg_db\n"


def sweep(tmp_path, rows, header=HEADER):
    path = tmp_path / "rfin_shunt.dat"
    path.write_text(header + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_known_crossing_is_interpolated(tmp_path):
    path = sweep(tmp_path, [(0, -11.0, -11.0), (50, -10.0, -10.0), (100, -8.0, -8.0), (150, -7.0, -7.0)])
    limits = shunt_limits(path)
    assert limits["hg"] == pytest.approx(75.0)
    assert limits["lg"] == pytest.approx(75.0)
    assert limits["both"] == pytest.approx(75.0)


def test_exactly_at_the_limit_still_meets_it():
    assert first_crossing([0, 50, 100], [-10.0, -9.0, -8.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("hg, lg, worse", [
    ([-12.0, -10.0, -8.0, -6.0], [-12.0, -11.0, -10.0, -8.0], "hg"),
    ([-12.0, -11.0, -10.0, -8.0], [-12.0, -10.0, -8.0, -6.0], "lg"),
])
def test_worse_mode_sets_the_figure(tmp_path, hg, lg, worse):
    path = sweep(tmp_path, zip([0, 100, 200, 300], hg, lg))
    limits = shunt_limits(path)
    assert limits["both"] == pytest.approx(150.0)
    assert limits[worse] == pytest.approx(150.0)
    assert limits["lg" if worse == "hg" else "hg"] == pytest.approx(250.0)


def test_later_dip_under_the_limit_does_not_count():
    assert first_crossing([0, 100, 200, 300], [-10.0, -8.0, -9.5, -10.0]) == pytest.approx(50.0)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_at_zero_fails(tmp_path):
    path = sweep(tmp_path, [(0, -8.5, -10.0), (50, -8.0, -9.5)])
    with pytest.raises(MeasurementError, match="HG mode.*no extra capacitance"):
        shunt_limits(path)


def test_sweep_short_of_the_crossing_fails(tmp_path):
    path = sweep(tmp_path, [(0, -12.0, -12.0), (50, -11.0, -11.5)])
    with pytest.raises(MeasurementError, match="must reach the crossing"):
        shunt_limits(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such data file"):
        shunt_limits(tmp_path / "rfin_shunt.dat")


@pytest.mark.parametrize("text", [
    HEADER + "0 -11.0 -11.0\n50 -10.0\n",
    HEADER + "0 -11.0 -11.0\n50 -10.0 garbled\n",
    HEADER + "0 -11.0 -11.0\n50 -10.0 nan\n",
    HEADER,
    "c_shunt_ff s11_db\n0 -11.0\n50 -8.0\n",
    HEADER + "50 -11.0 -11.0\n100 -8.0 -8.0\n",
    HEADER + "0 -11.0 -11.0\n100 -10.0 -10.0\n50 -8.0 -8.0\n",
    HEADER + "0 -11.0 -11.0\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "rfin_shunt.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        shunt_limits(path)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    sweep(tmp_path, [(0, -11.0, -10.0), (50, -10.0, -8.0), (100, -8.0, -7.0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rfin_shunt.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["c_shunt_max_hg_ff = 75", "c_shunt_max_lg_ff = 25", "c_shunt_max_ff = 25"]


def test_post_fails_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rfin_shunt.main() == 1
    assert "no such data file" in capsys.readouterr().err
