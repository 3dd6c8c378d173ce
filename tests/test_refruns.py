"""tools/refruns.py: the zero crossings of the forced-VREF current, the wrdata
reader and the REF_OK run's copy of the cell."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("refruns", ROOT / "tools" / "refruns.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


refruns = load()


def sweep(f, lo=0.0, hi=1.8, n=73):
    v = [lo + (hi - lo) * k / (n - 1) for k in range(n)]
    return v, [f(x) for x in v]


def test_one_crossing_at_the_known_point():
    v, i = sweep(lambda x: 20e-9 * (1.2 - x))
    (c,) = refruns.crossings(v, i)
    assert c == pytest.approx(1.2, abs=1e-9)


def test_crossing_of_a_steeper_curve_is_not_halved_or_doubled():
    v, i = sweep(lambda x: 40e-9 * (0.6 - x))
    (c,) = refruns.crossings(v, i)
    assert c == pytest.approx(0.6, abs=1e-9)


def test_three_crossings_found_in_order():
    v, i = sweep(lambda x: (x - 0.1) * (x - 0.45) * (x - 1.15))
    c = refruns.crossings(v, i)
    assert c == pytest.approx([0.1, 0.45, 1.15], abs=2e-3)


def test_sweep_down_gives_the_same_crossings():
    v, i = sweep(lambda x: (x - 0.1) * (x - 0.45) * (x - 1.15))
    c = refruns.crossings(v[::-1], i[::-1])
    assert sorted(c) == pytest.approx([0.1, 0.45, 1.15], abs=2e-3)


def test_no_crossing_when_the_push_keeps_its_sign():
    v, i = sweep(lambda x: 5e-9 + x * 1e-9)
    assert refruns.crossings(v, i) == []


def test_read_table(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" 0.0 1e-9\n 0.1 -2e-9\n")
    assert refruns.read_table(p) == [[0.0, 1e-9], [0.1, -2e-9]]


def test_read_table_empty_or_garbled_fails(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("\n")
    with pytest.raises(refruns.RunError):
        refruns.read_table(p)
    p.write_text("0.0 nan?\n")
    with pytest.raises(ValueError):
        refruns.read_table(p)
    with pytest.raises(OSError):
        refruns.read_table(tmp_path / "missing.txt")


CELL = (".subckt ref_core VDD VSS VREF IBC IBD REF_OK\n"
        "xro1 ok1 o1 vss sky130_fd_pr__res_high_po w=0.35 l=200\n"
        "xro2 o1 vss vss sky130_fd_pr__res_high_po w=0.35 l=200\n"
        "xmda na o1 nt vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2\n"
        ".ends ref_core\n")


def test_steer_copy_meters_r_ok_only():
    out = refruns.steer_copy(CELL)
    assert out.startswith(".subckt ref_core_steer VDD VSS VREF IBC IBD REF_OK ok1")
    assert "xro1 okr o1 vss" in out
    assert "xro2 o1 vss vss" in out
    assert "vrok ok1 okr 0" in out
    assert out.rstrip().endswith(".ends ref_core_steer")


def test_steer_copy_of_the_real_cell():
    out = refruns.steer_copy((ROOT / "cells" / "ref_core.spice").read_text())
    assert out.count("vrok ok1 okr 0") == 1


def test_steer_copy_fails_without_one_r_ok():
    with pytest.raises(refruns.RunError):
        refruns.steer_copy(CELL.replace("xro1 ok1 o1", "xro1 oka o1"))
    with pytest.raises(refruns.RunError):
        refruns.steer_copy(CELL.replace("xro2 o1 vss", "xro2 ok1 vss"))
    with pytest.raises(refruns.RunError):
        refruns.steer_copy(CELL.replace(".subckt ref_core", "* no subckt"))
