#!/usr/bin/env python3
"""Generator of the kudmon divider: cells/divider.spice, kudmon/divider_ratios.csv
and logic/trim_table_pkg.sv.

One set of constants below (unit segment, counts, mux and switch sizes,
capacitors) writes both the netlist and the ratio table, so the netlist and
the table that kudmon/trim.py reads cannot disagree.  From the table just
written it then types the trim search's LOW_TOP (kudmon.trim.low_top) into
logic/trim_table_pkg.sv.  `python3 cells/divider.py` rewrites all three; the
output is deterministic.

The divider is a string of N_UNITS identical res_high_po segments from VDD
to VSS.  Counted from VSS: R_HYS (N_HYS units, shorted by an nfet switch
while HYS = 1), R_BOT, the trim section with 32 taps, R_TOP.

Code c = 0..31 is the TAP INDEX: code 0 is the top tap (largest ratio),
code 31 the bottom tap, code 16 gives VREF / r = 2.500 V at VREF = 1.2 V.
Falling threshold V_th(c) = VREF / r_fall(c), r_fall(c) = R_below(c) / R_total
(switch open); r_rise(c) has R_HYS shorted.  The trim pins carry bit 4
inverted: pins TRIM4..TRIM0 = c XOR 0b10000, so pins that read all zeros
select the nominal code 16, not an end of the range.

Trim steps: 4 units a step, 0.629 % of r_fall(16).  A part whose reference
is VREF_eff trims to the code with r_fall(c) nearest VREF_eff / 2.50 V, so
equal unit steps are equal steps of reference: codes 0 and 31 bring a
reference 10.1 % above and 9.4 % below 1.2 V to 2.50 V.  At VREF = 1.2 V
the thresholds run from 2.271 V (code 0) to 2.760 V (code 31).

Speed (compensated divider): every fourth tap and code 31 (0, 4, ..., 28,
31) is held by MIMs to VDD and to VSS, split in the ratio of the resistances
they shunt, so these nodes follow a VDD step at once.  The split is
corrected for the estimated stray capacitance that the string, the mux and
the hysteresis switch hang on the nodes.  The taps between are resistive
(sections of about 13 kohm).  TAP's own load (the comparator's input and the
selected path) is balanced by MIMs from TAP to VDD and to the complements
of the code bits, which together split it as r_fall(c) at every code.  At 4
units a step, bits 0 and 1 want 1.2 and 2.4 fF, under the kit's smallest
MIM (2.6 fF), so by the stray estimates TAP's split is up to 2.5 mV per
volt of step off at some codes; TAP still comes within 5 mV of final by
17 ns after the edge starts at every code (benches/blocks/divider_step.sp,
ss_cold).

Hysteresis, held like the taps: part of each held node's upper MIM (and of
TAP's) goes to nh, the local inverse of HYS, instead of VDD.  While HYS = 0
nh sits at VDD and the split matches r_fall; while HYS = 1 nh sits at VSS
and the split matches r_rise.  The fall of nh carries the held taps and TAP
to their new level at once, as the switch shorts R_HYS.  Without it they
keep the old ratio and TAP takes its hysteresis step with the string's slow
time constant, 2 to 3 us to half (benches/blocks/divider_hys.sp).
"""
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kudmon import trim  # noqa: E402

SPICE_OUT = ROOT / "cells" / "divider.spice"
CSV_OUT = ROOT / "kudmon" / "divider_ratios.csv"
PKG_OUT = ROOT / "logic" / "trim_table_pkg.sv"

# ---- design constants -------------------------------------------------------
VREF_NOM = 1.2          # V, nominal reference for the threshold arithmetic
V_NOMINAL = 2.50        # V, falling threshold at the nominal code
CODE_NOMINAL = 16
N_UNITS = 1325          # multiple of 25, so that code 16 is exactly 0.48 of the string (636 units)
N_HYS = 28              # 28/1325 = 2.113 % of R_total (DR1: 2.12 %)
STEP_UNITS = 4          # units between neighbouring taps: 4/636 = 0.629 % of r_fall(16)
STEPS = [STEP_UNITS] * 31     # units between tap c and tap c+1, c = 0..30
STEP_PCT = (0.60, 0.65) # allowed reference step, % of nominal
RANGE_PCT = 9.0         # the ends must reach at least this far, % of nominal reference (they reach +10.1, -9.4)

