"""ref_core layout (klayout.db)."""
import argparse
import math
import os
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Device table. Devices, sizes and nets come from the netlist's instance lines;
# the entries below say how each kind is drawn and in which row. A MOS whose
# drain meets only the source of one other MOS of its model and width is drawn
# stacked on it: one strip, the node between the gates plain diffusion, no wire.
# ---------------------------------------------------------------------------
NETLIST = ROOT / "cells" / "ref_core.spice"
CELL = "ref_core"
VDD, VSS = "vdd", "vss"

# widest finger of each MOS model (um): a wider device gets more fingers
FINGER_W = {
    "sky130_fd_pr__pfet_g5v0d10v5": 4.0,
    "sky130_fd_pr__nfet_05v0_nvt": 10.0,
    "sky130_fd_pr__nfet_g5v0d10v5": 2.0,
}

# rows from bottom to top: (row, test on a device); the first match wins.
# The MIMs lie over the resistor groups that hold their plates' nets.
ROWS = [
    ("res", lambda d: d.kind in ("res", "pnp", "mim")),
    ("nbias", lambda d: d.model == "sky130_fd_pr__nfet_g5v0d10v5"),
    ("native", lambda d: d.model == "sky130_fd_pr__nfet_05v0_nvt"),
    ("mirror", lambda d: d.model == "sky130_fd_pr__pfet_g5v0d10v5"),
]

# matched sets: split into single fingers and placed in common centroid
MATCHED = {
    "native": [("xm1", "xm2")],
}
# rows whose units are all placed in common centroid, one group per drain net
CENTROID_ROWS = {"mirror", "nbias"}
# dummy devices at each end of a row or matched set (all terminals on a rail)
DUMMIES = {"mirror": 1, "native": 1, "nbias": 1, "res": 2}
# nets kept off VSS: their trunks flank VDD's, and they and their tracks lie
# over an n-well on VDD (a supply step must move the mirror's gate lines with VDD)
QUIET = ("pg", "pc")
# the first tracks of every channel, nearest the pins: the quiet nets, VDD, then
# nd (bootstrapped to VDD anyway), so that no sensitive net runs beside VDD
FIRST_TRACKS = QUIET + ("vdd", "nd")

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype) and rules of the kit (um)
# ---------------------------------------------------------------------------
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "boundary": (235, 4),
}
SD = 0.36          # source/drain strip: gate gap 0.095, licon 0.17, gap 0.095
GAP = 0.25         # plain diffusion between the two gates of a stack (poly.7)
CUT = 0.17         # licon and mcon
MX = 0.6           # cell side to diffusion
TAP = (0.4, 0.85)  # tap strip along the bottom of every MOS cell (latch-up: LU.2, LU.3)
Y0 = 1.35          # cell bottom to diffusion
STRIP = 0.32       # met1 strips and stubs, met2 tracks (via1 0.15 + 2 x 0.085)
TRACK = 0.7        # track pitch
CH_MARGIN = 1.0    # channel edge to the nearest track centre
TRUNK = 0.9        # trunk pitch, left of the rows
WRAP = 210.0       # widest row of transistors (each in one piece), or the resistor row if wider
HEAD = 2.08        # poly resistor head beyond the body: licon slot 2.0 + 0.08
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params
        self.w = float(params.get("w", 0))
        self.l = float(params.get("l", 0))
        self.gates = None                            # [(length, net), ...] of a stack, source first
        if "pfet" in model or "nfet" in model:
            self.kind = "mos"
        elif "res_high_po" in model:
            self.kind = "res"
        elif "cap_mim" in model:
            self.kind = "mim"
        elif "pnp" in model:
            self.kind = "pnp"
        else:
            raise SystemExit(f"ref_core.py: {name}: no drawing for model {model}")


