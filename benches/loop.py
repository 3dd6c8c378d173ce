#!/usr/bin/env python3
"""Command bench: low-frequency gain of ref_core's positive feedback loop.

The loop (M_C -> M3 -> M4 -> VREF -> M_C's gate, the paper's eq. 16) is broken
at M_C's gate in a copy of ref_core taken from $SIGNOFF_NETLIST: the copy,
ref_core_loop, has one more port, CG, on M_C's gate alone. A 1 GH inductor
closes the loop for the operating point; a 1 GF capacitor injects 1 V of AC at
CG. gain is the real part of v(VREF)/v(CG) at 0.1 Hz: positive for the
positive loop, under 1 with margin for a single stable point.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from kudmon import spice  # noqa: E402

MC = re.compile(r"^(xmc\s+\S+\s+)vref(\s)", re.I | re.M)


def broken_copy(netlist):
    """ref_core's subcircuit with M_C's gate on a new port CG."""
    m = re.search(r"^\.subckt\s+ref_core\s+(.*?)$(.*?)^\.ends\b.*?$", netlist, re.I | re.M | re.S)
    if not m:
        raise spice.SimulationError("no subcircuit ref_core in the netlist")
    body, n = MC.subn(r"\1cg\2", m.group(2))
    if n != 1:
        raise spice.SimulationError(f"{n} devices xmc with the gate on VREF in ref_core, not one")
    return f".subckt ref_core_loop {m.group(1).strip()} CG{body}.ends ref_core_loop\n"


def main():
    spice.require_signoff_env("loop.py")
    try:
        sub = broken_copy(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        deck = "\n".join([
            "* loop: ref_core's positive loop broken at M_C's gate",
            f".include {os.environ['SIGNOFF_HEADER']}", sub,
            "vdd vdd 0 {vdd}", "vbc ibc 0 2.0", "vbd ibd 0 2.0",
            "xref vdd 0 vref ibc ibd cg ref_core_loop",
            "lbrk vref cg 1e9", "cinj cg inj 1e9", "vinj inj 0 dc 0 ac 1",
            ".control", "ac dec 10 0.01 10",
            "let t_ref = real(v(vref))", "let t_cg = real(v(cg))",
            "meas ac gain find t_ref at=0.1", "meas ac gain_cg find t_cg at=0.1",
            ".endc", ".end", ""])
        f = spice.run(deck, os.environ["SIGNOFF_DIR"], "loop", ["gain", "gain_cg"])
    except spice.SimulationError as e:
        sys.exit(f"loop.py: {e}")
    if abs(f["gain_cg"] - 1) > 0.01:
        sys.exit(f"loop.py: the injection reached CG as {f['gain_cg']:.4g}, not 1")
    print(f"gain = {f['gain'] / f['gain_cg']:.6g}")


if __name__ == "__main__":
    main()
