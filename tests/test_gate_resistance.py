# ----------------------------------------------------------------------------
# test_gate_resistance.py    gate resistors put into an extracted core
# ----------------------------------------------------------------------------
import pytest

from allband import MeasurementError
from allband.gate_resistance import device_nets, insert
from allband.model.netlist import flatten, read_cells

NFET = "sky130_fd_pr__nfet_01v8"


def core(fingers, gate="g3"):
    """A flat core holding M3's fingers, half of them with drain and source swapped, and a
    replica finger on another gate that must be left alone."""
    lines = [".subckt allband_core RFIN RFOUT MODE IREF X C B P VDD VSS"]
    for index in range(fingers):
        drain, source = ("X", "VSS") if index % 2 else ("VSS", "X")
        lines.append(f"X{index} {drain} {gate} {source} VSS {NFET} w=4 l=0.15")
    lines.append(f"X{fingers} VBN VBN VSS VSS {NFET} w=4 l=0.15")
    lines.append(".ends")
    return "\n".join(lines)


def test_nets_of_m3():
    model, gate, channel, fingers = device_nets("xinv.xm3")
    assert (model, gate, channel) == (NFET, "g3", {"x", "vss"})
    assert fingers == 60


def test_every_finger_behind_one_resistor():
    text = insert(core(60), {"xinv.xm3": 1.78})
    inner = "g3_rg_xinv_xm3"
    assert sum(line.startswith("X") and f" {inner} " in line for line in text.splitlines()) == 60
    assert "rg_xinv_xm3 g3 g3_rg_xinv_xm3 1.78" in text
    assert "X60 VBN VBN VSS VSS" in text
    lines = text.splitlines()
    assert lines.index("rg_xinv_xm3 g3 g3_rg_xinv_xm3 1.78") == len(lines) - 2


def test_finger_count_must_match():
    with pytest.raises(MeasurementError, match="59 extracted fingers"):
        insert(core(59), {"xinv.xm3": 1.78})


def test_unknown_device_and_missing_core_fail():
    with pytest.raises(MeasurementError):
        insert(core(60), {"xinv.xm9": 1.0})
    with pytest.raises(MeasurementError, match="no allband_core"):
        insert(".subckt other A B\n.ends\n", {"xinv.xm3": 1.78})


def test_kit_subcircuit_flattened():
    library = read_cells("""
.subckt coil a b ct sub
R26 a n1 r='1e-2'
L1 n1 ct l=4.96e-9
C25 n1 n2 c='223.7e-15'
R10 sub n2 r='5.358e3'
L3 ct b l=4.96e-9
.ends coil
""")
    parent = read_cells("""
.subckt pair P Q VSS
xa P m ca VSS coil
xb m Q cb VSS coil
.ends pair
""")["pair"]
    elements = flatten(parent, library)
    assert len(elements) == 10
    named = {element.name: element for element in elements}
    assert named["c_xa_c25"].value == pytest.approx(223.7e-15)
    assert named["c_xa_c25"].nodes == ["xa.n1", "xa.n2"]
    assert named["r_xb_r10"].nodes == ["vss", "xb.n2"]
    assert named["r_xb_r10"].parameters == "5.358e3"
    assert named["l_xb_l3"].nodes == ["cb", "q"]


def test_flatten_port_count_must_match():
    library = read_cells(".subckt coil a b ct sub\nR1 a b 1\n.ends\n")
    parent = read_cells(".subckt pair P Q\nxa P Q coil\n.ends\n")["pair"]
    with pytest.raises(MeasurementError, match="2 nodes"):
        flatten(parent, library)
