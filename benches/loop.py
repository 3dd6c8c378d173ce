#!/usr/bin/env python3
"""Command bench: low-frequency gain of ref_core's positive feedback loop.

The loop (M_C -> M3 -> M4 -> VREF -> M_C's gate, eq. (16) of the native-NMOS
bandgap paper) is broken at M_C's gate in a copy of ref_core taken from
$SIGNOFF_NETLIST, schematic or extracted: every native device whose gate is on
VREF and whose channel joins PC and D1 (M_C, or its fingers in the layout)
gets its gate on a new port CG. A 1 GH inductor closes the loop for the
operating point; a 1 GF capacitor injects 1 V of AC at CG. gain is the real
part of v(VREF)/v(CG) at 0.1 Hz. IBC, IBD and REF_OK are loaded by the input
devices of the comparator, the deglitch and its OK input.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from kudmon import spice  # noqa: E402

NATIVE = "sky130_fd_pr__nfet_05v0_nvt"


def broken_copy(netlist):
    """ref_core's subcircuit with M_C's gate on a new port CG."""
    m = re.search(r"^\.subckt\s+ref_core\s+(.*?)$(.*?)^\.ends\b.*?$", netlist, re.I | re.M | re.S)
    if not m:
        raise spice.SimulationError("no subcircuit ref_core in the netlist")
    lines, n = [], 0
    for line in m.group(2).splitlines():
        f = line.split()
        if (len(f) >= 6 and f[0][0] in "xX" and f[5].lower() == NATIVE
                and f[2].lower() == "vref" and {f[1].lower(), f[3].lower()} == {"pc", "d1"}):
            f[2] = "cg"
            line, n = " ".join(f), n + 1
        lines.append(line)
    if n == 0:
        raise spice.SimulationError("no native device with its gate on VREF between PC and D1 in ref_core")
    return f".subckt ref_core_loop {m.group(1).strip()} CG\n" + "\n".join(lines) + "\n.ends ref_core_loop\n"


def main():
    spice.require_signoff_env("loop.py")
    try:
        sub = broken_copy(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        deck = "\n".join([
            "* loop: ref_core's positive loop broken at M_C's gate",
            f".include {os.environ['SIGNOFF_HEADER']}", sub,
            "vdd vdd 0 {vdd}",
            "* next stages: the comparator's and the deglitch's bias diodes, the OK inverter",
            "xlc ibc ibc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "xld ibd ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "xlop okb refok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "xlon okb refok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58",
            "xref vdd 0 vref ibc ibd refok cg ref_core_loop",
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
