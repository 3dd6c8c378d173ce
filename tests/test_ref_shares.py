"""tools/ref_shares.py: the kit's mismatch terms, the instrumented cell, the
shares and the trim residual."""
import importlib.util
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))


def load():
    spec = importlib.util.spec_from_file_location("ref_shares", ROOT / "tools" / "ref_shares.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


rsh = load()

GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.000e-03 ;  Native VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  head
"""


def fet(model, term):
    return (f".subckt  {model}  d g s b  mult=1\n"
            f"+ delvto = {{sw_vth0_x+{term}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}\n"
            ".ends\n")


FET = (fet("sky130_fd_pr__pfet_g5v0d10v5", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5")
       + fet("sky130_fd_pr__nfet_g5v0d10v5", "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5")
       + fet("sky130_fd_pr__nfet_05v0_nvt", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"))


@pytest.fixture
def kit(tmp_path):
    g, f = tmp_path / "g.spice", tmp_path / "f.spice"
    g.write_text(GLOBAL)
    f.write_text(FET)
    return g, f


def test_kit_coefficients_map_each_model_to_its_term(kit):
    c = rsh.kit_coefficients(*kit)
    assert c["sky130_fd_pr__pfet_g5v0d10v5"] == pytest.approx(0.012)
    # the native reads the 1.8 V native's term, not the 5 V NMOS one
    assert c["sky130_fd_pr__nfet_05v0_nvt"] == pytest.approx(0.006)
    assert c["sky130_fd_pr__nfet_g5v0d10v5"] == pytest.approx(0.0082)
    assert c["sw_mm_sky130_fd_pr__res_high_po"] == pytest.approx(0.0206)


def test_kit_coefficients_fail_on_a_missing_model_or_value(kit, tmp_path):
    g, f = kit
    short = tmp_path / "short.spice"
    short.write_text(FET.replace("sky130_fd_pr__nfet_05v0_nvt", "sky130_fd_pr__other"))
    with pytest.raises(rsh.SharesError):
        rsh.kit_coefficients(g, short)
    bare = tmp_path / "bare.spice"
    bare.write_text(GLOBAL.replace("+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq\n", ""))
    with pytest.raises(rsh.SharesError):
        rsh.kit_coefficients(bare, f)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(FET.replace("/sqrt(l*w*mult)", "/sqrt(w*mult)"))
    with pytest.raises(rsh.SharesError):
        rsh.kit_coefficients(g, garbled)


def test_resistor_sigma_body_and_head():
    c = {"sw_mm_sky130_fd_pr__res_high_po": 0.0206, "sw_mm_sky130_fd_pr__res_generic_po_head": 0.063}
    # body alone 2.06 % / sqrt(70) = 0.246 %; the head adds a little
    s = rsh.res_sigma_pct(0.35, 200, c)
    assert 0.246 < s < 0.252
    # four times the area: half the sigma
    assert rsh.res_sigma_pct(1.41, 172, c) == pytest.approx(0.135, abs=0.003)


CELL = """* a cell
.subckt ref_core VDD VSS VREF IBC IBD REF_OK
xm3 x3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
xm1 d1 vg s1 vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2
xra1 s1 a1 vss sky130_fd_pr__res_high_po w=1.41 l=172
xq1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends ref_core
"""
COEF = {"sky130_fd_pr__pfet_g5v0d10v5": 0.012, "sky130_fd_pr__nfet_05v0_nvt": 0.006,
        "sky130_fd_pr__nfet_g5v0d10v5": 0.0082, "sw_mm_sky130_fd_pr__res_high_po": 0.0206,
        "sw_mm_sky130_fd_pr__res_generic_po_head": 0.063,
        "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is": 0.01662}


def test_instrument_puts_a_source_where_each_mismatch_acts():
    text, devs = rsh.instrument(CELL, COEF)
    lines = text.split("\n")
    assert "xm3 x3 gp_xm3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8" in lines
    assert "vp_xm3 gp_xm3 pg dc 0" in lines
    assert "xra1 s1 rp_xra1 vss sky130_fd_pr__res_high_po w=1.41 l=172" in lines
    assert "vp_xra1 rp_xra1 a1 dc 0" in lines
    assert "xq1 vss vss ep_xq1 sky130_fd_pr__pnp_05v5_W3p40L3p40" in lines
    by = {d[0]: d for d in devs}
    # 12 mV um / sqrt(32 um^2); 6 mV um / sqrt(80 um^2)
    assert by["xm3"][3] == pytest.approx(2.1213, abs=1e-3)
    assert by["xm1"][3] == pytest.approx(0.6708, abs=1e-3)
    assert by["xm3"][1] == "M3" and by["xm1"][1] == "M1" and by["xra1"][1] == "R_A"
    assert by["xra1"][5] == ("s1", "a1")
    assert "xcv" not in by


def test_instrument_refuses_an_unknown_model_or_group():
    with pytest.raises(rsh.SharesError):
        rsh.instrument(CELL.replace("xq1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40",
                                    "xq1 vss vss e sky130_fd_pr__npn_05v5"), COEF)
    with pytest.raises(rsh.SharesError):
        rsh.instrument(CELL.replace("xm1 ", "xzz1 "), COEF)


def test_group_shares_add_in_quadrature():
    devs = [("a1", "A", "mos", 2.0, "", None), ("a2", "A", "mos", 2.0, "", None),
            ("b1", "B", "res", 0.5, "", None)]
    s = rsh.group_shares(devs, {"a1": 3.0, "a2": -4.0, "b1": 10.0})
    assert s["A"] == (2, pytest.approx(10.0))
    assert s["B"] == (1, pytest.approx(5.0))


def test_largest_in_either_order():
    a = {"x": (1, 3.0), "y": (1, 7.0), "z": (1, 1.0), "w": (1, 5.0)}
    b = dict(reversed(list(a.items())))
    assert rsh.largest(a) == rsh.largest(b) == ["y", "w", "x"]


def test_trim_residual_known_answer_and_sign():
    nominal = {-40: 1.20, 27: 1.21, 105: 1.22}
    # 10 % high at 27 C, tilted: 2 mV more at 105 C, 1 mV less at -40 C after scaling
    v = {-40: 1.20 * 1.1 - 0.001, 27: 1.21 * 1.1, 105: 1.22 * 1.1 + 0.002}
    r = rsh.trim_residual(v, nominal)
    assert r[-40] == pytest.approx(-0.001 / 1.1 * 1e3, abs=1e-6)
    assert r[105] == pytest.approx(0.002 / 1.1 * 1e3, abs=1e-6)


def test_read_tagged_refuses_a_garbled_value():
    assert rsh.read_tagged("P xm3 1.2\nother 1 2\n", "P") == {"xm3": 1.2}
    with pytest.raises(rsh.SharesError):
        rsh.read_tagged("P xm3 nanx\n", "P")
    with pytest.raises(rsh.SharesError):
        rsh.read_tagged("P xm3 nan\n", "P")
