# ----------------------------------------------------------------------------
# test_antenna.py    antenna check log reading
# ----------------------------------------------------------------------------
import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("antenna", ROOT / "tools" / "antenna.py")
antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna)


def log(name):
    return (CASES / "antenna" / f"{name}.log").read_text()


def test_clean_log_passes():
    status, report = antenna.judge(log("clean"), "antenna_diode")
    assert status == 0
    assert "ANTENNA PASS antenna_diode" in report


def test_violation_fails_with_its_net_ratio_and_limit():
    [violation] = antenna.parse(log("violation"), "antenna_wire")
    assert (violation.net, violation.plane) == ("G", "metal1")
    assert violation.ratio == pytest.approx(966.049)
    assert violation.limit == 400
    status, report = antenna.judge(log("violation"), "antenna_wire")
    assert status == 1
    assert "ANTENNA FAIL antenna_wire: 1 violations" in report


def test_expected_violation_passes():
    status, _ = antenna.judge(log("violation"), "antenna_wire", expect=1)
    assert status == 0


def test_garbled_log_fails():
    status, report = antenna.judge(log("garbled"), "antenna_wire", expect=1)
    assert status == 1
    assert "not followed by its ratio" in report


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("Magic 8.3 revision 629\n", "no stdout, stderr and exit sections"),
])
def test_empty_or_sectionless_log_fails(text, message):
    status, report = antenna.judge(text, "antenna_diode")
    assert status == 1
    assert message in report


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ANTENNA end\n", ""), "did not reach its end"),
    (lambda text: text.replace("== magic exit 0 ==", "== magic exit 1 =="), "exited with status 1"),
    (lambda text: text.replace("== magic stderr ==\n", "== magic stderr ==\nSegmentation fault\n"),
     "unparsed line 'Segmentation fault'"),
    (lambda text: text.replace("antennacheck finished.\n", "Error: no planeorder\n"), "unparsed line"),
    (lambda text: text.replace("ANTENNA marks 0", "ANTENNA marks 3"), "0 violations printed but 3 shapes marked"),
])
def test_broken_clean_log_fails(change, message):
    status, report = antenna.judge(change(log("clean")), "antenna_diode")
    assert status == 1
    assert message in report


def test_log_of_another_cell_fails():
    status, report = antenna.judge(log("clean"), "allband_core")
    assert status == 1
    assert "Extracting allband_core" in report
