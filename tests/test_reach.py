# ----------------------------------------------------------------------------
# test_reach.py    inner core nets against both views of the core
# ----------------------------------------------------------------------------
import shutil
import subprocess

from allband import reach

from conftest import CASES, ROOT

CASE = CASES / "reach"


def case_misses():
    return reach.misses([CASE / "bench.sp"], (CASE / "schematic.spice").read_text(),
                        (CASE / "extracted.spice").read_text(), root=CASE)


def test_comments_and_device_probes_are_not_read():
    names = [name for _, name in reach.references((CASE / "bench.sp").read_text())]
    assert names == ["bias", "xamp.g", "nothere", "bias"]


def test_a_name_through_a_block_is_missing_on_the_flat_core():
    missed, count = case_misses()
    assert count == 4
    assert missed == [("bench.sp", 9, "xamp.g", ["extracted"]), ("bench.sp", 10, "nothere", ["schematic", "extracted"])]


def test_top_level_and_benches_reach_only_nets_of_the_core(tmp_path):
    """Extracts the drawn core as signoff does, so make gds must have drawn it."""
    layout = ROOT / "build" / "gds" / "allband_core.gds"
    assert layout.is_file(), "no build/gds/allband_core.gds: run make gds"
    assert shutil.which("signoff"), "signoff is not installed"
    result = subprocess.run(["signoff", "extract", "signoff/allband.toml", "allband_core", "--out", str(tmp_path / "log"),
                             "--to", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    extracted = tmp_path / "allband_core.spice"
    assert result.returncode == 0 and extracted.is_file(), result.stdout + result.stderr
    schematic = "\n".join((ROOT / path).read_text() for path in reach.SCHEMATIC)
    missed, count = reach.misses(reach.source_files(), schematic, extracted.read_text())
    assert count > 0
    assert missed == []
