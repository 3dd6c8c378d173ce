#!/usr/bin/env python3
"""Generator of the kudmon divider: cells/divider.spice and kudmon/divider_ratios.csv.

One set of constants below (unit segment, counts, mux and switch sizes,
capacitors) writes both files, so the netlist and the ratio table that
kudmon/trim.py reads cannot disagree.  `python3 cells/divider.py` rewrites
both; the output is deterministic.

The divider is a string of N_UNITS identical res_high_po segments from VDD
to VSS.  Counted from VSS: R_HYS (N_HYS units, shorted by an nfet switch
while HYS = 1), R_BOT, the trim section with 32 taps, R_TOP.

Code c = 0..31 is the TAP INDEX: code 0 is the top tap (largest ratio,
falling threshold 2.255 V), code 31 the bottom tap (2.707 V), code 16 gives
VREF / r = 2.500 V at VREF = 1.2 V.  The trim therefore corrects VREF from
-9.8 % to +8.3 % of 1.2 V.  Falling threshold
V_th(c) = VREF / r_fall(c), r_fall(c) = R_below(c) / R_total (switch open);
r_rise(c) has R_HYS shorted.  The trim pins carry bit 4 inverted:
pins TRIM4..TRIM0 = c XOR 0b10000, so pins that read all zeros select the
nominal code 16, not an end of the range.

Trim steps: 4 units a step from code 0 to 16 and 3 units a step from 16
to 31, the largest whole count that keeps each threshold step at or under
17 mV at VREF = 1.2 V (steps 12.8..16.9 mV; a 4-unit step above 2.50 V
would exceed 17 mV).  Constant-ratio steps would
grow from 13 mV to 20 mV towards 2.75 V.  A finer unit (near-equal 16 mV
steps) needs about 2000 units of 550 ohm, which only a wide segment can
make, with four times the stray capacitance to compensate.

Speed (compensated divider): taps 0, 16 and 31 (the ends and the middle of
the trim section) are each held by a MIM pair, one capacitor to VDD and one
to VSS, split in the ratio of the resistances they shunt, so these nodes
follow a VDD step at once.  The pairs are corrected for the estimated stray
capacitance that the string, the mux and the hysteresis switch hang on the
nodes; a MIM from TAP to VDD does the same for the comparator's input load
at code 16.  The taps between are resistive (two sections of about 50 kohm).
Shorting R_HYS moves the resistive ratio only: TAP takes its hysteresis
step with the string's slow time constant (a few us, benches/blocks/divider_hys.sp).
"""
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE_OUT = ROOT / "cells" / "divider.spice"
CSV_OUT = ROOT / "kudmon" / "divider_ratios.csv"

# ---- design constants -------------------------------------------------------
VREF_NOM = 1.2          # V, nominal reference for the threshold arithmetic
V_NOMINAL = 2.50        # V, falling threshold at the nominal code
CODE_NOMINAL = 16
N_UNITS = 1225          # multiple of 25, so that code 16 is exactly 0.48 of the string
N_HYS = 26              # 26/1225 = 2.122 % of R_total (DR1: 2.12 %)
STEPS = [4] * 16 + [3] * 15   # units between tap c and tap c+1, c = 0..30
STEP_MAX_MV = 17.0      # largest threshold step allowed at VREF_NOM

W_UNIT, L_UNIT = 0.69, 0.79   # um; about 898 ohm a unit (409 head + 489 body), 1.10 Mohm in all
W_MUX, L_MUX = 4.0, 0.9       # native pass device: about 3 kohm on at VDD 2.3 V (5 in series: 14 kohm x 0.3 pF at TAP)
W_SW, L_SW = 10.0, 1.0        # hysteresis switch
W_INV_P, W_INV_N, L_INV = 1.0, 0.5, 0.5   # local inverters (static gate drive)

HELD_TAPS = {0: 6.0e-12, 16: 3.0e-12, 31: 6.0e-12}
# F, total MIM pair on each held tap (ends and middle of the trim section); the
# ends are larger since they also take the load's imbalance at codes far from 16
C_LOAD = 0.15e-12       # F, comparator input on TAP (the plan's figure)
MIM_PIECE_MAX = 1.0e-12 # F, largest single MIM piece; larger values are repeated pieces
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
    for c in range(31):
        step = VREF_NOM * N_UNITS * (1 / b[c + 1] - 1 / b[c]) * 1e3
        assert 0 < step <= STEP_MAX_MV, (c, step)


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


