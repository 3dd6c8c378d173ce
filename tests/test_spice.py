"""kudmon.spice (running and reading the benches' decks) and the loop bench's
copy of ref_core with its loop broken."""
import importlib.util
import pathlib

import pytest

from kudmon import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_parse_figures_known_values():
    log = "vfall_v             =  2.512899e+00\nhyst_mv = 6.4e+01\nother = 3\n"
    f = spice.parse_figures(log, ["vfall_v", "hyst_mv"])
    assert f == {"vfall_v": pytest.approx(2.512899), "hyst_mv": pytest.approx(64.0)}


def test_parse_figures_negative_value_keeps_its_sign():
    assert spice.parse_figures("gain = -5.5e-03\n", ["gain"])["gain"] == pytest.approx(-0.0055)


def test_parse_figures_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="no hyst_mv"):
        spice.parse_figures("vfall_v = 2.5\n", ["vfall_v", "hyst_mv"])


def test_parse_figures_failed_measure_fails():
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.parse_figures(" meas tran t_fall when v(rh)=0 fall=1 failed!\nvfall_v = 2.5\n", ["vfall_v"])


def test_parse_figures_error_line_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("Error: no such vector\nvfall_v = 2.5\n", ["vfall_v"])


def test_parse_figures_garbled_value_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.parse_figures("vfall_v = 2.5.1\n", ["vfall_v"])


def test_expand_includes_inlines_nested_files(tmp_path):
    (tmp_path / "a.spi").write_text("* a\n.include $ROOT/b.spi\n")
    (tmp_path / "b.spi").write_text("r1 1 0 1k\n")
    text = spice.expand_includes(".include $ROOT/a.spi\nv1 1 0 1\n", root=tmp_path)
    assert "r1 1 0 1k" in text and "$ROOT" not in text


def test_expand_includes_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.expand_includes(".include $ROOT/none.spi\n", root=tmp_path)


def test_set_params_replaces_the_one_line():
    assert ".param code=21" in spice.set_params("* t\n.param code=16\nr1 1 0 1k\n", code=21)


def test_set_params_absent_or_twice_fails():
    with pytest.raises(spice.SimulationError):
        spice.set_params("* t\n", code=3)
    with pytest.raises(spice.SimulationError):
        spice.set_params(".param code=1\n.param code=2\n", code=3)


def test_every_bench_deck_expands():
    for deck in (ROOT / "benches").glob("*.sp"):
        text = spice.expand_includes(deck.read_text())
        assert "$ROOT" not in text, deck.name


def load_loop():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_loop_copy_moves_only_m_c_gate():
    loop = load_loop()
    net = (".subckt ref_core VDD VSS VREF IBC IBD REF_OK\n"
           "xmc   pc   g4 d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2\n"
           "xmcb1 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2\n"
           "xmnv  ns   vref nv vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1\n"
           ".ends ref_core\n")
    out, gate = loop.broken_copy(net)
    assert out.startswith(".subckt ref_core_loop VDD VSS VREF IBC IBD REF_OK CG")
    assert gate == "g4"
    assert "xmc pc cg d1" in out
    assert "xmcb1 vref g4 d2" in out
    assert "xmnv  ns   vref nv" in out
    assert "lbrk g4 cg 1e9" in out
    assert loop.probe(gate) == "v(xref.g4)"
    # a gate on a port is read at the top level
    out, gate = loop.broken_copy(net.replace("xmc   pc   g4", "xmc   pc   vref"))
    assert gate == "vref" and "lbrk vref cg 1e9" in out and loop.probe(gate) == "v(vref)"


def test_loop_copy_of_extracted_fingers():
    loop = load_loop()
    net = (".subckt ref_core VDD VSS VREF IBC IBD REF_OK\n"
           "X1 pc g4 d1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2\n"
           "X8 d1 g4 pc VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2\n"
           "X2 VREF g4 d2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2\n"
           "X3 pc VREF d2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2\n"
           ".ends ref_core\n")
    out, gate = loop.broken_copy(net)
    assert gate == "g4"
    assert "X1 pc cg d1" in out and "X8 d1 cg pc" in out
    assert "X2 VREF g4 d2" in out and "X3 pc VREF d2" in out


def test_loop_copy_of_the_real_cell():
    loop = load_loop()
    out, gate = loop.broken_copy((ROOT / "cells" / "ref_core.spice").read_text())
    # M_C is four devices, xmc1..xmc4, gates on R_G's tap G4; M_C2 keeps G4
    assert gate == "g4"
    assert out.count(" cg ") == 5
    assert all(f"xmc{k} pc cg d1" in out for k in range(1, 5))


def test_loop_copy_without_m_c_or_with_two_gate_nets_fails():
    loop = load_loop()
    with pytest.raises(spice.SimulationError):
        loop.broken_copy(".subckt ref_core A B\nr1 A B 1k\n.ends ref_core\n")
    with pytest.raises(spice.SimulationError):
        loop.broken_copy("r1 a b 1k\n")
    with pytest.raises(spice.SimulationError, match="2 nets"):
        loop.broken_copy(".subckt ref_core A B\n"
                         "x1 pc g4 d1 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2\n"
                         "x2 pc g3 d1 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2\n"
                         ".ends ref_core\n")


def test_command_bench_outside_signoff_fails():
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST is not set"):
        spice.require_signoff_env("x.py", {"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d"})
    spice.require_signoff_env("x.py", {v: "set" for v in spice.SIGNOFF_VARS})
