# ----------------------------------------------------------------------------
# test_crossings.py    corner section rewrite of the block benches
# ----------------------------------------------------------------------------
import importlib.util

import pytest

from allband import MeasurementError
from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CROSSING = ("ss_low_rc", "ss", "low", -20, 1.71)
SECTION = (".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
           ".temp 27\n.param vsupply = 1.8\n")


def test_every_block_bench_takes_the_crossing():
    for block in crossings.BLOCKS:
        text = crossings.deck(ROOT / "benches" / "blocks" / f"{block}.sp", CROSSING)
        assert "sky130.lib.spice" not in text
        assert "\n.temp -20\n" in text and "\n.param vsupply = 1.71\n" in text
        assert "parameters_fet_ss.spice" in text and "res_low__cap_low__lin.spice" in text
        assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text


@pytest.mark.parametrize("section", [SECTION.replace(".temp 27\n", ""), SECTION + ".temp 85\n",
                                     SECTION.replace("vsupply", "vsup")])
def test_missing_or_doubled_settings_fail(tmp_path, section):
    bench = tmp_path / "block.sp"
    bench.write_text("block testbench\n" + section + ".end\n")
    with pytest.raises(MeasurementError):
        crossings.deck(bench, CROSSING)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasurementError, match="no such model file"):
        crossings.models("ss", "low")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasurementError, match="PDK_ROOT"):
        crossings.models("ss", "low")
