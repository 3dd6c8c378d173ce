"""Tests of the datasheet's results table."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_values_by_row_and_corner():
    values, units = results.read_values(CASES / "values_small.csv")
    assert values["vth_fall"]["tt"] == [2.50137, 2.48243]
    assert values["vth_fall"]["ss_cold"] == [2.49]
    assert values["model_agreement"] == {"ff_hot": [0.0887]}
    assert units["model_agreement"] == "mV"


def test_span_in_both_orders():
    assert results.span([2.50137, 2.48243]) == "2.4824..2.5014"
    assert results.span([2.48243, 2.50137]) == "2.4824..2.5014"
    assert results.span([0.0887]) == "0.0887"


def test_limit_text():
    assert results.limit_text({"min": 2.45, "max": 2.55, "unit": "V"}) == "2.45..2.55 V"
    assert results.limit_text({"max": 5, "unit": "mV"}) == "<= 5 mV"
    assert results.limit_text({"min": 0, "unit": "ns"}) == ">= 0 ns"


def test_missing_and_garbled(tmp_path):
    with pytest.raises(results.ResultsError, match="cannot be read"):
        results.read_values(tmp_path / "none.csv")
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nvth_fall,tt,abc,V,schematic\n")
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(bad)
    bad.write_text("row,where,value,unit,netlist\nvth_fall,nowhere,2.5,V,schematic\n")
    with pytest.raises(results.ResultsError, match="no corner"):
        results.read_values(bad)
    bad.write_text("name,value\n")
    with pytest.raises(results.ResultsError, match="header"):
        results.read_values(bad)


def test_within_limits_both_sides():
    spec = {"min": 2.45, "max": 2.55}
    assert results.within(spec, [2.46, 2.54])
    assert not results.within(spec, [2.46, 2.56])
    assert not results.within(spec, [2.44, 2.54])
    assert not results.within({"max": 200}, [239, 359])


def test_pending_keys(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# comment\nkudmon:spec:startup  reason\nfault_x  reason\nkudmon:faults  reason\n")
    assert results.pending_keys(p) == {"startup"}


def test_row_states():
    row = {"name": "r", "min": 1.0, "max": 2.0}
    assert results.row_state(row, "pass", [1.5], False) == "met"
    assert results.row_state(row, "fail", [2.5], False) == "missed"
    assert results.row_state(row, "fail", [2.5], True) == "missed, open (signoff/pending)"
    # a run that gave no value is an error, not a row that was never run
    assert results.row_state(row, "error", [], True) == "error, open (signoff/pending)"
    assert results.row_state(row, "error", [1.5], False) == "error"
    assert results.row_state(row, None, [], False) == "not run"
    stretch = dict(row, stretch=True)
    assert results.row_state(stretch, "fail", [1.5, 2.5], False) == "missed (stretch)"
    assert results.row_state(stretch, "fail", [2.5, 1.5], False) == "missed (stretch)"
    assert results.row_state(stretch, "pass", [1.2, 1.8], False) == "met (stretch)"
    assert results.row_state(stretch, "pass", [], False) == "not run"
