"""Readers of doc/plots.py."""
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# values.csv

def test_values_known_rows():
    rows = plots.read_values(CASES / "plots_values.csv")
    assert len(rows) == 13
    assert rows[2] == {"row": "vth_fall", "where": "ss_cold temp=105.0", "value": pytest.approx(2.4723),
                       "unit": "V", "netlist": "schematic"}


def test_trim_curves_follow_the_temperatures_not_the_file_order():
    rows = plots.read_values(CASES / "plots_values.csv")
    curves = plots.trim_curves(rows, corners=["tt", "ss_cold"])
    assert curves["tt"] == pytest.approx([2.50137, 2.5044, 2.50137, 2.49508, 2.48243])
    assert curves["ss_cold"] == pytest.approx([2.50618, 2.50548, 2.49901, 2.49025, 2.4723])


def test_value_picks_the_sweep_point():
    rows = plots.read_values(CASES / "plots_values.csv")
    assert plots.value(rows, "ramp_held", "tt", tramp="10u") == pytest.approx(0.0263)
    assert plots.value(rows, "ramp_held", "tt", tramp="1m") == pytest.approx(0.0301)


def test_value_at_a_point_without_a_run_fails():
    rows = plots.read_values(CASES / "plots_values.csv")
    with pytest.raises(plots.PlotError, match="0 values of vth_fall at ff_hot"):
        plots.trim_curves(rows)
    with pytest.raises(plots.PlotError, match="0 values of ramp_release_10us"):
        plots.value(rows, "ramp_release_10us", "tt", tramp="10u")


def test_value_matched_twice_fails():
    rows = plots.read_values(CASES / "plots_values.csv")
    with pytest.raises(plots.PlotError, match="2 values of ramp_held"):
        plots.value(rows, "ramp_held", "tt")


def test_parse_where():
    assert plots.parse_where("ss_cold temp=-40.0 tramp=1m") == ("ss_cold", {"temp": "-40.0", "tramp": "1m"})
    assert plots.parse_where("tt") == ("tt", {})
    with pytest.raises(plots.PlotError):
        plots.parse_where("tt temp")
    with pytest.raises(plots.PlotError):
        plots.parse_where("")


@pytest.mark.parametrize("case, message", [
    ("plots_values_garbled.csv", "not a number"),
    ("plots_values_bad_header.csv", "header"),
    ("plots_values_empty.csv", "no values"),
    ("plots_values_absent.csv", "cannot be read"),
])
def test_values_bad_file_fails(case, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(CASES / case)


def test_values_missing_temperature_fails():
    rows = plots.read_values(CASES / "plots_values_missing_temp.csv")
    with pytest.raises(plots.PlotError, match="0 values of vth_fall at tt temp=60"):
        plots.trim_curves(rows, corners=["tt"])


# wrdata

def test_waves_known_columns():
    w = plots.read_waves(CASES / "plots_waves.txt")
    assert w["time"] == pytest.approx([0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert w["v(vdd)"] == pytest.approx([0, 0.36, 0.72, 1.08, 1.44])
    assert w["v(rst_n)"] == pytest.approx([0, 0.012, 0.025, 0.030, 1.439])


@pytest.mark.parametrize("case, message", [
    ("plots_waves_backwards.txt", "does not rise"),
    ("plots_waves_short_row.txt", "fields"),
    ("plots_waves_no_rst_n.txt", "no column v\\(rst_n\\)"),
    ("plots_waves_nan.txt", "not finite"),
    ("plots_waves_absent.txt", "cannot be read"),
])
def test_waves_bad_file_fails(case, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_waves(CASES / case)


# run logs and netlists

def test_trim_code_from_log():
    assert plots.trim_code_from_log(CASES / "plots_trim_command.log") == (pytest.approx(2.52561), 15)


@pytest.mark.parametrize("case, message", [
    ("plots_trim_command_wrong_code.log", "code 16 printed, trim.py gives 15"),
    ("plots_trim_command_failed.log", "no reading_v"),
    ("plots_trim_command_absent.log", "cannot be read"),
])
def test_trim_code_bad_log_fails(case, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.trim_code_from_log(CASES / case)


def test_core_source():
    assert plots.core_source(CASES / "plots_cells_extracted.spice") == "extracted"
    assert plots.core_source(CASES / "plots_cells_schematic.spice") == "schematic"
    with pytest.raises(plots.PlotError, match="no subcircuit ref_core"):
        plots.core_source(CASES / "plots_cells_no_core.spice")


# deck copies

def test_wave_deck_sets_code_and_writes_after_tran():
    text = (ROOT / "benches" / "step.sp").read_text()
    lines = plots.wave_deck(text, 13).splitlines()
    assert ".param code=13" in lines and ".param code=16" not in lines
    save = next(l for l in lines if l.startswith("save "))
    assert "v(vdd)" in save.split() and "v(rst_n)" in save.split()
    tran = next(i for i, l in enumerate(lines) if l.startswith("tran "))
    assert lines[tran + 1:tran + 4] == ["set wr_vecnames", "set wr_singlescale",
                                        "wrdata waves.txt v(vdd) v(rst_n)"]


def test_wave_deck_without_tran_fails():
    with pytest.raises(plots.PlotError, match="one save and one tran"):
        plots.wave_deck("* deck\n.param code=16\n.control\nsave v(vdd)\n.endc\n", 16)


def test_help_names_the_runs():
    out = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--help"],
                         capture_output=True, text=True, check=True).stdout
    assert "trim --samples 0" in out and "build/ref_core.gds" in out and "wrdata" in out
