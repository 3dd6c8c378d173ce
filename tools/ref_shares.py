#!/usr/bin/env python3
"""Shares of sigma(VREF) by device group."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import blocksim  # noqa: E402
import refruns  # noqa: E402

CELL = ROOT / "cells" / "ref_core.spice"
LOADS = ROOT / "benches" / "blocks" / "ref_core_loads.spi"
BUILD = ROOT / "build" / "shares"
TEMPS = (-40, 27, 105)

# device groups, first match wins; an instance that matches none stops the run
GROUPS = [
    ("M3", r"xm3$"), ("M3 cascode", r"xk3$"),
    ("M6", r"xm6[a-z]$"), ("M6 cascodes", r"xk6[a-z]$"),
    ("M4", r"xm4[a-z]$"), ("M4 cascodes", r"xk4[a-z]$"),
    ("M7", r"xm7[a-z]$"), ("M7 cascodes", r"xk7[a-z]$"),
    ("M8", r"xm8$"), ("M8 cascode", r"xk8$"),
    ("M1", r"xm1$"), ("M2", r"xm2$"), ("M5", r"xm5$"),
    ("M_C", r"xmc\d+$"), ("M_C2", r"xmcb\d+$"),
    ("R_A", r"xra\d+$"), ("R_B", r"xrb\d+$"), ("R_G", r"xrg\d+$"), ("R_C", r"xrc\d+$"),
    ("Q1", r"xq1$"),
    ("REF_OK and bias", r"x(mo|ko)[a-z]$|x(ro|rq|rpu)\d+$|xm(b0|bc|bd|ct)\w*$|xm(da|db|cl1|cl2|nok|nv|nd|pok|nok2)$"),
]
MOS = {"sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_05v0_nvt"}
RES = "sky130_fd_pr__res_high_po"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
CAP = "sky130_fd_pr__cap_mim_m3_1"


class SharesError(RuntimeError):
    """A netlist, kit file or run that cannot give a figure."""


def group_of(name):
    for g, pat in GROUPS:
        if re.fullmatch(pat, name.lower()):
            return g
    raise SharesError(f"instance {name} belongs to no group")


def kit_coefficients(models_global, models_fet):
    """Mismatch coefficients: each MOS model's Vth term (V um), the high-po body and head, PNP Is."""
    glob = pathlib.Path(models_global).read_text()
    fet = pathlib.Path(models_fet).read_text()
    values = dict(re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", glob, re.M))
    out = {}
    for model in sorted(MOS):
        m = re.search(r"^\.subckt\s+" + model + r"\s.*?^\.ends", fet, re.M | re.S)
        if not m:
            raise SharesError(f"no .subckt {model} in {models_fet}")
        term = re.findall(r"(sw_mm_vth0_\w+)\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)"
                          r"/sqrt\(l\*w\*mult\)", m.group(0))
        if len(set(term)) != 1:
            raise SharesError(f"{model}: {len(set(term))} Vth mismatch terms over sqrt(l*w*mult), not one")
        if term[0] not in values:
            raise SharesError(f"{term[0]} has no value in {models_global}")
        out[model] = float(values[term[0]])
    for key in ("sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head",
                "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"):
        if key not in values:
            raise SharesError(f"{key} has no value in {models_global}")
        out[key] = float(values[key])
    return out


def res_sigma_pct(w, l, coef):
    """Relative sigma (%) of one high-po resistor: body and head (models_resistors.spice, tt).

    Body sheet 325 ohm/sq over weff by leff, head 345.8 ohm/sq over weff + 0.156 by 1.
    """
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    body = 325.0 * (l + 0.247) / weff
    head = 345.8312 / (weff + 0.1558)
    sb = coef["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(w * l) * body
    sh = coef["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(w) * head
    return 100 * math.hypot(sb, sh) / (body + head)


def params(fields):
    return {k.lower(): float(v) for k, v in (f.split("=", 1) for f in fields if "=" in f)}


def instrument(text, coef):
    """The cell with a 0 V source on every mismatched element, and the device list.

    MOS: in series with the gate, so that its value shifts V_GS (sigma: the kit's
    Vth term). Resistor: in series at its second end (sigma: body and head, %).
    PNP: in series with the emitter (sigma: vt times its Is term). Each device is
    (instance, group, kind, sigma, source, (node a, node b) for a resistor).
    """
    devices, out, inside = [], [], False
    for line in text.split("\n"):
        f = line.split()
        if f and f[0].lower() == ".subckt":
            inside = True
        elif f and f[0].lower() == ".ends":
            inside = False
        if not inside or not f or f[0][0] not in "xX" or len(f) < 4:
            out.append(line)
            continue
        name = f[0]
        model = next((t for t in f[1:] if t.startswith("sky130_fd_pr__")), None)
        src = "vp_" + name.lower()
        p = params(f)
        if model in MOS:
            sigma = coef[model] / math.sqrt(p["w"] * p["l"] * p.get("mult", 1.0))
            gate = f[2]
            f[2] = "gp_" + name.lower()
            out += [" ".join(f), f"{src} {f[2]} {gate} dc 0"]
            devices.append((name, group_of(name), "mos", sigma * 1e3, src, None))
        elif model == RES:
            b = f[2]
            f[2] = "rp_" + name.lower()
            out += [" ".join(f), f"{src} {f[2]} {b} dc 0"]
            devices.append((name, group_of(name), "res", res_sigma_pct(p["w"], p["l"], coef), src,
                            (f[1], b)))
        elif model == PNP:
            e = f[3]
            f[3] = "ep_" + name.lower()
            out += [" ".join(f), f"{src} {f[3]} {e} dc 0"]
            vt = 0.025852
            devices.append((name, group_of(name), "pnp",
                            vt * 0.13 * coef["sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"] * 1e3, src, None))
        elif model == CAP:
            out.append(line)
        else:
            raise SharesError(f"{name}: model {model} is not one this run knows")
    return "\n".join(out), devices


def deck(cell, body):
    return (f"vdd vdd 0 {{vdd}}\n.include {cell}\n.include {LOADS}\n"
            ".control\nset num_threads=1\n" + body + ".endc\n")


def run(folder, corner, text, tag):
    """One deck in FOLDER/TAG through refruns' runner; the log's text."""
    (folder / tag).mkdir(parents=True, exist_ok=True)
    full = f"* ref_shares {tag}\n" + blocksim.header(corner, 27, 3.3) + text + ".end\n"
    return refruns.run_text(folder / tag, full)


def read_tagged(log, prefix):
    """Lines 'PREFIX key value' of the log as {key: float}; a garbled value stops the run."""
    out = {}
    for line in log.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == prefix:
            try:
                out[f[1]] = float(f[2])
            except ValueError:
                raise SharesError(f"unparsed line: {line!r}") from None
            if not math.isfinite(out[f[1]]):
                raise SharesError(f"not a number: {line!r}")
    return out


def group_shares(devices, sens):
    """{group: (n, sigma of VREF in mV)}: each device's sensitivity times its sigma, in quadrature."""
    acc = {}
    for name, g, _, sigma, _, _ in devices:
        n, s2 = acc.get(g, (0, 0.0))
        acc[g] = (n + 1, s2 + (sens[name] * sigma) ** 2)
    return {g: (n, math.sqrt(s2)) for g, (n, s2) in acc.items()}


def largest(shares, k=3):
    """The k groups with the largest sigma, largest first."""
    return [g for g, _ in sorted(shares.items(), key=lambda x: -x[1][1])][:k]


def trim_residual(v, nominal):
    """After a 27 C trim that scales the sample to the nominal 27 C value: mV at -40 and 105 C."""
    k = nominal[27] / v[27]
    return {t: (v[t] * k - nominal[t]) * 1e3 for t in (-40, 105)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0], epilog=(
        "tt, 3.3 V, 27 C: each device's sensitivity of VREF by central differences of "
        "a source in series (MOS gate +-1 mV, resistor +-1 %, PNP emitter +-1 mV), times "
        "its sigma from the kit's mismatch terms; then, for the three largest groups, a "
        "sample at +3 sigma of that group alone (along its sensitivities) at -40, 27 "
        "and 105 C. Writes under build/shares/."))
    ap.add_argument("--cell", default=str(CELL))
    ap.add_argument("--tag", default="")
    ap.add_argument("--kit", default=None, help="combined model folder (default: $PDK_ROOT's sky130A)")
    a = ap.parse_args()
    kit = pathlib.Path(a.kit) if a.kit else (
        pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined")
    try:
        coef = kit_coefficients(kit / "continuous/models_global.spice", kit / "continuous/models_fet.spice")
        folder = BUILD / (a.tag or "run")
        text, devices = instrument(pathlib.Path(a.cell).read_text(), coef)
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "ref_core_shares.spice"
        cell.write_text(text)
        corner = blocksim.corners()["tt"]
        # nominal operating point: resistor drops for the 1 % steps
        body = "op\n"
        for _, _, kind, _, src, nodes in devices:
            if kind == "res":
                a_, b_ = (f"v(xref.{n})" if n.lower() not in ("vss", "vref", "vdd") else
                          {"vss": "0", "vref": "v(vref)", "vdd": "v(vdd)"}[n.lower()] for n in nodes)
                body += f"let d = {a_} - {b_}\necho DROP {src} $&d\n"
        body += "let r = v(vref)\necho NOM vref $&r\n"
        log = run(folder, corner, deck(cell, body), "nominal")
        drops = read_tagged(log, "DROP")
        v0 = read_tagged(log, "NOM").get("vref")
        if v0 is None or not 0.8 < v0 < 1.6:
            raise SharesError(f"the nominal core is not at its started state (VREF {v0})")
        # central differences
        body = ""
        steps = {}
        for name, _, kind, _, src, _ in devices:
            d = 0.001 if kind != "res" else -0.01 * drops[src]
            if kind == "res" and src not in drops:
                raise SharesError(f"no drop for {name}")
            steps[name] = d
            for sign, lab in ((1, "P"), (-1, "M")):
                body += f"alter v.xref.{src} dc = {sign * d:.9g}\nop\nlet r = v(vref)\necho {lab} {name} $&r\n"
            body += f"alter v.xref.{src} dc = 0\n"
        log = run(folder, corner, deck(cell, body), "sens")
        up, dn = read_tagged(log, "P"), read_tagged(log, "M")
        sens = {}
        for name, _, kind, _, _, _ in devices:
            if name not in up or name not in dn:
                raise SharesError(f"no VREF for the steps of {name}")
            for v in (up[name], dn[name]):
                if abs(v - v0) > 0.05:
                    raise SharesError(f"{name}: VREF {v:.4f} V for a small step from {v0:.4f} V")
            # mV of VREF per mV of V_GS shift (per 1 % for a resistor)
            sens[name] = (up[name] - dn[name]) / 2 * 1e3
        shares = group_shares(devices, sens)
        total = math.sqrt(sum(s ** 2 for _, s in shares.values()))
        print(f"ref_core, tt, 27 C, 3.3 V: VREF {v0:.5f} V; cell {a.cell}")
        print(f"{'group':18s} {'n':>3s} {'sigma a device':>16s} {'dVREF per step':>16s} "
              f"{'sigma(VREF)':>12s} {'share':>7s}")
        kinds = {g: k for _, g, k, _, _, _ in devices}
        for g, (n, s) in sorted(shares.items(), key=lambda x: -x[1][1]):
            members = [d for d in devices if d[1] == g]
            unit = "%" if kinds[g] == "res" else "mV"
            sig = sorted({round(d[3], 4) for d in members})
            sv = [sens[d[0]] for d in members]
            sig_s = f"{sig[0]:.3f}" + (f"..{sig[-1]:.3f}" if len(sig) > 1 else "")
            print(f"{g:18s} {n:3d} {sig_s:>12s} {unit:3s} {min(sv, key=abs):+7.3f}..{max(sv, key=abs):+.3f} "
                  f"{s:9.3f} mV {100 * s ** 2 / total ** 2:6.1f}%")
            print(f"share {g.replace(' ', '_')} {s:.4f} {100 * s / (v0 * 1e3):.4f}")
        print(f"sigma_vref_total_mv = {total:.3f}")
        print(f"sigma_vref_total_pct = {100 * total / (v0 * 1e3):.4f}")
        # residual of the three largest groups at +3 sigma
        top = largest(shares)
        body = ""
        for t in TEMPS:
            body += f"option temp={t}\nop\nlet r = v(vref)\necho T nominal_{t} $&r\n"
        for g in top:
            s = shares[g][1]
            for name, gg, _, sigma, src, _ in devices:
                if gg == g:
                    # along the gradient: the sample at +3 sigma of the group reads +3 s at 27 C
                    shift = 3 * sens[name] * sigma ** 2 / s
                    step = shift * 1e-3 if kinds[g] != "res" else steps[name] * shift
                    body += f"alter v.xref.{src} dc = {step:.9g}\n"
            key = g.replace(" ", "_")
            for t in TEMPS:
                body += f"option temp={t}\nop\nlet r = v(vref)\necho T {key}_{t} $&r\n"
            for name, gg, _, _, src, _ in devices:
                if gg == g:
                    body += f"alter v.xref.{src} dc = 0\n"
        log = run(folder, corner, deck(cell, body), "temps")
        vt = read_tagged(log, "T")
        nominal = {t: vt[f"nominal_{t}"] for t in TEMPS}
        print(f"{'group at +3 sigma':18s} {'VREF 27 C':>10s} {'-40 C':>9s} {'105 C':>9s}  after a 27 C trim")
        for g in top:
            key = g.replace(" ", "_")
            v = {t: vt[f"{key}_{t}"] for t in TEMPS}
            r = trim_residual(v, nominal)
            print(f"{g:18s} {v[27]:10.5f} {r[-40]:+8.2f} mV {r[105]:+8.2f} mV "
                  f"({100 * r[-40] / (nominal[-40] * 1e3):+.2f} %, {100 * r[105] / (nominal[105] * 1e3):+.2f} %)")
            print(f"resid {key}_m40 {r[-40]:.4f}")
            print(f"resid {key}_105 {r[105]:.4f}")
    except (SharesError, refruns.RunError, OSError, KeyError, subprocess.TimeoutExpired) as e:
        sys.exit(f"ref_shares: {e}")


if __name__ == "__main__":
    main()
