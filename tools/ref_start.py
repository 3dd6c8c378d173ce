#!/usr/bin/env python3
"""The reference core's start on a fixed supply."""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import blocksim  # noqa: E402
import refruns  # noqa: E402

CELLS = {"schematic": ROOT / "cells" / "ref_core.spice",
         "extracted": ROOT / "build" / "extracted" / "ref_core.spice"}
PORTS = ("vdd", "vss", "vref", "ibc", "ibd", "ref_ok")
# nodes that the escape current or the mirror must move; pg and pc as one line
GROUPS = (("gate line pg+pc", ("pg", "pc")), ("vg", ("vg",)), ("s1", ("s1",)),
          ("vref", ("vref",)), ("d1", ("d1",)))
FORCED = ("pg", "pc", "vg", "s1", "vref", "d1", "d2")
BUILD = ROOT / "build" / "refstart"
LOADS = ROOT / "benches" / "blocks" / "ref_core_loads.spi"


def loads():
    """The block benches' next stages, without their ref_core instance; REF_OK's
    node joined to the flattened cell's port."""
    lines = [l for l in LOADS.read_text().split("\n") if not l.lower().startswith("xref ")]
    if len(lines) == len(LOADS.read_text().split("\n")):
        raise refruns.RunError(f"{LOADS.name} has no ref_core instance 'xref'")
    return "\n".join(lines) + "\nvrefok ref_ok refok 0\n"


