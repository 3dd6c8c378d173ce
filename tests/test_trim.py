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
    # From the table: r_fall(c) = (636 + 4 (16 - c)) / 1325, so r_fall(16) = 0.48,
    # r_fall(15) = 640/1325, r_fall(14) = 644/1325.  V_read = 2.531 V: VREF_eff =
    # 2.531 x 0.48 = 1.21488 V; code 14 gives 1.21488 x 1325/644 = 2.4996 V (0.4 mV off),
    # code 15 gives 2.5152 V (15.2 mV off), code 13 2.4841 V: code 14, pins 14 XOR 16 = 11110.
    assert trim.trim_code(2.531, target=trim.TARGET_V) == 14
    assert trim.pins(14) == "11110"


def test_low_reading_moves_the_other_way():
    # V_read = 2.469 V: VREF_eff = 1.18512 V; code 18 (628/1325) gives 2.5005 V (0.5 mV
    # off), code 17 (632/1325) 2.4846 V, code 19 (624/1325) 2.5165 V: code 18, pins 00010.
    assert trim.trim_code(2.469, target=trim.TARGET_V) == 18
    assert trim.pins(18) == "00010"


def test_readings_near_both_ends_of_the_range():
    # A high reference: V_read = 2.75 V, VREF_eff = 1.32 V (10.0 % above 1.2 V);
    # code 0 (700/1325) gives 2.4986 V, code 1 (696/1325) 2.5129 V: code 0.
    assert trim.trim_code(2.75, target=trim.TARGET_V) == 0
    # A low one: V_read = 2.2642 V, VREF_eff = 1.08682 V (9.4 % below); code 31
    # (576/1325) gives 2.5000 V, code 30 (580/1325) 2.4828 V: code 31.
    assert trim.trim_code(2.2642, target=trim.TARGET_V) == 31
    # The ss_cold offset of the first landing (reading 2.29 V, VREF_eff 1.0992 V):
    # code 29 (584/1325) gives 2.4939 V, code 28 2.4769 V, code 30 2.5111 V.
    assert trim.trim_code(2.29, target=trim.TARGET_V) == 29


@pytest.mark.parametrize("v", [2.765, 2.80, 2.25, 2.22])
def test_readings_just_outside_the_range_are_refused(v):
    # 2.765 V needs r = 0.5309 (above code 0's 0.5283 by more than half a step of
    # 0.00302); 2.25 V needs r = 0.4320 (below code 31's 0.4347 by more than half a step)
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(v, target=trim.TARGET_V)


def test_table_covers_the_reference_from_minus_9_to_plus_10_percent(r_fall):
    # the reference that each code brings to 2.50 V, against nominal: 2.50 V x r / 1.2 V
    cover = [100 * (2.50 * r / 1.2 - 1) for r in r_fall]
    assert cover[0] == pytest.approx(10.06, abs=0.01)
    assert cover[16] == pytest.approx(0.0, abs=1e-6)
    assert cover[31] == pytest.approx(-9.43, abs=0.01)
    steps = [a - b for a, b in zip(cover, cover[1:])]
    assert min(steps) == pytest.approx(0.629, abs=0.001)
    assert max(steps) == pytest.approx(0.629, abs=0.001)


def test_default_aim_is_10_mv_above_the_threshold():
    # reading 2.495 V: code 16 gives 2.495 V, code 17 (632/1325) 2.5108 V
    assert trim.AIM_V == pytest.approx(2.51)
    assert trim.trim_code(2.495) == 17
    assert trim.trim_code(2.495, target=trim.TARGET_V) == 16
    # reading 2.531 V: code 15 gives 2.5152 V (5.2 mV above the aim), code 14 2.4996 V
    assert trim.trim_code(2.531) == 15
    assert trim.trim_code(2.531, target=trim.TARGET_V) == 14
    # a reading that code 31 brings to 2.4971 V: within half a step (8.7 mV) of
    # 2.50 V, more than that below the aim, so the aim refuses it
    assert trim.trim_code(2.2615, target=trim.TARGET_V) == 31
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(2.2615)


def test_nominal_reading_keeps_code_16():
    assert trim.trim_code(2.500, target=trim.TARGET_V) == 16
    assert trim.trim_code("2.5", target=trim.TARGET_V) == 16


@pytest.mark.parametrize("lo,hi", [(14, 15), (16, 17), (3, 4), (27, 28)])
def test_half_step_boundary_gives_the_two_neighbours(r_fall, lo, hi):
    kk = k(r_fall)
    v_mid = 2 * trim.TARGET_V / (kk[lo] + kk[hi])   # reading that puts 2.5 V half-way
    assert trim.trim_code(v_mid * (1 + 1e-5), target=trim.TARGET_V) == lo  # higher reading: higher VREF, larger ratio
    assert trim.trim_code(v_mid * (1 - 1e-5), target=trim.TARGET_V) == hi


def test_code_0_end_clamps_then_refuses(r_fall):
    kk = k(r_fall)
    step = kk[1] - kk[0]
    inside = trim.TARGET_V / (kk[0] - 0.4 * step)    # 2.5 V lies 0.4 step below code 0's threshold
    outside = trim.TARGET_V / (kk[0] - 0.6 * step)   # 0.6 step below
    assert trim.trim_code(inside, target=trim.TARGET_V) == 0
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(outside, target=trim.TARGET_V)


