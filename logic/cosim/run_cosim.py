#!/usr/bin/env python3
"""Trim search on the transistor monitor."""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kudmon import trim  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "trim_search_cosim.sp"
BLOCKSIM = ROOT / "tools" / "blocksim.py"
THRESHOLD = HERE / "threshold_cells.sp"
SETTLE = 30
LIMIT_PCT = 2.0


class CosimError(RuntimeError):
    """A run that failed or printed no figure."""


def figure(text, name):
    """The last line `name = number` of a run's output."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise CosimError(f"no figure {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise CosimError(f"{name} = {found[-1]!r} is not a number") from None


def run(cmd, what):
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise CosimError(f"{what} failed:\n{p.stdout[-800:]}{p.stderr[-800:]}")
    return p.stdout


def blocksim(deck, corner, params=(), tag=""):
    cmd = [sys.executable, str(BLOCKSIM), str(deck), "--corner", corner]
    cmd += [a for p in params for a in ("--param", p)]
    if tag:
        cmd += ["--tag", tag]
    return run(cmd, f"{deck.name} at {corner} {tag}")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    r_fall = trim.load_table()
    # tester's VDD: halfway between codes 15 and 16 when code 16 sits on the aim
    vtest = (trim.AIM_V + trim.AIM_V * r_fall[16] / r_fall[15]) / 2
    run_dir = ROOT / "build" / "blocks" / DECK.stem / a.corner
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        run(["iverilog", "-g2012", "-o", str(run_dir / "trim_search_cosim.vvp"), "-s", "cosim_top",
             f"-Pcosim_top.SETTLE={SETTLE}", str(ROOT / "logic" / "trim_table_pkg.sv"),
             str(HERE / "cosim_top.sv"),
             str(ROOT / "logic" / "trim_search.sv")], "iverilog")
        out = blocksim(DECK, a.corner, [f"vtest={vtest:.6f}"])
        code = figure(out, "search_code")
        done_s = figure(out, "done_s")
        if code != int(code) or not 0 <= code < trim.N_CODES:
            raise CosimError(f"search_code = {code} is not a code")
        code = int(code)
        trials = re.findall(r"^cosim: (\S+) us code (\d+)$", out, re.M)
        # the code's falling threshold, and the production trim for comparison
        vth = figure(blocksim(THRESHOLD, a.corner, [f"code={code}"], f"code{code}"), "vth_fall_v")
        reading = figure(blocksim(THRESHOLD, a.corner, ["code=16"], "code16"), "vth_fall_v")
    except CosimError as e:
        sys.exit(f"run_cosim.py: {e}")
    for t, c in trials:
        print(f"# {t} us: code {c}")
    err_pct = 100 * (vth - trim.TARGET_V) / trim.TARGET_V
    print(f"vtest_v = {vtest:.6f}")
    print(f"done_ms = {done_s * 1e3:.4f}")
    print(f"search_code = {code}")
    print(f"vth_fall_v = {vth:.5f}")
    print(f"vth_err_pct = {err_pct:.3f}")
    print(f"reading_v = {reading:.5f}")
    print(f"trim_code = {trim.trim_code(reading)}")
    if abs(err_pct) > LIMIT_PCT:
        sys.exit(f"run_cosim.py: the code found is {err_pct:.2f} % from {trim.TARGET_V} V")


if __name__ == "__main__":
    main()