def flatten(text):
    """The cell's body at the top level, its ports as plain nodes, VSS on ground."""
    lines = text.split("\n")
    heads = [i for i, l in enumerate(lines) if re.match(r"^\.subckt\s+ref_core\b", l, re.I)]
    ends = [i for i, l in enumerate(lines) if re.match(r"^\.ends\b", l, re.I)]
    if len(heads) != 1 or len(ends) != 1:
        raise refruns.RunError("the cell has no single '.subckt ref_core ... .ends'")
    ports = [p.lower() for p in lines[heads[0]].split()[2:]]
    if tuple(ports) != PORTS:
        raise refruns.RunError(f"ref_core's ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    body = lines[heads[0] + 1:ends[0]]
    return "\n".join(body) + "\nvvss vss 0 0\n"


def devices(body, drain, source):
    """Top-level names of the MOS instances (fingers too) with this drain and source."""
    names = []
    for line in body.split("\n"):
        f = line.split()
        if len(f) > 5 and f[0][0] in "xX" and "fet_" in f[5].lower():
            if f[1].lower() == drain and f[3].lower() == source:
                names.append((f[0].lower(), f[5].lower()))
    if not names:
        raise refruns.RunError(f"no MOS with drain {drain} and source {source}")
    return names


def id_vector(names):
    return " + ".join(f"@m.{x}.m{model}[id]" for x, model in names)


def wire_caps(body, group):
    """Extracted capacitance from the group's nodes to every other node, in F."""
    total = 0.0
    for line in body.split("\n"):
        f = line.split()
        if len(f) == 4 and f[0][0] in "cC":
            a, b = f[1].lower(), f[2].lower()
            if (a in group) != (b in group):
                total += float(f[3])
    return total


def capacitances(head, vdd, state, folder, want):
    """Each group's capacitance at a state: every forced node held there, 1 V AC on the group."""
    srcs = "".join(f"vf_{n} {n} 0 dc {state[n]:.6f} ac 0\n" for n in FORCED)
    lines = []
    for name, group in GROUPS:
        lines += [f"alter @vf_{n}[acmag] = {1 if n in group else 0}" for n in FORCED]
        lines += ["ac lin 1 1e4 1e4",
                  f"let c_{key(name)}_ff = -imag({' + '.join(f'i(vf_{n})' for n in group)})"
                  "/(2*pi*1e4)*1e15",
                  f"print c_{key(name)}_ff"]
    ac = head + f"vdd vdd 0 {vdd}\n" + srcs + ".control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n"
    folder.mkdir(parents=True, exist_ok=True)
    return refruns.figures(refruns.run_text(folder, ac), want, folder)


def charge(rows, col, t_from, t_to):
    """A current column integrated over [t_from, t_to) by trapezoids, in C."""
    steps = [(a, b) for a, b in zip(rows, rows[1:]) if t_from <= a[0] < t_to]
    if not steps:
        raise refruns.RunError(f"no samples between {t_from:.3g} and {t_to:.3g} s")
    return sum((b[0] - a[0]) * (a[col] + b[col]) / 2 for a, b in steps)


def key(name):
    """A group's name as a vector name: its first word."""
    return re.sub(r"\W", "", name.split()[0])


def run(corner, temp, vdd, cell, tend, tag, ramp=None):
    body = flatten(cell.read_text())
    folder = BUILD / f"{corner['name']}{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    imc = id_vector(devices(body, "pc", "d1"))
    head = refruns.header(corner, temp, vdd, 0) + body + loads()

    # escape current: VREF and VG held at 0 V
    dc = head + f"""vdd vdd 0 {vdd}
vfr vref 0 0
vfg vg 0 0
.control
op
let i_esc = {imc}
let i_esc_na = i_esc*1e9
let s1_mv = v(s1)*1000
let d1_mv = v(d1)*1000
let pg_vsg = {vdd} - v(pg)
print i_esc_na s1_mv d1_mv pg_vsg
.endc
.end
"""
    (folder / "esc").mkdir(parents=True, exist_ok=True)
    f = refruns.figures(refruns.run_text(folder / "esc", dc), ["i_esc_na", "s1_mv", "d1_mv", "pg_vsg"],
                        folder)

    # the start: VDD stepped in 10 us, or ramped to 3.6 V
    supply = f"pwl(0 0 10u {vdd} {tend} {vdd})" if not ramp else f"pwl(0 0 {ramp} 3.6 {tend} 3.6)"
    tr = head + f"""vsup sup 0 {supply}
rsup sup vdd 1
.control
save v(vdd) v(ref_ok) {' '.join(f'v({n})' for n in FORCED)} {imc.replace(' + ', ' ')}
tran 0.1u {tend} 0 0.5u
let imc = {imc}
wrdata start.txt {' '.join(f'v({n})' for n in FORCED)} imc
let vend = v(vref)[length(v(vref)) - 1]
let v10 = 0.1*vend
let v99 = 0.99*vend
meas tran t10 when v(vref)=v10 rise=1
meas tran t99 when v(vref)=v99 rise=1
meas tran t_ok when v(ref_ok)=1.0 rise=1
meas tran vdd99 find v(vdd) at=t99
let t10_us = t10*1e6
let t99_us = t99*1e6
let t_ok_us = t_ok*1e6
print vend t10_us t99_us t_ok_us vdd99
.endc
.end
"""
    (folder / "tran").mkdir(parents=True, exist_ok=True)
    g = refruns.figures(refruns.run_text(folder / "tran", tr),
                        ["vend", "t10_us", "t99_us", "t_ok_us", "vdd99"], folder)
    rows = refruns.read_table(folder / "tran" / "start.txt")
    cols = {n: 2 * k + 1 for k, n in enumerate(FORCED + ("imc",))}

    def at(t):
        r = min(rows, key=lambda r: abs(r[0] - t))
        return {n: r[c] for n, c in cols.items()}

    # the zero state: 30 us in, or halfway from the step's end to t10 on a fast start
    t_zero = min(30e-6, (10e-6 + g["t10_us"] * 1e-6) / 2)
    zero = at(t_zero)
    gain = at(g["t10_us"] * 1e-6)
    final = rows[-1]
    final = {n: final[c] for n, c in cols.items()}

    # escape charge: M_C's current integrated from the zero state to the 10 % point
    q_esc = charge(rows, cols["imc"], t_zero, g["t10_us"] * 1e-6)
    want = [f"c_{key(n)}_ff" for n, _ in GROUPS]
    # on a ramp the zero state lies at a supply near 0 V: no capacitance read there
    c = None if ramp else {"zero": capacitances(head, vdd, zero, folder / "ac_zero", want),
                           "gain": capacitances(head, vdd, gain, folder / "ac_gain", want)}
    return body, f, g, zero, gain, final, c, want, q_esc, t_zero


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ss_cold")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float, default=2.45)
    ap.add_argument("--cell", default="extracted", help="schematic, extracted, or a netlist's path")
    ap.add_argument("--tend", default="1.5m")
    ap.add_argument("--tag", default="")
    ap.add_argument("--ramp", help="ramp VDD from 0 to 3.6 V in this time instead of the step")
    a = ap.parse_args()
    corner = blocksim.corners()[a.corner]
    temp = corner["temp"] if a.temp is None else a.temp
    cell = CELLS.get(a.cell, pathlib.Path(a.cell))
    if not cell.is_file():
        sys.exit(f"ref_start: no netlist {cell} (the extracted core: make layout, then "
                 "signoff extract signoff/ref_core.toml ref_core)")
    try:
        body, f, g, zero, gain, final, c, want, q_esc, t_zero = run(corner, temp, a.vdd, cell, a.tend, a.tag,
                                                             a.ramp)
    except (refruns.RunError, ValueError) as e:
        sys.exit(f"ref_start: {e}")
    print(f"ref_core start, {cell.relative_to(ROOT) if cell.is_relative_to(ROOT) else cell}, "
          f"{corner['name']} ({corner['process']}, {temp} C), "
          + (f"VDD stepped to {a.vdd} V in 10 us" if not a.ramp else f"VDD ramped to 3.6 V in {a.ramp}"))
    print(f"i_esc_na = {f['i_esc_na']:.4g}")
    print(f"  (VREF = VG = 0 held: S1 {f['s1_mv']:.3g} mV, D1 {f['d1_mv']:.4g} mV, "
          f"VSG of the gate line {f['pg_vsg']:.3f} V)")
    print(f"t10_us = {g['t10_us']:.1f}")
    print(f"t99_us = {g['t99_us']:.1f}  (VDD {g['vdd99']:.3f} V)")
    print(f"t_ok_us = {g['t_ok_us']:.1f}")
    if c is None:
        return 0
    print(f"t_zero_us = {t_zero * 1e6:.1f}  (the zero state read below)")
    print(f"i_mc_slew_na = {zero['imc'] * 1e9:.4g}  (M_C's current at the zero state)")
    print(f"q_esc_pc = {q_esc * 1e12:.4g}  (M_C's charge from the zero state to the 10 % point)")
    print("node group        C at t_zero at t10   C wire    V at t_zero at t10   final")
    for (name, group), w in zip(GROUPS, want):
        n = group[0]
        print(f"{name:16s} {c['zero'][w]:8.1f} fF {c['gain'][w]:7.1f} fF {wire_caps(body, group) * 1e15:6.1f} fF"
              f"  {zero[n]:8.3f}  {gain[n]:8.3f} {final[n]:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
