#!/usr/bin/env python3
"""Trim search through the stock OpenROAD flow."""
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "trim_search.sv"
PKG = ROOT / "logic" / "trim_table_pkg.sv"
SDC = ROOT / "logic" / "flow" / "trim_search.sdc"
DESIGN = "trim_search"
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 300
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = sky130hd
export VERILOG_FILES = {pkg} {rtl}
export SDC_FILE = {sdc}

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = {slow}
export FAST_LIB_FILES = {fast}
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.10

# run
export NUM_CORES = 2
export OR_SEED = 7
"""

STA_SCRIPT = """\
read_liberty {lib}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -digits 4 -fields {{slew cap}} > {report}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "end of checks"
"""


class FlowError(RuntimeError):
    """A flow or a report that cannot be read."""


# report parsing
def route_metrics(data):
    """Routing DRC and antenna violations from the flow's route metrics (a dict)."""
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins")
    return {k.split("__", 1)[1]: count(data, k) for k in keys}


def finish_metrics(data):
    """What the flow's final report counts as violations (a dict)."""
    keys = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
            "finish__timing__drv__hold_violation_count")
    return {k.split("__", 1)[1]: count(data, k) for k in keys}


def count(data, key):
    if key not in data:
        raise FlowError(f"flow metrics have no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"flow metrics: {key} = {value!r} is not a count")
    return value


def drc_markers(text):
    """Markers in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def sta_figures(text):
    """Worst setup and hold slack and the limit violators of one corner's STA log."""
    if "end of checks" not in text:
        raise FlowError("STA log ends early")
    out = {}
    for name, kind in (("setup_slack_ns", "max"), ("hold_slack_ns", "min")):
        lines = re.findall(rf"^worst slack {kind} (.*)$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"STA log has {len(lines)} lines 'worst slack {kind}', expected one")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"STA log: worst slack {kind} {lines[0]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"STA log: worst slack {kind} {lines[0]!r} is not a slack")
        out[name] = value
    out["limit_violations"] = len(re.findall(r"\(VIOLATED\)", text))
    return out


def worst(corners):
    """Worst figures over the corners: least slack, most violations."""
    if not corners:
        raise FlowError("no corner was analysed")
    figs = list(corners.values())
    return {
        "setup_slack_ns": min(f["setup_slack_ns"] for f in figs),
        "hold_slack_ns": min(f["hold_slack_ns"] for f in figs),
        "limit_violations": max(f["limit_violations"] for f in figs),
    }


# running
def run(cmd, cwd, log, timeout, env=None):
    try:
        with open(log, "w") as f:
            p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, text=True,
                               timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{cmd[0]} did not finish in {timeout} s (log {log})") from None
    except OSError as e:
        raise FlowError(f"{cmd[0]} cannot run: {e.strerror or e}") from None
    if p.returncode != 0:
        tail = "\n".join(pathlib.Path(log).read_text().splitlines()[-8:])
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} exited {p.returncode} (log {log}):\n{tail}")
    return pathlib.Path(log).read_text()


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as e:
        raise FlowError(f"report {path} cannot be read: {e.strerror or e}") from None


def read_json(path):
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as e:
        raise FlowError(f"{path} is not JSON: {e.msg}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: expected an object of metrics")
    return data


def main():
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            sys.exit(f"flow.py: ${var} is not set")
    libdir = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    libs = {k: libdir / v for k, v in CORNER_LIBS.items()}
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        for lib in libs.values():
            if not lib.is_file():
                raise FlowError(f"no Liberty file {lib}")
        # fresh run folder
        for sub in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / sub, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        sdc = work / "constraint.sdc"
        shutil.copyfile(SDC, sdc)
        config = work / "config.mk"
        config.write_text(CONFIG.format(design=DESIGN, pkg=PKG, rtl=RTL, sdc=sdc,
                                        slow=libs["slow"], fast=libs["fast"]))
        flow_home = pathlib.Path(os.environ["FLOW_HOME"])
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
             f"WORK_HOME={work}", f"FLOW_HOME={flow_home}"], work, work / "flow.log",
            FLOW_TIMEOUT_S)

        results = work / "results/sky130hd" / DESIGN / "base"
        reports = work / "reports/sky130hd" / DESIGN / "base"
        logs = work / "logs/sky130hd" / DESIGN / "base"
        route = route_metrics(read_json(logs / "5_2_route.json"))
        # the report's markers and the metric should agree; take the larger
        route["route__drc_errors"] = max(route["route__drc_errors"],
                                         drc_markers(read(reports / "5_route_drc.rpt")))
        finish = finish_metrics(read_json(logs / "6_report.json"))
        corners = {}
        for name, lib in libs.items():
            script = work / f"sta_{name}.tcl"
            script.write_text(STA_SCRIPT.format(
                lib=lib, netlist=results / "6_final.v", design=DESIGN,
                spef=results / "6_final.spef", sdc=sdc, report=work / f"sta_{name}.rpt"))
            corners[name] = sta_figures(run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                            work, work / f"sta_{name}.log", STA_TIMEOUT_S))
        w = worst(corners)
    except FlowError as e:
        sys.exit(f"flow.py: {e}")
    flow_counts = {**route, **finish}
    for name, f in corners.items():
        print(f"{name}_setup_slack_ns = {f['setup_slack_ns']:.4f}")
        print(f"{name}_hold_slack_ns = {f['hold_slack_ns']:.4f}")
    for name, n in flow_counts.items():
        print(f"{name.replace('__', '_')} = {n}")
    print(f"sta_limit_violations = {w['limit_violations']}")
    print(f"violations = {sum(flow_counts.values()) + w['limit_violations']}")
    print(f"setup_slack_ns = {w['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {w['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
