"""tools/ref_start.py: the flattened cell, the devices it probes, the wire
capacitance and the escape charge."""
import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))


def load():
    spec = importlib.util.spec_from_file_location("ref_start", ROOT / "tools" / "ref_start.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


rs = load()
CELL = """* a cell
.subckt ref_core VDD VSS VREF IBC IBD REF_OK
X1 pc VREF d1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2
X2 d1 VREF pc VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2
X3 pg pc x3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
C1 pg VDD 2e-15
C2 pc pg 5e-15
C3 pc VSS 3e-15
C4 vg VSS 7e-15
.ends ref_core
"""


def test_flatten_keeps_the_body_and_grounds_vss():
    body = rs.flatten(CELL)
    assert ".subckt" not in body and ".ends" not in body
    assert "X1 pc VREF d1 VSS" in body
    assert "vvss vss 0 0" in body


def test_flatten_refuses_other_ports_or_no_subckt():
    with pytest.raises(rs.refruns.RunError):
        rs.flatten(CELL.replace("IBC IBD REF_OK", "IBD IBC REF_OK"))
    with pytest.raises(rs.refruns.RunError):
        rs.flatten("X1 a b c d nfet w=1 l=1\n")


def test_devices_finds_each_finger_by_drain_and_source():
    body = rs.flatten(CELL)
    # X2 has pc as its source, not its drain
    assert [x for x, _ in rs.devices(body, "pc", "d1")] == ["x1"]
    assert [x for x, _ in rs.devices(body, "d1", "pc")] == ["x2"]
    with pytest.raises(rs.refruns.RunError):
        rs.devices(body, "pc", "vref")


def test_wire_caps_count_only_what_leaves_the_group():
    body = rs.flatten(CELL)
    # C2 joins pg and pc, inside the gate line
    assert rs.wire_caps(body, ("pg", "pc")) == pytest.approx(5e-15)
    assert rs.wire_caps(body, ("pg",)) == pytest.approx(7e-15)
    assert rs.wire_caps(body, ("pc",)) == pytest.approx(8e-15)


def test_charge_of_a_known_current():
    # 2 nA for 100 us, then 6 nA
    rows = [[k * 1e-6, 2e-9 if k < 100 else 6e-9] for k in range(201)]
    assert rs.charge(rows, 1, 30e-6, 80e-6) == pytest.approx(0.1e-12, rel=1e-9)
    assert rs.charge(rows, 1, 120e-6, 170e-6) == pytest.approx(0.3e-12, rel=1e-9)


def test_charge_of_an_empty_window_fails():
    rows = [[k * 1e-6, 1e-9] for k in range(10)]
    with pytest.raises(rs.refruns.RunError):
        rs.charge(rows, 1, 50e-6, 60e-6)


def test_loads_drop_the_core_and_join_ref_ok():
    text = rs.loads()
    assert "xref" not in text.lower()
    assert "vrefok ref_ok refok 0" in text
    assert "xlc ibc ibc vdd vdd" in text