W_UNIT, L_UNIT = 0.69, 0.65   # um; about 834 ohm a unit (410 head + 424 body), 1.10 Mohm in all
W_MUX, L_MUX = 4.0, 0.9       # native pass device: about 3 kohm on at VDD 2.3 V (5 in series: 14 kohm x 0.3 pF at TAP)
W_SW, L_SW = 10.0, 1.0        # hysteresis switch
W_INV_P, W_INV_N, L_INV = 1.0, 0.5, 0.5   # local inverters (static gate drive)

HELD_TAPS = {0: 6.0e-12, 4: 2.0e-12, 8: 2.0e-12, 12: 2.0e-12, 16: 3.0e-12,
             20: 2.0e-12, 24: 2.0e-12, 28: 2.0e-12, 31: 6.0e-12}
# F, total MIM on each held tap (every fourth code and the ends); the ends are
# larger since the long R_TOP and R_BOT hang beyond them.  The mux's on devices
# couple each tap to VDD through their gates; between held taps that charge
# flows through the string: with held taps 16 codes apart the middle taps
# dipped 11 mV, 8 codes apart 8 mV (ss_cold, 2 ns after the edge, at 6 units a step)
C_LOAD = 0.15e-12       # F, comparator input on TAP (the plan's figure)
MIM_PIECE_MAX = 1.0e-12 # F, largest single MIM piece; larger values are repeated pieces
MIM_MIN_SIDE = 1.0      # um, smallest MIM side (kit rule capm.1)
MIM_CA = 2.0e-15        # F/um^2, kit MIM density (nominal)
MIM_DW = 0.15           # um, kit MIM edge growth (nominal)
GRID = 0.005            # um, drawing grid

# stray estimates for the compensation (nominal kit values)
POLY_CA = 0.106e-15     # F/um^2, res_high_po to substrate (kit: over field oxide)
COX_HV = 2.97e-15       # F/um^2, 5 V gate oxide (11.6 nm)
CJ_NSD = 0.62e-15       # F/um^2, n+ junction near 1.2 V reverse bias
CJSW_NSD = 0.084e-15    # F/um, its sidewall (outer edges)
CGSO_HV = 0.268e-15     # F/um, gate overlap of the 5 V devices, each side
LINT_HV = 0.025         # um, channel shortening each side (estimate)
ETA_NATIVE = 0.3        # body factor n - 1 of the native channel: its charge also follows the source


def weff_unit():
    """Effective width of the unit segment as the kit's model computes it."""
    return W_UNIT - 0.001 - 0.0672 * max(0.69 - W_UNIT, 0.0)


def r_unit_nominal():
    """Nominal resistance of one unit: head plus body (kit formula, 27 C)."""
    weff = weff_unit()
    return 345.8312 / (weff + 0.1558) + 325.0 * (L_UNIT + 0.247) / weff


def taps():
    """R_below of each tap, in units, code 0..31 (code 16: VREF_NOM / V_NOMINAL = 0.48 of N)."""
    below = [0] * 32
    below[CODE_NOMINAL] = round(N_UNITS * VREF_NOM / V_NOMINAL)
    for c in range(CODE_NOMINAL - 1, -1, -1):
        below[c] = below[c + 1] + STEPS[c]
    for c in range(CODE_NOMINAL + 1, 32):
        below[c] = below[c - 1] - STEPS[c - 1]
    return below


def ratios():
    """(code, pins, r_fall, r_rise) for c = 0..31."""
    rows = []
    for c, b in enumerate(taps()):
        rows.append((c, pins(c), b / N_UNITS, (b - N_HYS) / (N_UNITS - N_HYS)))
    return rows


def pins(code):
    """Pin levels TRIM4..TRIM0 for a code, bit 4 inverted, as a string b4b3b2b1b0."""
    return format(code ^ 0b10000, "05b")