def read_netlist(path):
    """The instances of CELL and its ports, nets in lower case."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    m = re.search(rf"^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not m:
        raise SystemExit(f"ref_core.py: no subcircuit {CELL} in {path}")
    ports = {n.lower(): n for n in m.group(1).split()}
    devices, skipped = [], []
    for line in m.group(2).splitlines():
        line = line.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line[0] != "x":
            skipped.append(line.split()[0])
            continue
        words = [w for w in line.split() if "=" not in w]
        params = dict(w.split("=") for w in line.split() if "=" in w)
        devices.append(Device(words[0], words[1:-1], words[-1], params))
    if skipped:
        print(f"ref_core.py: not drawn (no device of the kit): {' '.join(skipped)}")
    return ports, devices


def stack_pairs(devices):
    """Join each MOS whose drain meets only the source of one other MOS of its model
    and width into one stacked device: one strip, the node between them plain diffusion."""
    uses = {}
    for d in devices:
        for net in d.nets[:3] if d.kind == "mos" else d.nets:
            uses.setdefault(net, []).append(d)
    out, joined = [], {}
    for d in devices:
        if d.kind != "mos" or d.name in joined:
            continue
        x = d.nets[0]
        users = [u for u in uses.get(x, []) if u is not d]
        k = users[0] if len(users) == 1 else None
        if (k is None or x in (VDD, VSS) or k.kind != "mos" or k.model != d.model
                or k.w != d.w or k.nets[2] != x or k.nets[3] != d.nets[3] or uses[x].count(d) != 1):
            continue
        s = Device(f"{d.name}_{k.name}", [k.nets[0], d.nets[1], d.nets[2], d.nets[3]], d.model,
                   {"w": d.w, "l": d.l + GAP + k.l})
        s.gates = [(d.l, d.nets[1]), (k.l, k.nets[1])]
        joined[d.name] = joined[k.name] = s
    for d in devices:
        s = joined.get(d.name)
        if s is None:
            out.append(d)
        elif s not in out:
            out.append(s)
    return out


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
class Cell:
    """A drawn cell: its klayout cell, width, height and pins [(x, net, side)]."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.width = self.height = 0.0
        self.pins = []
        self.over = None                             # x over its group's start: drawn over the group
        self.pch = False                             # a PMOS cell, wholly in an n-well on VDD

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*L[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """An array of square cuts centred in a box."""
        for cx in centres(x1, x2, size, space):
            for cy in centres(y1, y2, size, space):
                self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def centres(a, b, size, space):
    n = max(1, int((b - a - size) / (size + space) + 1e-9) + 1)
    span = n * size + (n - 1) * space
    start = (a + b - span) / 2 + size / 2
    return [round((start + i * (size + space)) * 200) / 200 for i in range(n)]


def snap(v):
    return round(v * 200) / 200


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
def gate_head(c, gx, bar1, bar2, top, net):
    """A gate's contact head above the diffusion, up to its met1 pin."""
    c.box("licon", gx - 0.085, bar1 + 0.1, gx + 0.085, bar1 + 0.27)
    c.box("npc", gx - 0.185, bar1, gx + 0.185, bar2)
    c.box("li", gx - 0.085, bar1, gx + 0.085, bar2)
    c.box("mcon", gx - 0.085, bar1 + 0.1, gx + 0.085, bar1 + 0.27)
    c.box("met1", gx - STRIP / 2, bar1 + 0.04, gx + STRIP / 2, top)
    c.pins.append((gx, net, "N"))


def sd_contact(c, x, yd2, top, net):
    """A source or drain strip's contacts, li and met1 up to its pin."""
    lc1, lc2 = Y0 + 0.06, yd2 - 0.06
    if lc2 - lc1 < CUT:
        lc1, lc2 = (Y0 + yd2 - CUT) / 2, (Y0 + yd2 + CUT) / 2
    c.cuts("licon", x - CUT / 2, lc1, x + CUT / 2, lc2, CUT, 0.17)
    ys = centres(lc1, lc2, CUT, 0.17)
    l1, l2 = ys[0] - CUT / 2 - 0.1, ys[-1] + CUT / 2 + 0.1
    c.box("li", x - CUT / 2, l1, x + CUT / 2, l2)
    c.cuts("mcon", x - CUT / 2, l1 + 0.02, x + CUT / 2, l2 - 0.02, CUT, 0.19)
    c.box("met1", x - STRIP / 2, l1 - 0.05, x + STRIP / 2, top)
    c.pins.append((x, net, "N"))


def mos_wells(c, pch, model, top, xd2, yd2):
    """Tap strip, implants, thick-oxide marker and well of a MOS cell."""
    tap_strip(c, pch, 0, c.width)
    c.box("psdm" if pch else "nsdm", 0, TAP[1] + 0.25, c.width, yd2 + 0.125)
    c.box("hvi", 0, 0, c.width, top)
    c.pch = pch
    if pch:
        c.box("nwell", 0, 0, c.width, top)
    else:
        c.box("hvntm", MX - 0.185, Y0 - 0.185, xd2 + 0.185, yd2 + 0.185)
    if "nvt" in model:
        c.box("lvtn", 0, Y0 - 0.18, c.width, yd2 + 0.18)
    return c


def mos_cell(layout, name, model, nf, fw, length, nets):
    """nf fingers of fw x length; nets: (d, g, s); pins leave at the top."""
    d, g, s = nets
    c = Cell(layout, name)
    pch = "pfet" in model
    xd2 = MX + nf * length + (nf + 1) * SD
    yd2 = Y0 + fw
    c.box("diff", MX, Y0, xd2, yd2)
    bar1 = yd2 + 0.35
    bar2 = bar1 + 0.37
    gx = xd2 + 0.5                                   # gate contact centre
    top = bar2 + 0.4
    c.width, c.height = snap(gx + 0.5 + MX / 2), snap(top)
    for i in range(nf):
        x = MX + SD + i * (length + SD)
        c.box("poly", x, Y0 - 0.23, x + length, bar2)
    c.box("poly", MX + SD, bar1, gx + 0.165, bar2)
    gate_head(c, gx, bar1, bar2, top, g)
    for i in range(nf + 1):
        x = MX + SD / 2 + i * (length + SD)
        sd_contact(c, x, yd2, top, s if i % 2 == 0 else d)
    return mos_wells(c, pch, model, top, xd2, yd2)


def stack_cell(layout, name, model, fw, gates, nets, tie=None):
    """Stacked MOS: source | gate | plain diffusion | gate | drain; gate heads above; nets: (d, s).
    tie: a contact on that net between the gates (a dummy, which LVS then drops as shorted)."""
    d, s = nets
    c = Cell(layout, name)
    pch = "pfet" in model
    spans, x = [], MX + SD
    for k, (length, net) in enumerate(gates):
        x += (SD if tie else GAP) if k else 0.0
        spans.append((x, x + length, net))
        x += length
    xd2 = x + SD
    yd2 = Y0 + fw
    c.box("diff", MX, Y0, xd2, yd2)
    bar1 = yd2 + 0.35
    bar2 = bar1 + 0.37
    top = bar2 + 0.4
    c.width, c.height = snap(xd2 + MX), snap(top)
    # gates, each with its own head
    for x1, x2, net in spans:
        gx = snap((x1 + x2) / 2)
        c.box("poly", x1, Y0 - 0.23, x2, bar2)
        gate_head(c, gx, bar1, bar2, top, net)
    # source and drain contacts only
    contacts = [(MX + SD / 2, s), (xd2 - SD / 2, d)]
    if tie:
        contacts += [(x1 - SD / 2, tie) for x1, _, _ in spans[1:]]
    for x, net in contacts:
        sd_contact(c, x, yd2, top, net)
    c.pins.sort()
    return mos_wells(c, pch, model, top, xd2, yd2)


def tap_strip(c, pch, x1, x2):
    """The tap strip: n+ in the n-well under PMOS, p+ under NMOS, joined by li from cell to cell."""
    c.box("tap", x1, TAP[0], x2, TAP[1])
    yc = (TAP[0] + TAP[1]) / 2
    c.cuts("licon", x1 + 0.1, yc - CUT / 2, x2 - 0.1, yc + CUT / 2, CUT, 0.6)
    c.box("li", x1, yc - CUT / 2, x2, yc + CUT / 2)
    c.box("nsdm" if pch else "psdm", max(0, x1 - 0.25), 0, min(c.width, x2 + 0.25), TAP[1] + 0.25)


def tap_cell(layout, name, pch, net, left):
    """The end of a row's tap strip, with the pin of its rail."""
    c = Cell(layout, name)
    c.width = 2.0
    top = Y0 + 2.0
    c.height = top
    x1, x2 = (MX, c.width) if left else (0, c.width - MX)
    tap_strip(c, pch, x1, x2)
    xc = 1.0
    yc = (TAP[0] + TAP[1]) / 2
    c.box("mcon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
    c.box("met1", xc - STRIP / 2, yc - CUT / 2 - 0.06, xc + STRIP / 2, top)
    c.box("hvi", 0, 0, c.width, top)
    c.pch = pch
    if pch:
        c.box("nwell", x1 - 0.4 if left else 0, 0, c.width if left else x2 + 0.4, top)
    c.pins.append((xc, net, "N"))
    return c


def well_tap_cell(layout, name, net, height):
    """N-taps for resistors in an n-well, every 40 um of its height, pin at the top."""
    c = Cell(layout, name)
    c.width, c.height = 3.0, snap(height)
    for y in [0.6 + 40.0 * k for k in range(int((height - 2.0) / 40.0) + 1)]:
        c.box("tap", 1.2, y, 1.8, y + 1.4)
        c.cuts("licon", 1.415, y + 0.15, 1.585, y + 1.25, CUT, 0.17)
        c.box("li", 1.415, y + 0.1, 1.585, y + 1.3)
        c.cuts("mcon", 1.415, y + 0.15, 1.585, y + 1.25, CUT, 0.19)
        c.box("nsdm", 1.0, y - 0.2, 2.0, y + 1.6)
    c.box("met1", 1.5 - STRIP / 2, 0.65, 1.5 + STRIP / 2, c.height)
    c.box("nwell", 0, 0, c.width, c.height)
    c.box("hvi", 0, 0, c.width, c.height)
    c.pins.append((1.5, net, "N"))
    return c


def res_cell(layout, name, w, length, top_net, bottom_net, well=False):
    """One res_high_po segment standing upright: heads at the top and bottom."""
    c = Cell(layout, name)
    gap = 0.6
    x1 = gap / 2 + max(0.0, (STRIP - w) / 2)
    x2, xc = x1 + w, x1 + w / 2
    y1 = 0.6
    b1, b2 = y1 + HEAD, y1 + HEAD + length
    y2 = b2 + HEAD
    c.width, c.height = snap(x2 + x1), snap(y2 + 0.6)
    c.box("poly", x1, y1, x2, y2)
    c.box("polyres", x1, b1, x2, b2)
    slots = [xc] if w < 1.0 else [xc - (w / 2 - 0.35), xc + (w / 2 - 0.35)]
    for h1, h2, net, pin_y, side in ((y1 + 0.08, b1, bottom_net, 0.0, "S"),
                                     (b2, y2 - 0.08, top_net, c.height, "N")):
        for sx in slots:
            c.box("licon", sx - 0.095, h1, sx + 0.095, h2)
            c.cuts("mcon", sx - CUT / 2, h1, sx + CUT / 2, h2, CUT, 0.19)
        c.box("li", x1, h1 - 0.08, x2, h2 + 0.08)
        m1, m2 = min(slots) - STRIP / 2, max(slots) + STRIP / 2
        c.box("met1", m1, h1 - 0.03, m2, h2 + 0.03)
        c.box("met1", xc - STRIP / 2, min(h1, pin_y), xc + STRIP / 2, max(h2, pin_y))
        c.pins.append((xc, net, side))
    for layer in ("rpm", "psdm", "npc") + (("nwell", "hvi") if well else ()):
        c.box(layer, 0, 0, c.width, c.height)
    return c


def mim_over_cell(layout, name, w, length, top_net, bottom_net):
    """cap_mim_m3_1 drawn over a resistor group: each plate leaves upwards on a met3 strap."""
    c = Cell(layout, name)
    isl = (0.5, 0.5, 1.7, 1.7)                       # met3 island under the top plate's via3
    cx1 = isl[2] + 1.6                               # capm left edge
    cy1 = 0.5 + 0.2
    cx2, cy2 = cx1 + w, cy1 + length
    c.box("capm", cx1, cy1, cx2, cy2)
    c.box("met3", cx1 - 0.2, cy1 - 0.2, cx2 + 2.2, cy2 + 0.2)   # bottom plate, strap at the right
    c.box("met4", cx1 + 0.2, cy1 + 0.2, cx2 - 0.2, cy2 - 0.2)
    c.cuts("via3", cx1 + 0.4, cy1 + 0.4, cx2 - 0.4, cy2 - 0.4, 0.2, 0.2)
    c.box("met4", isl[0], isl[1], cx1 + 0.6, isl[3])
    c.box("met3", *isl)
    c.box("via3", isl[0] + 0.1, isl[1] + 0.65, isl[0] + 0.3, isl[1] + 0.85)
    top = cy2 + 1.5
    c.width, c.height = snap(cx2 + 3.7), snap(top)
    # top plate: a strap up from its island
    px = snap((isl[0] + isl[2]) / 2)
    c.box("met3", px - 0.4, isl[1], px + 0.4, top)
    c.pins.append((px, top_net, "M3"))
    # bottom plate: a strap up from its right edge
    bx = cx2 + 1.3
    c.box("met3", bx - 0.4, cy2, bx + 0.4, top)
    c.pins.append((bx, bottom_net, "M3"))
    return c


def pnp_cell(layout, name, kit, collector, base, emitter):
    """The kit's fixed PNP with its collector ring (guard ring) and base tied by li."""
    if collector != base:
        raise SystemExit("ref_core.py: the PNP's base and collector are drawn tied")
    c = Cell(layout, name)
    off = 2.0
    kit_cell = layout.cell(kit)
    c.cell.insert(db.DCellInstArray(kit_cell.cell_index(), db.DTrans(off, off)))
    size = 6.7
    c.width, c.height = snap(size + 2 * off), snap(size + 2 * off)
    # base ring (n-tap, li 0.945..) to collector ring (li 0.13..) on the right side
    c.box("li", off + 5.6, off + 3.0, off + 6.45, off + 3.7)
    # collector contact at the bottom of its ring; pins leave at the bottom
    cx = off + 5.2
    c.box("mcon", cx - 0.085, off + 0.3, cx + 0.085, off + 0.47)
    c.box("met1", cx - STRIP / 2, 0, cx + STRIP / 2, off + 0.53)
    c.pins.append((cx, collector, "S"))
    ex = off + 3.35
    c.box("met1", ex - STRIP / 2, 0, ex + STRIP / 2, off + 2.5)
    c.pins.append((ex, emitter, "S"))
    return c


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
def spread(groups):
    """Interleave {key: count} evenly: each key's units spread over the sequence."""
    total = sum(groups.values())
    slots = []
    for key, n in groups.items():
        slots += [((i + 0.5) / n, key) for i in range(n)]
    return [key for _, key in sorted(slots, key=lambda s: (s[0], str(s[1])))][:total]


def centroid(groups):
    """Common-centroid order of {key: count}: half, the odd units, the half mirrored."""
    half = {k: n // 2 for k, n in groups.items() if n // 2}
    left = spread(half) if half else []
    middle = [k for k, n in groups.items() if n % 2]
    return left + middle + left[::-1]


def mos_units(row, devices):
    """(device, nf, finger width) per drawn cell of one row, in order, and the cells
    that stand beside the row's array (devices of a stacked row that are no stack)."""
    units, taken = [], set()
    for group in MATCHED.get(row, []):
        members = [d for d in devices if d.name in group]
        fingers = {d.name: math.ceil(d.w / FINGER_W[d.model] - 1e-9) for d in members}
        order = centroid(fingers)
        for name in order:
            d = next(x for x in members if x.name == name)
            units.append((d, 1, d.w / fingers[name]))
        taken |= set(group)
    rest = [d for d in devices if d.name not in taken]
    extras = []
    if any(d.gates for d in rest):
        extras = [d for d in rest if not d.gates]
        rest = [d for d in rest if d.gates]
    if row in CENTROID_ROWS:
        by_drain = {}
        for d in rest:
            by_drain.setdefault(d.nets[0], []).append(d)
        order = centroid({k: len(v) for k, v in by_drain.items()})
        rest = [by_drain[key].pop(0) for key in order]
    def split(d):
        nf = math.ceil(d.w / FINGER_W[d.model] - 1e-9)
        return d, nf, d.w / nf
    return units + [split(d) for d in rest], [split(d) for d in extras]


def mos_width(nf, length):
    return snap(MX + nf * length + (nf + 1) * SD + 1.3)


def unit_width(d, nf):
    if d.gates:
        return snap(2 * MX + 2 * SD + d.l)
    return mos_width(nf, d.l)


def unit_cell(layout, name, d, nf, fw, nets=None):
    """The cell of one unit; nets None: a dummy with every terminal on nets' rail."""
    if d.gates:
        if nets is None:
            return stack_cell(layout, name, d.model, fw, [(length, rail_of(d)) for length, _ in d.gates],
                              (rail_of(d), rail_of(d)), tie=rail_of(d))
        return stack_cell(layout, name, d.model, fw, d.gates, (d.nets[0], d.nets[2]))
    if nets is None:
        nets = (rail_of(d),) * 3
    return mos_cell(layout, name, d.model, nf, fw, d.l, nets)


def rail_of(d):
    return VDD if "pfet" in d.model else VSS


def build_row(layout, row, devices, kit, wrap):
    """The rows of cells (left to right) that one entry of ROWS takes."""
    if row == "res":
        return [res_row(layout, devices, kit)]
    mos = [d for d in devices if d.kind == "mos"]
    pch = "pfet" in mos[0].model
    rail = VDD if pch else VSS
    for d in mos:
        if d.nets[3] != rail:
            raise SystemExit(f"ref_core.py: {d.name}'s bulk is {d.nets[3]}, drawn on {rail}")
    units, extras = mos_units(row, mos)
    # split a row wider than wrap into rows of equal width; a centroid order split
    # in two keeps its centroid (the second half mirrors the first)
    total = sum(unit_width(d, nf) for d, nf, _ in units)
    ends = 4.0 + 2 * DUMMIES.get(row, 0) * unit_width(units[0][0], 1)
    ends += sum(unit_width(d, nf) for d, nf, _ in extras)
    parts = max(1, math.ceil(total / (wrap - ends)))
    chunks, acc, cur = [], 0.0, []
    for u in units:
        cur.append(u)
        acc += unit_width(u[0], u[1])
        if acc >= total * (len(chunks) + 1) / parts - 1e-6 and len(chunks) < parts - 1:
            chunks.append(cur)
            cur = []
    chunks.append(cur)
    chunks = [c for c in chunks if c]
    rows = []
    for j, chunk in enumerate(chunks):
        name = f"{row}{j}"
        cells = [tap_cell(layout, f"{name}_tap_l", pch, rail, True)]
        for end, (d, _, fw) in (("l", chunk[0]), ("r", chunk[-1])):
            cells += [unit_cell(layout, f"{name}_dummy_{end}{i}", d, 1, fw)
                      for i in range(DUMMIES.get(row, 0))]
            if end == "l":
                for k, (u, nf, ufw) in enumerate(chunk):
                    cells.append(unit_cell(layout, f"{u.name}_{name}_{k}", u, nf, ufw,
                                           (u.nets[0], u.nets[1], u.nets[2])))
        if j == len(chunks) - 1:
            for k, (u, nf, ufw) in enumerate(extras):
                cells.append(unit_cell(layout, f"{u.name}_{name}_x{k}", u, nf, ufw,
                                       (u.nets[0], u.nets[1], u.nets[2])))
        cells.append(tap_cell(layout, f"{name}_tap_r", pch, rail, False))
        rows.append(cells)
    return rows


def res_row(layout, devices, kit):
    """Resistor segments grouped by width, each group's chains interleaved, dummies at the ends."""
    res = [d for d in devices if d.kind == "res"]
    side = {}
    for d in res:                                    # each chain node on one side
        p, n = d.nets[0], d.nets[1]
        known = [x for x in (p, n) if x in side]
        if known:
            k = known[0]
            other = n if k == p else p
            d.top, d.bottom = (k, other) if side[k] == "N" else (other, k)
        else:
            d.top, d.bottom = p, n
        for net, s in ((d.top, "N"), (d.bottom, "S")):
            if net not in (VDD, VSS):
                side.setdefault(net, s)
    mims = [mim_over_cell(layout, f"{d.name}_cap", d.w, d.l, d.nets[0], d.nets[1])
            for d in devices if d.kind == "mim"]
    mim_nets = {id(m): {net for _, net, _ in m.pins} for m in mims}
    cells = []
    for w, bulk in sorted({(d.w, d.nets[2]) for d in res}):
        group = [d for d in res if (d.w, d.nets[2]) == (w, bulk)]
        well = bulk != VSS                           # segments in an n-well on their bulk net
        chains = {}
        for d in group:
            chains.setdefault(re.sub(r"\d+$", "", d.name), []).append(d)
        ref, tag = group[0], f"{w}_{bulk}".replace(".", "p")
        dummies = DUMMIES["res"]
        if well:
            cells.append(well_tap_cell(layout, f"rtap_{tag}_l", bulk, ref.l + 2 * HEAD + 1.2))
        cells += [res_cell(layout, f"rdummy_{tag}_l{i}", w, ref.l, bulk, bulk, well) for i in range(dummies)]
        for key in spread({k: len(v) for k, v in chains.items()}):
            d = chains[key].pop(0)
            cells.append(res_cell(layout, f"{d.name}_seg", d.w, d.l, d.top, d.bottom, well))
        cells += [res_cell(layout, f"rdummy_{tag}_r{i}", w, ref.l, bulk, bulk, well) for i in range(dummies)]
        if well:
            cells.append(well_tap_cell(layout, f"rtap_{tag}_r", bulk, ref.l + 2 * HEAD + 1.2))
        # MIMs that have a plate on the group's bulk lie over it, side by side
        start = max([i + 1 for i, c in enumerate(cells) if c is None] + [0])
        span = sum(c.width for c in cells[start:])
        over = [m for m in mims if bulk in mim_nets[id(m)]]
        while over and sum(m.width for m in over) > span:
            over.pop()
        x = (span - sum(m.width for m in over)) / 2
        for m in over:
            m.over, x = snap(x), x + m.width
            mims.remove(m)
        cells += over
        cells.append(None)                           # gap between groups
    for d in devices:
        if d.kind == "pnp":
            cells.append(pnp_cell(layout, f"{d.name}_pnp", kit, *d.nets))
    if mims:
        raise SystemExit(f"ref_core.py: no resistor group to hold {' '.join(m.cell.name for m in mims)}")
    return cells


# ---------------------------------------------------------------------------
# Routing: met1 stubs up (or down) from the pins, met2 tracks in the channel
# between rows, met1 trunks left of the rows for nets in more than one channel
# ---------------------------------------------------------------------------
def assign_tracks(spans, first=()):
    """Left-edge packing of {net: (x1, x2)}: {net: track index}. The nets in first
    take the first tracks, each its own, and one free track parts them from the rest."""
    ends, track = [], {}
    rank = {n: i for i, n in enumerate(first)}
    order = sorted(spans.items(), key=lambda s: (rank.get(s[0], len(rank)), s[1][0], s[0]))
    lead = [n for n, _ in order if n in rank]
    for net, (x1, x2) in order:
        if net in rank:
            track[net] = len(ends)
            ends.append(math.inf)
            if net == lead[-1] and len(lead) < len(order):
                ends.append(math.inf)                # the free track
            continue
        for t, end in enumerate(ends):
            if x1 > end + 1.0:
                ends[t], track[net] = x2, t
                break
        else:
            track[net] = len(ends)
            ends.append(x2)
    return track


def quiet_well(layout, top, rows, row_x, row_y, row_h, chan_pins, tracks, trunk_x, quiet, dy, shields):
    """N-well on VDD under the quiet nets' trunks (tapped to VDD's trunk between them)
    and under their tracks, closed against the VDD wells of the cells nearby."""
    nwell = layout.layer(*L["nwell"])
    ux = 1000.0

    def rbox(x1, y1, x2, y2):
        return db.Box(round(x1 * ux), round(y1 * ux), round(x2 * ux), round(y2 * ux))

    xs = [trunk_x[n] for n in quiet + [VDD]] + shields
    wx1, wx2 = min(xs) - 1.2, max(xs) + 1.2
    ys = [ty[n] for _, ty in tracks for n in quiet if n in ty]
    wy1, wy2 = min(ys) - 0.6, max(ys) + 0.6
    want = db.Region(rbox(wx1, wy1, wx2, wy2))
    for i, (spans, ty) in enumerate(tracks):
        for n in quiet:
            if n not in ty:
                continue
            # under the track, and from it to the row its pins leave
            want.insert(rbox(wx1, ty[n] - 0.6, spans[n][1] + 0.6, ty[n] + 0.6))
            for px, net, side, _, _ in chan_pins[i]:
                if net != n:
                    continue
                if side in ("N", "M3"):
                    want.insert(rbox(wx1, row_y[i - 1] + row_h[i - 1], px + 0.6, ty[n] + 0.6))
                else:
                    want.insert(rbox(wx1, ty[n] - 0.6, px + 0.6, row_y[i]))
    # a PMOS row's well a little below its cells: the gates' fringe reaches past the edge
    for r, (_, cells) in enumerate(rows):
        if all(c is not None and c.pch for c in cells):
            x2 = row_x[r][-1] + cells[-1].width
            want.insert(rbox(wx1, row_y[r] - 0.6, x2, row_y[r] + 1.0))
    # the VDD wells of the placed cells (the PNP's n-well is its base, on VSS)
    have = db.Region()
    for r, (_, cells) in enumerate(rows):
        for c, x in zip(cells, row_x[r]):
            if c is None or c.cell.name.endswith("_pnp"):
                continue
            shift = db.Trans(round(x * ux), round((row_y[r] + dy(r, c)) * ux))
            have.insert(db.Region(c.cell.begin_shapes_rec(nwell)).transformed(shift))
    closed = (want + have).merged().sized(650).sized(-650)
    add = ((closed & want.sized(1400)) + want).merged() - have
    top.shapes(nwell).insert(add)
    top.shapes(layout.layer(*L["hvi"])).insert(add)
    # n-taps under VDD's trunk, every 20 um
    x = trunk_x[VDD]
    vys = [ty[VDD] for _, ty in tracks if VDD in ty]
    y, y_end = max(wy1, min(vys)) + 0.6, min(wy2, max(vys)) - 0.6
    while y + 1.4 <= y_end:
        for layer, (x1, y1, x2, y2) in (("tap", (x - 0.3, y, x + 0.3, y + 1.4)),
                                        ("li", (x - 0.085, y + 0.1, x + 0.085, y + 1.3)),
                                        ("nsdm", (x - 0.5, y - 0.2, x + 0.5, y + 1.6))):
            top.shapes(layout.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))
        for layer, space in (("licon", 0.17), ("mcon", 0.19)):
            for cy in centres(y + 0.15, y + 1.25, CUT, space):
                top.shapes(layout.layer(*L[layer])).insert(
                    db.DBox(x - CUT / 2, cy - CUT / 2, x + CUT / 2, cy + CUT / 2))
        y += 20.0


def draw(netlist, out):
    ports, devices = read_netlist(netlist)
    devices = stack_pairs(devices)
    layout = db.Layout()
    layout.dbu = 0.001
    kit_path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PNP_GDS
    if any(d.kind == "pnp" for d in devices):
        kit = db.Layout()
        kit.read(str(kit_path))
        src = kit.cell(PNP_CELL)
        if src is None:
            raise SystemExit(f"ref_core.py: no cell {PNP_CELL} in {kit_path}")
        dst = layout.create_cell(PNP_CELL)
        dst.copy_tree(src)
    top = layout.create_cell(CELL)

    rows, placed, wrap = [], set(), WRAP
    for row, test in ROWS:
        mine = [d for d in devices if d.name not in placed and test(d)]
        placed |= {d.name for d in mine}
        if mine:
            rows += [(row, cells) for cells in build_row(layout, row, mine, PNP_CELL, wrap)]
            wrap = max([wrap] + [sum(3.0 if c is None else c.width for c in cells if c is None or c.over is None)
                                 for _, cells in rows])
    missing = [d.name for d in devices if d.name not in placed]
    if missing:
        raise SystemExit(f"ref_core.py: no row for {' '.join(missing)}")

    # channel i lies below row i

    row_x, row_h = [], []
    for row, cells in rows:
        x, xs, start = 0.0, [], 0.0
        for c in cells:
            if c is None:
                x += 3.0
                xs.append(None)
                start = x
            elif c.over is not None:
                xs.append(snap(start + c.over))
            else:
                xs.append(x)
                x = snap(x + c.width)
        row_x.append(xs)
        row_h.append(max(c.height for c in cells if c is not None and c.over is None))

    def dy(r, c):
        """An overlay's height in its row: its top 3 um below the row's top."""
        return snap(row_h[r] - c.height - 3.0) if c.over is not None else 0.0
    chan_pins = [[] for _ in range(len(rows) + 1)]
    for r, (row, cells) in enumerate(rows):
        for c, x in zip(cells, row_x[r]):
            if c is None:
                continue
            for px, net, side in c.pins:
                chan_pins[r + 1 if side in ("N", "M3") else r].append((snap(x + px), net, side, c, dy(r, c)))
    channels_of = {}
    for i, pins in enumerate(chan_pins):
        for _, net, _, _, _ in pins:
            channels_of.setdefault(net, set()).add(i)
    trunk_nets = sorted(n for n, ch in channels_of.items() if len(ch) > 1 or n in ports)
    # quiet nets nearest the rows, each between two VDD trunks (the outer two
    # are shields that VDD's tracks join); VSS outermost
    quiet = [n for n in QUIET if n in trunk_nets]
    if quiet and VDD not in trunk_nets:
        raise SystemExit("ref_core.py: quiet nets need VDD's trunk beside them")
    lead = [VDD + "#0"] + quiet[:1] + [VDD] + quiet[1:] + [VDD + "#1"] if quiet else []
    trunk_nets = lead + [n for n in trunk_nets if n not in lead and n != VSS] + [VSS] * (VSS in trunk_nets)
    trunk_x = {n: -2.0 - i * TRUNK for i, n in enumerate(trunk_nets)}
    shields = [trunk_x.pop(n) for n in lead if n.startswith(VDD + "#")]

    y, chan_y, row_y = 0.0, [], []
    tracks = []
    for i, pins in enumerate(chan_pins):
        spans = {}
        for px, net, _, _, _ in pins:
            a, b = spans.get(net, (px, px))
            spans[net] = (min(a, px), max(b, px))
        for net in spans:
            if net in trunk_x:
                spans[net] = (min([trunk_x[net]] + (shields if net == VDD else [])), spans[net][1])
        track = assign_tracks(spans, FIRST_TRACKS)
        n = max(track.values()) + 1 if track else 0
        height = 2 * CH_MARGIN + max(0, n - 1) * TRACK
        chan_y.append(y)
        tracks.append((spans, {net: y + CH_MARGIN + t * TRACK for net, t in track.items()}))
        y += height
        if i < len(rows):
            row_y.append(y)
            y += row_h[i]

    ly = {k: layout.layer(*v) for k, v in L.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(ly[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(x, y):
        box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    for r, (row, cells) in enumerate(rows):
        for c, x in zip(cells, row_x[r]):
            if c is not None:
                top.insert(db.DCellInstArray(c.cell.cell_index(), db.DTrans(x, row_y[r] + dy(r, c))))
    for i, pins in enumerate(chan_pins):
        spans, ty = tracks[i]
        for net, (x1, x2) in spans.items():
            box("met2", x1 - STRIP / 2, ty[net] - STRIP / 2, x2 + STRIP / 2, ty[net] + STRIP / 2)
        for px, net, side, c, cdy in pins:
            if side == "M3":
                # met3 strap from an overlay to its track, via2 on a met2 pad
                box("met3", px - 0.4, row_y[i - 1] + cdy + c.height - 0.05, px + 0.4, ty[net] + 0.2)
                box("via2", px - 0.1, ty[net] - 0.1, px + 0.1, ty[net] + 0.1)
                box("met2", px - 0.2, ty[net] - STRIP / 2, px + 0.2, ty[net] + STRIP / 2)
                continue
            if side == "N":
                y1 = row_y[i - 1] + c.height - 0.05
            else:
                y1 = row_y[i] + 0.05
            box("met1", px - STRIP / 2, y1, px + STRIP / 2, ty[net] + (STRIP / 2 if side == "N" else -STRIP / 2))
            via1(px, ty[net])
        for net in spans:
            if net in trunk_x:
                for x in [trunk_x[net]] + (shields if net == VDD else []):
                    via1(x, ty[net])
    for net, x in list(trunk_x.items()) + [(VDD, x) for x in shields]:
        ys = [tracks[i][1][net] for i in sorted(channels_of[net])]
        if x in shields:                             # a shield runs the length of the quiet trunks
            ys += [tracks[i][1][n] for n in quiet for i in channels_of[n]]
        box("met1", x - 0.2, min(ys) - 0.3, x + 0.2, max(ys) + 0.3)
    if quiet:
        quiet_well(layout, top, rows, row_x, row_y, row_h, chan_pins, tracks, trunk_x, quiet, dy, shields)
    for net in ports:
        if net not in trunk_x:
            raise SystemExit(f"ref_core.py: port {net} reaches no device")
        ys = [tracks[i][1][net] for i in sorted(channels_of[net])]
        top.shapes(ly["met1_label"]).insert(db.DText(ports[net], db.DTrans(trunk_x[net], ys[0])))

    # cell boundary
    bb = top.dbbox()
    box("boundary", bb.left, bb.bottom, bb.right, bb.top)
    layout.write(str(out))
    print(f"ref_core.py: {out}: {len(devices)} devices, {bb.width():.1f} x {bb.height():.1f} um")


def main():
    ap = argparse.ArgumentParser(description="Draw ref_core from its netlist.")
    ap.add_argument("--netlist", default=str(NETLIST))
    ap.add_argument("--out", default=str(ROOT / "build" / "ref_core.gds"))
    a = ap.parse_args()
    pathlib.Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    draw(a.netlist, a.out)


if __name__ == "__main__":
    sys.exit(main())