def strays(code=CODE_NOMINAL):
    """Charge (C per volt of a VDD step) that each held tap must supply, and TAP's strays.

    Every string node carries one unit's poly stray (half from each side); a
    stray between two held nodes (or a held node and VDD or VSS) is fed by
    the two in proportion to its distance from the other one.  Mux nodes
    count at the tap they connect to; a stray to VDD feeds charge in
    (negative).  The hysteresis node adds the switch junction and its
    overlap to HYS (= VSS).  TAP and the mux nodes of the selected path, a
    cluster that settles through the pass devices in a few ns, are balanced
    by the MIM at TAP.
    Returns ({held code: q}, (to_vss, to_vdd) of TAP and its path, r of the code).
    """
    n, b = N_UNITS, taps()
    c_unit = POLY_CA * weff_unit() * (L_UNIT + 2.08)
    ends = [(n, None)] + [(b[c], c) for c in sorted(HELD_TAPS)] + [(0, None)]
    q = {c: 0.0 for c in HELD_TAPS}

    def feed(k, charge):
        for (k_hi, c_hi), (k_lo, c_lo) in zip(ends, ends[1:]):
            if k_lo <= k <= k_hi:
                if c_hi is not None:
                    q[c_hi] += charge * (k - k_lo) / (k_hi - k_lo)
                if c_lo is not None:
                    q[c_lo] += charge * (k_hi - k) / (k_hi - k_lo)
                return

    for k in range(1, n):
        c = c_unit
        if k == N_HYS:
            c += junction(W_SW) + CGSO_HV * W_SW
        feed(k, c * k / n)
    mux = mux_strays(code)
    g_tap = d_tap = 0.0
    for node, (g, d) in mux.items():
        t = code if node == "TAP" else tap_of(node, code)
        if node == "TAP" or (node.startswith("m") and t == code):
            g_tap, d_tap = g_tap + g, d_tap + d    # TAP and its path: balanced at TAP
            continue
        k = b[t]
        v = k / n
        feed(k, g * v - d * (1 - v))
    return q, (g_tap, d_tap), b[code] / n


def mim_pieces(c_farad):
    """Split a capacitance into equal square MIM pieces on the grid: (count, side)."""
    count = max(1, math.ceil(c_farad / MIM_PIECE_MAX - 1e-9))
    side = math.sqrt(c_farad / count / MIM_CA) - MIM_DW
    side = round(side / GRID) * GRID
    return count, side


def mim_value(count, side):
    return count * MIM_CA * (side + MIM_DW) ** 2


def capacitors():
    """(name, top, bottom, farad, reason) for each MIM of the divider."""
    n, b = N_UNITS, taps()
    q, (g_tap, d_tap), r16 = strays()
    caps = []
    for c in HELD_TAPS:
        v = b[c] / n
        # held node: C_up (1 - v) = C_down v + q, with C_up + C_down = C_node
        c_node = HELD_TAPS[c]
        caps.append((f"h{c:02d}v", "VDD", f"tap{c:02d}", c_node * v + q[c],
                     f"tap {c} to VDD: shunts the string above; holds tap {c} at {v:.4f} of a VDD step"))
        caps.append((f"h{c:02d}s", f"tap{c:02d}", "VSS", c_node * (1 - v) - q[c],
                     f"tap {c} to VSS: shunts the string below, less the strays that tap {c} feeds"))
    caps.append(("av", "VDD", "TAP", (C_LOAD + g_tap) * r16 / (1 - r16) - d_tap,
                 "TAP to VDD: balances the comparator input and TAP's strays at code 16"))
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
    w("* divider: kudmon tapped divider, native tap mux, hysteresis switch, compensation MIMs")
    w("* GENERATED by cells/divider.py -- do not edit by hand; run `python3 cells/divider.py`.")
    v0, v31 = VREF_NOM * n / b[0], VREF_NOM * n / b[31]
    w(f"* Code c = 0..31 is the tap index: code 0 is the top tap (falling threshold {v0:.3f} V),")
    w(f"* code 31 the bottom tap ({v31:.3f} V), code 16 gives 2.500 V at VREF = {VREF_NOM} V.")
    w("* Pins TRIM4..TRIM0 = c XOR 0b10000 (bit 4 inverted here): all-zero pins select code 16.")
    w("* HYS = 1 (the comparator's BAD) shorts R_HYS. The ratio table is kudmon/divider_ratios.csv.")
    w(f"* String: {n} units of res_high_po w={W_UNIT} l={L_UNIT} (about {r_u:.0f} ohm each,"
      f" {n * r_u / 1e6:.3f} Mohm in all, {3.3 / (n * r_u) * 1e6:.2f} uA at 3.3 V);")
    w(f"* R_HYS {N_HYS}, R_BOT {b[31] - N_HYS}, trim {b[0] - b[31]} (steps of"
      f" 4 units above code 16, 3 below), R_TOP {n - b[0]} units.")
    w(".subckt divider VDD VSS TAP HYS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0")
    w("")
    w("* local inverters: the complement of each trim pin (VDD domain, static)")
    for k in range(5):
        w(mos(f"ip{k}", f"nt{k}", f"TRIM{k}", "VDD", "VDD", "pfet_g5v0d10v5", W_INV_P, L_INV,
              "static inverter, drives at most 16 native gates"))
        w(mos(f"in{k}", f"nt{k}", f"TRIM{k}", "VSS", "VSS", "nfet_g5v0d10v5", W_INV_N, L_INV,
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


def main():
    SPICE_OUT.write_text(netlist())
    CSV_OUT.write_text(table())
    caps = capacitors()
    area = sum(mim_pieces(c)[0] * mim_pieces(c)[1] ** 2 for _, _, _, c, _ in caps)
    print(f"wrote {SPICE_OUT.relative_to(ROOT)} and {CSV_OUT.relative_to(ROOT)}; "
          f"MIM {sum(c for *_, c, _ in caps) * 1e12:.2f} pF, {area:.0f} um^2 drawn")


if __name__ == "__main__":
    main()
