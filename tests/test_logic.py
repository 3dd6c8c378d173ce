"""Tests of the trim search's figure and report parsing."""
import importlib.util
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "logic" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


bench = load("run_bench")
flow = load("flow")


def case(name):
    return (CASES / name).read_text()


# run_bench.py
def test_bench_figure_known_answer():
    assert bench.parse_count(case("logic_bench_ok.log"), "failures") == 3
    assert bench.parse_count(case("logic_bench_ok.log"), "cases") == 282


def test_bench_figure_garbled_fails():
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_count(case("logic_bench_garbled.log"), "failures")


def test_bench_figure_missing_fails():
    with pytest.raises(bench.BenchError, match="no line"):
        bench.parse_count(case("logic_bench_no_figure.log"), "failures")


def test_bench_figure_repeated_or_negative_fails():
    with pytest.raises(bench.BenchError, match="2 lines"):
        bench.parse_count("failures = 0\nfailures = 4\n", "failures")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_count("failures = -1\n", "failures")


def test_bench_tool_exit_and_timeout_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="exited 3"):
        bench.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, tmp_path / "x.log")
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path,
                  tmp_path / "y.log", timeout=0.3)


# run_bench.py: the package's LOW_TOP against the ratio table
def test_package_low_top_known_answer():
    assert bench.check_package() == 4
    assert bench.package_low_top("package p;\n  localparam int LOW_TOP = 5;\nendpackage\n") == 5


@pytest.mark.parametrize("text, msg", [
    ("package p;\nendpackage\n", "0 lines"),
    ("  localparam int LOW_TOP = 3;\n  localparam int LOW_TOP = 4;\n", "2 lines"),
    ("  localparam int LOW_TOP = three;\n", "garbled"),
    ("  localparam int LOW_TOP = -1;\n", "garbled")])
def test_package_low_top_missing_or_garbled_fails(text, msg):
    with pytest.raises(bench.BenchError, match=msg):
        bench.package_low_top(text)


def test_stale_package_fails(tmp_path):
    pkg = tmp_path / "trim_table_pkg.sv"
    pkg.write_text(bench.PKG.read_text().replace("LOW_TOP = 4;", "LOW_TOP = 3;"))
    with pytest.raises(bench.BenchError, match="LOW_TOP = 3, the ratio table gives 4"):
        bench.check_package(pkg)


def test_missing_package_or_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.check_package(tmp_path / "none.sv")
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.check_package(bench.PKG, tmp_path / "none.csv")
    with pytest.raises(bench.BenchError, match="31 rows"):
        bench.check_package(bench.PKG, CASES / "ratios_missing_row.csv")


# flow.py: STA
def test_sta_known_answer():
    f = flow.sta_figures(case("flow_sta_slow.log"))
    assert f == {"setup_slack_ns": 10.0008, "hold_slack_ns": 0.9719, "limit_violations": 0}
    f = flow.sta_figures(case("flow_sta_violators.log"))
    assert f["setup_slack_ns"] == -0.25 and f["limit_violations"] == 2


def test_worst_over_corners_both_orders():
    slow = flow.sta_figures(case("flow_sta_slow.log"))
    fast = flow.sta_figures(case("flow_sta_fast.log"))
    # setup worse at slow, hold worse at fast
    w = flow.worst({"slow": slow, "fast": fast})
    assert (w["setup_slack_ns"], w["hold_slack_ns"]) == (10.0008, 0.1583)
    # and the other way round
    slow2 = dict(slow, setup_slack_ns=14.5, hold_slack_ns=0.05)
    fast2 = dict(fast, setup_slack_ns=-0.3, hold_slack_ns=0.9, limit_violations=2)
    w = flow.worst({"slow": slow2, "fast": fast2})
    assert (w["setup_slack_ns"], w["hold_slack_ns"], w["limit_violations"]) == (-0.3, 0.05, 2)
    with pytest.raises(flow.FlowError):
        flow.worst({})


@pytest.mark.parametrize("name, msg", [("flow_sta_cut.log", "ends early"),
                                       ("flow_sta_garbled.log", "not a")])
def test_sta_cut_or_garbled_fails(name, msg):
    with pytest.raises(flow.FlowError, match=msg):
        flow.sta_figures(case(name))


# flow.py: the flow's own reports
def test_route_and_finish_known_answer():
    route = flow.route_metrics(json.loads(case("flow_route_metrics.json")))
    assert route == {"route__drc_errors": 2, "antenna__violating__nets": 1,
                     "antenna__violating__pins": 3}
    finish = flow.finish_metrics(json.loads(case("flow_finish_metrics.json")))
    assert sum(finish.values()) == 5
    assert flow.drc_markers(case("flow_route_drc.rpt")) == 2
    assert flow.drc_markers("") == 0


def test_metrics_missing_or_garbled_fail():
    with pytest.raises(flow.FlowError, match="max_fanout"):
        flow.finish_metrics(json.loads(case("flow_finish_metrics_missing.json")))
    data = json.loads(case("flow_route_metrics.json"))
    for bad in ("2", -1, 2.5, None):
        with pytest.raises(flow.FlowError, match="not a count"):
            flow.route_metrics(dict(data, **{"detailedroute__route__drc_errors": bad}))


def test_unreadable_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot be read"):
        flow.read(tmp_path / "6_report.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_json(tmp_path / "bad.json")
