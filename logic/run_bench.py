#!/usr/bin/env python3
"""Trim search benches."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kudmon import trim  # noqa: E402

LOGIC = ROOT / "logic"
PKG = LOGIC / "trim_table_pkg.sv"
RTL = LOGIC / "trim_search.sv"
CASES = LOGIC / "tb" / "cases.txt"
TIMEOUT_S = 600
BENCHES = {
    "tb_trim_search": ("failures", ["+cases={cases}"]),
    "tb_reset": ("unknown_outputs", []),
}


class BenchError(RuntimeError):
    """A bench that did not build, run or print its figure."""


def parse_count(text, name):
    """The one line `name = N` of a log, N a count; BenchError if missing, repeated or garbled."""
    lines = [l for l in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", l)]
    if not lines:
        raise BenchError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines '{name} = ...', expected one")
    m = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\d+)\s*$", lines[0])
    if not m:
        raise BenchError(f"garbled figure: {lines[0].strip()!r}")
    return int(m.group(1))


def package_low_top(text):
    """LOW_TOP as logic/trim_table_pkg.sv sets it; BenchError if missing, repeated or garbled."""
    lines = [l for l in text.splitlines() if re.match(r"^\s*localparam\b.*\bLOW_TOP\b", l)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines 'localparam int LOW_TOP = N;', expected one")
    m = re.match(r"^\s*localparam\s+int\s+LOW_TOP\s*=\s*(\d+)\s*;\s*$", lines[0])
    if not m:
        raise BenchError(f"garbled LOW_TOP: {lines[0].strip()!r}")
    return int(m.group(1))


def check_package(pkg=PKG, table=trim.TABLE):
    """The package's LOW_TOP must be the one that the ratio table gives now."""
    try:
        text = pathlib.Path(pkg).read_text()
    except OSError as e:
        raise BenchError(f"{pkg} cannot be read: {e.strerror or e}") from None
    try:
        want = trim.low_top(table)
    except trim.TrimError as e:
        raise BenchError(str(e)) from None
    got = package_low_top(text)
    if got != want:
        raise BenchError(f"{pkg} sets LOW_TOP = {got}, the ratio table gives {want}: "
                         "run python3 cells/divider.py")
    return got


def run(cmd, cwd, log, timeout=TIMEOUT_S):
    """Run one tool; its output goes to log. BenchError on a non-zero exit or a time-out."""
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cmd[0]} did not finish in {timeout} s (log {log})") from None
    except OSError as e:
        raise BenchError(f"{cmd[0]} cannot run: {e.strerror or e}") from None
    log.write_text(p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-5:])
        raise BenchError(f"{' '.join(cmd[:2])} exited {p.returncode} (log {log}):\n{tail}")
    return p.stdout


def run_dir():
    d = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    d.mkdir(parents=True, exist_ok=True)
    return d


def main():
    work = run_dir()
    try:
        # the committed table must be the one the model writes now
        fresh = work / "cases.txt"
        run([sys.executable, str(LOGIC / "tb" / "make_cases.py"), "--out", str(fresh)],
            ROOT, work / "make_cases.log")
        if fresh.read_text() != CASES.read_text():
            raise BenchError(f"{CASES.relative_to(ROOT)} is stale: run logic/tb/make_cases.py")
        # and the package's LOW_TOP the one the ratio table gives
        check_package()
        figures = {}
        for top, (name, plusargs) in BENCHES.items():
            vvp = work / f"{top}.vvp"
            run(["iverilog", "-g2012", "-o", str(vvp), "-s", top, str(PKG),
                 str(LOGIC / "tb" / f"{top}.sv"), str(RTL)], work, work / f"{top}.build.log")
            args = [a.format(cases=fresh) for a in plusargs]
            out = run(["vvp", "-n", str(vvp)] + args, work, work / f"{top}.log")
            figures[name] = parse_count(out, name)
    except BenchError as e:
        sys.exit(f"run_bench.py: {e}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
