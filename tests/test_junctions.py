# ----------------------------------------------------------------------------
# test_junctions.py    netlist junctions against the drawn devices
# ----------------------------------------------------------------------------
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from devices import junctions  # noqa: E402

NETLISTS = ["allband_inv", "allband_cg", "allband_comb", "allband_bias", "allband_decap"]
MOS = re.compile(r"^(x\w+)\s.*sky130_fd_pr__[np]fet_01v8\s+w=([\d.]+)\s+l=[\d.]+\s+nf=(\d+)\s+"
                 r"ad=([\d.]+)\s+as=([\d.]+)\s+pd=([\d.]+)\s+ps=([\d.]+)", re.M)


def instances():
    for name in NETLISTS:
        for match in MOS.finditer((ROOT / "circuit" / f"{name}.spice").read_text()):
            yield pytest.param(match, id=f"{name}.{match[1]}")


@pytest.mark.parametrize("match", list(instances()))
def test_junctions_are_those_drawn(match):
    stated = [float(value) for value in match.groups()[3:]]
    drawn = [[junctions(float(match[2]), int(match[3]), dummies)[key] for key in ("ad", "as", "pd", "ps")]
             for dummies in (0, 2)]
    assert any(stated == pytest.approx(option, abs=0.006) for option in drawn)


def test_every_transistor_is_read():
    text = (ROOT / "circuit" / "allband_inv.spice").read_text()
    assert len(MOS.findall(text)) == text.count("fet_01v8")


def test_a_wrong_junction_fails():
    match = MOS.search("xm9 d g s b sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=9.99 as=2.32 pd=8.58 ps=17.16")
    with pytest.raises(AssertionError):
        test_junctions_are_those_drawn(match)
