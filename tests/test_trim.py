"""Tests of the production trim (kudmon/trim.py) against the committed ratio table."""
import math
import pathlib
import subprocess
import sys

import pytest

from kudmon import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def r_fall():
    return trim.load_table()


def k(r_fall):
    """Threshold per volt of reading: V(c) = V_read * r_fall(16) / r_fall(c)."""
    return [r_fall[16] / r for r in r_fall]


def test_known_reading_gives_hand_worked_code():
    # From the table: r_fall(16) = 588/1225 = 0.480000, r_fall(14) = 596/1225 = 0.486531,
    # r_fall(15) = 592/1225 = 0.483265.  V_read = 2.531 V: VREF_eff = 2.531 x 0.48 = 1.21488 V;
    # code 14 gives 1.21488 / 0.486531 = 2.4970 V (3.0 mV off), code 15 gives 2.5139 V
    # (13.9 mV off): code 14, pins 14 XOR 16 = 11110.
    assert trim.trim_code(2.531) == 14
    assert trim.pins(14) == "11110"


def test_low_reading_moves_the_other_way():
    # V_read = 2.469 V: VREF_eff = 2.469 x 0.48 = 1.18512 V; code 17 (r = 585/1225) gives
    # 2.4817 V, code 18 (582/1225) 2.4945 V (5.5 mV off), code 19 (579/1225) 2.5074 V
    # (7.4 mV off): code 18, pins 00010.
    assert trim.trim_code(2.469) == 18
    assert trim.pins(18) == "00010"


def test_nominal_reading_keeps_code_16():
    assert trim.trim_code(2.500) == 16
    assert trim.trim_code("2.5") == 16


@pytest.mark.parametrize("lo,hi", [(14, 15), (16, 17), (3, 4), (27, 28)])
def test_half_step_boundary_gives_the_two_neighbours(r_fall, lo, hi):
    kk = k(r_fall)
    v_mid = 2 * trim.TARGET_V / (kk[lo] + kk[hi])   # reading that puts 2.5 V half-way
    assert trim.trim_code(v_mid * (1 + 1e-5)) == lo  # higher reading: higher VREF, larger ratio
    assert trim.trim_code(v_mid * (1 - 1e-5)) == hi


def test_code_0_end_clamps_then_refuses(r_fall):
    kk = k(r_fall)
    step = kk[1] - kk[0]
    inside = trim.TARGET_V / (kk[0] - 0.4 * step)    # 2.5 V lies 0.4 step below code 0's threshold
    outside = trim.TARGET_V / (kk[0] - 0.6 * step)   # 0.6 step below
    assert trim.trim_code(inside) == 0
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(outside)


def test_code_31_end_clamps_then_refuses(r_fall):
    kk = k(r_fall)
    step = kk[31] - kk[30]
    inside = trim.TARGET_V / (kk[31] + 0.4 * step)
    outside = trim.TARGET_V / (kk[31] + 0.6 * step)
    assert trim.trim_code(inside) == 31
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(outside)


@pytest.mark.parametrize("v", [1.25, 2.0, 3.0, 5.0])
def test_far_readings_are_refused(v):
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(v)


@pytest.mark.parametrize("v", [None, "", "  ", "abc", "2.5V", "nan", "inf", float("nan"), 0, 0.0,
                               -2.5, "-2.5", True, [2.5]])
def test_missing_or_garbled_reading_fails(v):
    with pytest.raises(trim.TrimError):
        trim.trim_code(v)


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot be read"):
        trim.trim_code(2.5, tmp_path / "no_such_table.csv")


@pytest.mark.parametrize("case,match", [
    ("ratios_not_a_number.csv", "not numbers"),
    ("ratios_missing_row.csv", "31 rows"),
    ("ratios_not_monotone.csv", "fall strictly"),
    ("ratios_bad_header.csv", "header"),
])
def test_garbled_table_fails(case, match):
    with pytest.raises(trim.TrimError, match=match):
        trim.trim_code(2.5, CASES / case)


def test_empty_table_fails(tmp_path):
    p = tmp_path / "empty.csv"
    p.write_text("# nothing here\n")
    with pytest.raises(trim.TrimError, match="header"):
        trim.load_table(p)


def test_pins_invert_bit_4_only():
    assert trim.pins(16) == "00000"
    assert trim.pins(0) == "10000"
    assert trim.pins(31) == "01111"
    assert trim.pins(5) == "10101"
    for bad in (-1, 32, 2.0, "3", None, True):
        with pytest.raises(trim.TrimError):
            trim.pins(bad)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "kudmon.trim", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_prints_code_and_pins():
    p = run_cli("2.531")
    assert p.returncode == 0
    assert p.stdout.splitlines() == ["code = 14", "pins = 11110"]


@pytest.mark.parametrize("args", [("abc",), ("2.9",), ("0",), ()])
def test_command_line_fails_nonzero(args):
    p = run_cli(*args)
    assert p.returncode != 0
    assert p.stdout == ""


def test_command_line_fails_on_missing_table(tmp_path):
    p = run_cli("2.5", "--table", str(tmp_path / "none.csv"))
    assert p.returncode != 0 and "cannot be read" in p.stderr