def test_code_31_end_clamps_then_refuses(r_fall):
    kk = k(r_fall)
    step = kk[31] - kk[30]
    inside = trim.TARGET_V / (kk[31] + 0.4 * step)
    outside = trim.TARGET_V / (kk[31] + 0.6 * step)
    assert trim.trim_code(inside, target=trim.TARGET_V) == 31
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(outside, target=trim.TARGET_V)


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
    # a code outside 0..31 is an error, never a wrapped or clipped code
    assert trim.pins(16) == "00000"
    assert trim.pins(0) == "10000"
    assert trim.pins(31) == "01111"
    assert trim.pins(5) == "10101"
    for bad in (-1, 32, 33, 48, 2.0, "3", None, True):
        with pytest.raises(trim.TrimError, match="0..31"):
            trim.pins(bad)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "kudmon.trim", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_prints_code_and_pins():
    p = run_cli("2.531")
    assert p.returncode == 0
    assert p.stdout.splitlines() == ["code = 15", "pins = 11111"]


@pytest.mark.parametrize("args", [("abc",), ("2.95",), ("0",), ()])
def test_command_line_fails_nonzero(args):
    p = run_cli(*args)
    assert p.returncode != 0
    assert p.stdout == ""


def test_command_line_fails_on_missing_table(tmp_path):
    p = run_cli("2.5", "--table", str(tmp_path / "none.csv"))
    assert p.returncode != 0 and "cannot be read" in p.stderr


# low_top: the codes that the trim search tries upward before its safe code
def write_table(path, r_fall, r_rise):
    rows = [f"{c},{trim.pins(c)},{rf:.9f},{rr:.9f}" for c, (rf, rr) in
            enumerate(zip(r_fall, r_rise))]
    path.write_text("code,pins,r_fall,r_rise\n" + "\n".join(rows) + "\n")
    return path


def uniform(tmp_path, hyst_steps, step=0.005):
    """Equal steps of r, code 0's rising ratio hyst_steps steps below its falling one."""
    r_fall = [0.55 - c * step for c in range(32)]
    r_rise = [r - hyst_steps * step for r in r_fall]
    return write_table(tmp_path / f"uniform_{hyst_steps}.csv", r_fall, r_rise)


def test_low_top_of_the_committed_table():
    # r_rise(0) = (700 - 28) / (1325 - 28) = 0.518119; r_fall(c) = (700 - 4c) / 1325:
    # r_fall(3) = 0.519245 lies above it, r_fall(4) = 0.516226 below, so answers
    # 1..4 hold VDD under code 0's rising threshold: LOW_TOP = 4
    assert trim.low_top() == 4


@pytest.mark.parametrize("hyst_steps, want", [
    # codes c < hyst_steps fall below code 0's rise: LOW_TOP = ceil(hyst_steps)
    (2.2, 3), (3.4, 4), (4.3, 5), (0.5, 1),
    # on the tie code 3's fall equals code 0's rise, where BAD clears: 3
    (3.0, 3)])
def test_low_top_known_answers(tmp_path, hyst_steps, want):
    assert trim.low_top(uniform(tmp_path, hyst_steps)) == want


@pytest.mark.parametrize("steps, want", [
    # one wide step, then narrow ones: code 3 (0.538) is the first below 0.5385
    ([0.008, 0.002, 0.002] + [0.002] * 28, 3),
    # narrow steps, then a wide one: codes 0..5 (0.540 at 5) lie above 0.5385
    ([0.002] * 5 + [0.008] + [0.002] * 25, 6)])
def test_low_top_unequal_steps_both_orders(tmp_path, steps, want):
    # the same hysteresis at code 0 (0.0115) and the same mean step give the
    # worst answer that code 0 cannot clear, row by row
    r_fall = [0.55]
    for s in steps:
        r_fall.append(r_fall[-1] - s)
    r_rise = [r - 0.0115 for r in r_fall]
    assert trim.low_top(write_table(tmp_path / "unequal.csv", r_fall, r_rise)) == want


@pytest.mark.parametrize("hyst_elsewhere", [0.5, 9.0])
def test_low_top_reads_code_0_alone(tmp_path, hyst_elsewhere):
    # the safe code is 0: other codes' hysteresis, smaller or larger, does not count
    step = 0.005
    r_fall = [0.55 - c * step for c in range(32)]
    r_rise = [r_fall[0] - 3.4 * step] + [r - hyst_elsewhere * step for r in r_fall[1:]]
    assert trim.low_top(write_table(tmp_path / "code0.csv", r_fall, r_rise)) == 4


def test_low_top_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot be read"):
        trim.low_top(tmp_path / "no_such_table.csv")


@pytest.mark.parametrize("case,match", [
    ("ratios_not_a_number.csv", "not numbers"),
    ("ratios_missing_row.csv", "31 rows"),
    ("ratios_not_monotone.csv", "fall strictly"),
    ("ratios_bad_header.csv", "header"),
])
def test_low_top_garbled_table_fails(case, match):
    with pytest.raises(trim.TrimError, match=match):
        trim.low_top(CASES / case)


def test_low_top_rise_above_fall_fails(tmp_path):
    r_fall = [0.55 - c * 0.005 for c in range(32)]
    r_rise = [r - 0.01 for r in r_fall]
    r_rise[0] = 0.56
    with pytest.raises(trim.TrimError, match="r_rise < r_fall"):
        trim.low_top(write_table(tmp_path / "rise_high.csv", r_fall, r_rise))