def check():
    b = taps()
    assert b == sorted(b, reverse=True) and b[31] > N_HYS and b[0] < N_UNITS
    assert abs(b[CODE_NOMINAL] * V_NOMINAL - N_UNITS * VREF_NOM) < 1e-9, "code 16 must give 2.50 V"
    cover = [100 * (k / b[CODE_NOMINAL] - 1) for k in b]   # reference that each code trims, %
    for c in range(31):
        assert STEP_PCT[0] <= cover[c] - cover[c + 1] <= STEP_PCT[1], (c, cover[c] - cover[c + 1])
    assert cover[0] >= RANGE_PCT and cover[31] <= -RANGE_PCT, (cover[0], cover[31])


# ---- stray estimates for the compensation ------------------------------------
def junction(w):
    """n+ drain/source junction of a device of width w (area and outer sidewall)."""
    return CJ_NSD * w * 0.29 + CJSW_NSD * (w + 2 * 0.29)


def mux_tree(code):
    """Devices of the tap mux: (level, index, node_a, node_b, on) for a code."""
    devs = []
    prev = [f"tap{c:02d}" for c in range(32)]
    for lvl in range(5):
        nxt = [f"m{lvl + 1}_{j}" for j in range(len(prev) // 2)] if lvl < 4 else ["TAP"]
        bit = (code >> lvl) & 1
        for j, dst in enumerate(nxt):
            for b in (0, 1):
                devs.append((lvl, 2 * j + b, prev[2 * j + b], dst, b == bit))
        prev = nxt
    return devs


def mux_strays(code):
    """Per-node stray capacitance of the mux at a code: {node: (to_vss, to_vdd)}.

    Each device side has its junction to VSS and its gate overlap to the gate
    (VSS when off, VDD when on); an on device adds its channel capacitance,
    half to each side, to VDD (its gate follows VDD), and through the body
    factor a further ETA_NATIVE of it to VSS.
    """
    c_ov = CGSO_HV * W_MUX
    c_ch = COX_HV * W_MUX * (L_MUX - 2 * LINT_HV)
    nodes = {}
    for _, _, a, b, on in mux_tree(code):
        for n in (a, b):
            g, d = nodes.get(n, (0.0, 0.0))
            g += junction(W_MUX)
            if on:
                d += c_ov + c_ch / 2
                g += ETA_NATIVE * c_ch / 2
            else:
                g += c_ov
            nodes[n] = (g, d)
    return nodes


def tap_of(node, code):
    """String tap that a mux node connects to through on devices at a code."""
    if node.startswith("tap"):
        return int(node[3:])
    on = {}
    for _, _, a, b, is_on in mux_tree(code):
        if is_on:
            on[b] = a
    while not node.startswith("tap"):
        node = on[node]
    return int(node[3:])


def strays(code=CODE_NOMINAL, closed=False):
    """Charge (C per volt of a VDD step) that each held tap must supply, and TAP's strays.

    Every string node carries one unit's poly stray (half from each side); a
    stray between two held nodes (or a held node and VDD or VSS) is fed by
    the two in proportion to its distance from the other one.  Mux nodes
    count at the tap they connect to; a stray to VDD feeds charge in
    (negative).  With the switch open the hysteresis node adds the switch
    junction and its overlap to HYS (= VSS); with it closed (HYS = 1) the
    string ends at that node and R_HYS carries no charge.  TAP and the mux
    nodes of the selected path, a cluster that settles through the pass
    devices in a few ns, are balanced by the MIMs at TAP.
    Returns ({held code: q}, (to_vss, to_vdd) of TAP and its path, r of the code).
    """
    n, b = N_UNITS, taps()
    base = N_HYS if closed else 0            # units below the string's grounded end
    span = n - base
    c_unit = POLY_CA * weff_unit() * (L_UNIT + 2.08)
    ends = [(n, None)] + [(b[c], c) for c in sorted(HELD_TAPS)] + [(base, None)]
    q = {c: 0.0 for c in HELD_TAPS}

    def feed(k, charge):
        for (k_hi, c_hi), (k_lo, c_lo) in zip(ends, ends[1:]):
            if k_lo <= k <= k_hi:
                if c_hi is not None:
                    q[c_hi] += charge * (k - k_lo) / (k_hi - k_lo)
                if c_lo is not None:
                    q[c_lo] += charge * (k_hi - k) / (k_hi - k_lo)
                return

    for k in range(base + 1, n):
        c = c_unit
        if k == N_HYS:
            c += junction(W_SW) + CGSO_HV * W_SW
        feed(k, c * (k - base) / span)
    mux = mux_strays(code)
    g_tap = d_tap = 0.0
    for node, (g, d) in mux.items():
        t = code if node == "TAP" else tap_of(node, code)
        if node == "TAP" or (node.startswith("m") and t == code):
            g_tap, d_tap = g_tap + g, d_tap + d    # TAP and its path: balanced at TAP
            continue
        k = b[t]
        v = (k - base) / span
        feed(k, g * v - d * (1 - v))
    return q, (g_tap, d_tap), (b[code] - base) / span


def mim_pieces(c_farad):
    """Split a capacitance into equal square MIM pieces on the grid: (count, side)."""
    count = max(1, math.ceil(c_farad / MIM_PIECE_MAX - 1e-9))
    side = math.sqrt(c_farad / count / MIM_CA) - MIM_DW
    side = max(round(side / GRID) * GRID, MIM_MIN_SIDE)
    return count, side


def mim_value(count, side):
    return count * MIM_CA * (side + MIM_DW) ** 2


CODE_BAR = ["nt0", "nt1", "nt2", "nt3", "pt4"]   # complement of code bit k, local and static


def capacitors():
    """(name, top, bottom, farad, reason) for each MIM of the divider.

    Each held node's MIMs split as its ratio does in both states of the
    switch: to VDD the part that stays up in both, to nh the part that the
    ratio loses when R_HYS is shorted, to VSS the rest.
    """
    n, b = N_UNITS, taps()
    q_o, (g_tap, d_tap), r16 = strays()
    q_c, _, r16_c = strays(closed=True)
    caps = []
    for c in HELD_TAPS:
        v_o, v_c = b[c] / n, (b[c] - N_HYS) / (n - N_HYS)
        # held node: C_up (1 - v) = C_down v + q in each state, C_up + C_down = C_node
        c_node = HELD_TAPS[c]
        up_o, up_c = c_node * v_o + q_o[c], c_node * v_c + q_c[c]
        caps.append((f"h{c:02d}v", "VDD", f"tap{c:02d}", up_c,
                     f"tap {c} to VDD: shunts the string above; holds tap {c} at {v_c:.4f} of a VDD step with HYS = 1"))
        caps.append((f"h{c:02d}h", "nh", f"tap{c:02d}", up_o - up_c,
                     f"tap {c} to nh: to VDD while HYS = 0 ({v_o:.4f}), to VSS while HYS = 1"))
        caps.append((f"h{c:02d}s", f"tap{c:02d}", "VSS", c_node - up_o,
                     f"tap {c} to VSS: shunts the string below, less the strays that tap {c} feeds"))
    # TAP's cluster (C_LOAD, the selected path's strays and TAP's MIMs) must split as r_fall(c)
    # at every code: r_fall(c) = r_fall(31) + (31 - c) STEP/N, and 31 - c is the sum of the
    # complements of the code's bits, so a MIM of weight 2^k to the complement of bit k
    # makes the split follow the code.  All MIMs count up at code 0: C = (C_LOAD + g) / (1 - r0).
    unit = STEP_UNITS / n
    r0 = b[0] / n
    c_tap = (C_LOAD + g_tap) / (1 - r0)
    hys = c_tap * (r16 - r16_c)
    caps.append(("av", "VDD", "TAP", c_tap * b[31] / n - d_tap - hys,
                 "TAP to VDD: with the code MIMs, splits the comparator input and TAP's strays as r_fall(c)"))
    caps.append(("ah", "nh", "TAP", hys,
                 "TAP to nh: carries TAP's cluster through the hysteresis step"))
    for k in range(5):
        caps.append((f"ak{k}", CODE_BAR[k], "TAP", c_tap * unit * 2 ** k,
                     f"TAP to the complement of code bit {k}: up by {2 ** k} steps of r while the bit is 0"))
    return caps


# ---- netlist -----------------------------------------------------------------
def node(k, tapnode):
    if k == 0:
        return "VSS"
    if k == N_UNITS:
        return "VDD"
    if k in tapnode:
        return f"tap{tapnode[k]:02d}"
    if k == N_HYS:
        return "hb"
    return f"s{k}"


def mos(name, d, g, s, b, model, w, l, reason):
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    return (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} "
            f"ad={a:g} as={a:g} pd={p:g} ps={p:g} ; {reason}")


def netlist():
    check()
    n, b = N_UNITS, taps()
    tapnode = {k: c for c, k in enumerate(b)}
    r_u = r_unit_nominal()
    out = []
    w = out.append
    w("* divider: tapped string, tap mux, hysteresis switch")
    w("* GENERATED by cells/divider.py -- do not edit by hand; run `python3 cells/divider.py`.")
    w(".subckt divider VDD VSS TAP HYS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0")
    w("")
    w("* local inverters: the complement of each trim pin (VDD domain, static)")
    for k in range(5):
        w(mos(f"ip{k}", f"nt{k}", f"TRIM{k}", "VDD", "VDD", "pfet_g5v0d10v5", W_INV_P, L_INV,
              "static inverter, drives at most 16 native gates"))
        w(mos(f"in{k}", f"nt{k}", f"TRIM{k}", "VSS", "VSS", "nfet_g5v0d10v5", W_INV_N, L_INV,
              "static inverter pull-down"))
    w(mos("ipb4", "pt4", "nt4", "VDD", "VDD", "pfet_g5v0d10v5", W_INV_P, L_INV,
          "pt4 = TRIM4's level, the complement of code bit 4, for TAP's code MIM"))
    w(mos("inb4", "pt4", "nt4", "VSS", "VSS", "nfet_g5v0d10v5", W_INV_N, L_INV,
          "static inverter pull-down"))
    w("* local inverter of HYS: nh drives the hysteresis part of the held taps' MIMs")
    w(mos("iph", "nh", "HYS", "VDD", "VDD", "pfet_g5v0d10v5", W_INV_P, L_INV,
          "static inverter, drives about 0.2 pF of MIM; it follows VDD within a few ns"))
    w(mos("inh", "nh", "HYS", "VSS", "VSS", "nfet_g5v0d10v5", W_INV_N, L_INV,
          "static inverter pull-down"))
    w("")
    w("* string, unit k from VSS upwards (one width and length: ratios are unit counts)")
    for k in range(1, n + 1):
        if k <= N_HYS:
            part = f"R_HYS {k}/{N_HYS}"
        elif k <= b[31]:
            part = f"R_BOT {k - N_HYS}/{b[31] - N_HYS}"
        elif k <= b[0]:
            part = f"trim {k - b[31]}/{b[0] - b[31]}"
        else:
            part = f"R_TOP {k - b[0]}/{n - b[0]}"
        w(f"xr{k} {node(k - 1, tapnode)} {node(k, tapnode)} VSS sky130_fd_pr__res_high_po"
          f" w={W_UNIT} l={L_UNIT} ; {part}, unit segment ({r_u:.0f} ohm)")
    w("")
    w("* hysteresis switch: shorts R_HYS while HYS = 1")
    w(mos("sw", "hb", "HYS", "VSS", "VSS", "nfet_g5v0d10v5", W_SW, L_SW,
          "R_on under 5% of R_HYS (23 kohm) at VDD 2.3 V, ss, -40 C"))
    w("")
    w("* tap mux: binary tree of native pass devices; level k decodes code bit k")
    w("* gate of branch bit=1: TRIMk (bits 0..3) or its complement (bit 4, inverted pin)")
    prev = [f"tap{c:02d}" for c in range(32)]
    for lvl in range(5):
        nxt = ([f"m{lvl + 1}_{j}" for j in range(len(prev) // 2)] if lvl < 4 else ["TAP"])
        g1 = f"nt{lvl}" if lvl == 4 else f"TRIM{lvl}"
        g0 = f"TRIM{lvl}" if lvl == 4 else f"nt{lvl}"
        for j, dst in enumerate(nxt):
            for bit in (0, 1):
                src = prev[2 * j + bit]
                w(mos(f"m{lvl}_{2 * j + bit}", src, g1 if bit else g0, dst, "VSS",
                      "nfet_05v0_nvt", W_MUX, L_MUX,
                      f"level {lvl}, bit {lvl} = {bit}: native, about 3 kohm on at VGS 1.2 V"
                      " (5 in series charge TAP in ~4 ns); off at VGS -1.1 V"))
        prev = nxt
    w("")
    w("* compensation MIMs (pieces repeated; values nominal)")
    for name, top, bot, cval, reason in capacitors():
        count, side = mim_pieces(cval)
        for i in range(count):
            w(f"xc{name}{i} {top} {bot} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"
              f" ; {reason} ({mim_value(count, side) * 1e12:.3f} pF in {count})")
    w(".ends divider")
    return "\n".join(out) + "\n"


def table():
    b = taps()
    lines = [
        "# divider ratio table: GENERATED by cells/divider.py -- do not edit by hand.",
        "# Run `python3 cells/divider.py` to rewrite it together with cells/divider.spice.",
        f"# code = tap index 0..31 (0: top tap, largest ratio, {VREF_NOM * N_UNITS / b[0]:.3f} V;"
        f" 31: {VREF_NOM * N_UNITS / b[31]:.3f} V at VREF = {VREF_NOM} V).",
        "# pins = TRIM4..TRIM0 = code XOR 0b10000 (bit 4 inverted): all-zero pins select code 16.",
        "# r_fall = R_below/R_total with the hysteresis switch open; r_rise with R_HYS shorted.",
        f"# units: total {N_UNITS}, R_HYS {N_HYS}; falling threshold = VREF / r_fall,"
        " rising threshold = VREF / r_rise.",
        "code,pins,r_fall,r_rise",
    ]
    for c, p, rf, rr in ratios():
        lines.append(f"{c},{p},{rf:.9f},{rr:.9f}")
    return "\n".join(lines) + "\n"


def package(path=CSV_OUT):
    """logic/trim_table_pkg.sv: the trim search's LOW_TOP, read from the ratio table at path."""
    r_fall, r_rise = trim.load_ratios(path)
    low_top = trim.low_top(path)
    r0 = r_rise[trim.CODE_SAFE]
    lines = [
        "// Trim search constants from the divider",
        "// GENERATED by cells/divider.py from kudmon/divider_ratios.csv -- do not edit by hand;"
        " run `python3 cells/divider.py`.",
        "package trim_table_pkg;",
        "",
        "  // codes tried upward first, 0..LOW_TOP",
        f"  // Code 0's rising threshold, VREF / {r0:.9f}, lies above code {low_top - 1}'s falling one,",
        f"  // VREF / {r_fall[low_top - 1]:.9f}, so code 0 cannot clear a BAD when the answer is"
        f" {low_top} or less.",
        f"  localparam int LOW_TOP = {low_top};",
        "",
        "endpackage",
    ]
    return "\n".join(lines) + "\n"


def main():
    SPICE_OUT.write_text(netlist())
    CSV_OUT.write_text(table())
    PKG_OUT.write_text(package(CSV_OUT))
    caps = capacitors()
    area = sum(mim_pieces(c)[0] * mim_pieces(c)[1] ** 2 for _, _, _, c, _ in caps)
    print(f"wrote {SPICE_OUT.relative_to(ROOT)}, {CSV_OUT.relative_to(ROOT)} and "
          f"{PKG_OUT.relative_to(ROOT)} (LOW_TOP = {trim.low_top(CSV_OUT)}); "
          f"MIM {sum(c for *_, c, _ in caps) * 1e12:.2f} pF, {area:.0f} um^2 drawn")


if __name__ == "__main__":
    main()
