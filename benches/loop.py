#!/usr/bin/env python3
"""Command bench: low-frequency gain of ref_core's positive feedback loop.

The loop (M_C -> M3 -> M4 -> VREF -> R_G's tap G4 -> M_C's gate, eq. (16) of
the native-NMOS bandgap paper) is broken at M_C's gate in a copy of ref_core
taken from $SIGNOFF_NETLIST, schematic or extracted: every native device whose
channel joins PC and D1 (M_C, or its fingers in the layout) gets its gate on a
new port CG; they must share one gate net, G. A 1 GH inductor from G to CG
closes the loop for the operating point; a 1 GF capacitor injects 1 V of AC at
CG. gain is the real part of v(G)/v(CG) at 0.1 Hz. IBC, IBD and REF_OK are
loaded by the input devices of the comparator, the deglitch and its OK input.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from kudmon import spice  # noqa: E402

NATIVE = "sky130_fd_pr__nfet_05v0_nvt"


def broken_copy(netlist):
    """ref_core's subcircuit with M_C's gate on a new port CG, and M_C's gate net."""
    m = re.search(r"^\.subckt\s+ref_core\s+(.*?)$(.*?)^\.ends\b.*?$", netlist, re.I | re.M | re.S)
    if not m:
        raise spice.SimulationError("no subcircuit ref_core in the netlist")
    lines, gates = [], set()
    for line in m.group(2).splitlines():
        f = line.split()
        if (len(f) >= 6 and f[0][0] in "xX" and f[5].lower() == NATIVE
                and {f[1].lower(), f[3].lower()} == {"pc", "d1"}):
            gates.add(f[2].lower())
            f[2] = "cg"
            line = " ".join(f)
        lines.append(line)
    if not gates:
        raise spice.SimulationError("no native device between PC and D1 in ref_core")
    if len(gates) > 1:
        raise spice.SimulationError(f"M_C's devices have their gates on {len(gates)} nets: {' '.join(sorted(gates))}")
    gate = gates.pop()
    lines.append(f"lbrk {gate} cg 1e9")
    return (f".subckt ref_core_loop {m.group(1).strip()} CG\n" + "\n".join(lines)
            + "\n.ends ref_core_loop\n", gate)


def probe(gate):
    """The gate net as a vector of the deck: a port of ref_core is a top-level node."""
    ports = {"vdd": "vdd", "vss": "0", "vref": "vref", "ibc": "ibc", "ibd": "ibd", "ref_ok": "refok"}
    return f"v({ports[gate]})" if gate in ports else f"v(xref.{gate})"


def main():
    spice.require_signoff_env("loop.py")
    try:
        sub, gate = broken_copy(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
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
            "cinj cg inj 1e9", "vinj inj 0 dc 0 ac 1",
            ".control", "ac dec 10 0.01 10",
            f"let t_ref = real({probe(gate)})", "let t_cg = real(v(cg))",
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
