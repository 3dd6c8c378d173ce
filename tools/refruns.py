#!/usr/bin/env python3
"""Recorded ref_core runs with mismatch."""
import argparse
import concurrent.futures
import hashlib
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from kudmon import spice  # noqa: E402
import blocksim  # noqa: E402

BENCHES = ROOT / "benches" / "blocks"
BUILD = ROOT / "build" / "refruns"
JOBS = 3
STEPPING = re.compile(r"^Warning: (dynamic |true )?(gmin|source) stepping failed\s*$", re.I)


class RunError(RuntimeError):
    """A simulation failed or printed no figure."""


def header(corner, temp, vdd, seed):
    """blocksim's header; a seed of 1 or more switches mismatch on and seeds it."""
    text = blocksim.header(corner, temp, vdd)
    if seed:
        text, n = re.subn(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text, flags=re.M)
        if n != 1:
            raise RunError("blocksim's header has no '.param MC_MM_SWITCH=0' line")
        text += f".option seed={seed}\n"
    return text


CELL = ROOT / "cells" / "ref_core.spice"


def copy_cell(folder, edit=None):
    """The cell (cells/ref_core.spice or --cell) copied once into the run folder, with the
    bench edit applied.

    Every sample of a run then sees one netlist, even while cells/ changes.
    """
    source = CELL.read_bytes()
    text = source.decode()
    if edit:
        text = edit(text)
    # a fresh folder: no sample of an earlier run is read
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    path = folder / "ref_core.spice"
    path.write_text(text)
    digest = hashlib.sha1(source).hexdigest()[:12]
    print(f"cell: {CELL}, sha1 {digest}, copied to {path.relative_to(ROOT)}")
    return path


def run_text(folder, text, timeout=1800):
    """Write the deck text as FOLDER/run.sp and run ngspice there; the log, checked."""
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, ROOT=str(ROOT)))
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    # gmin and source stepping that hand over to the next method are no failure
    log = "\n".join(l for l in log.splitlines() if not STEPPING.match(l))
    bad = [l for l in log.splitlines() if re.match(r"^\s*(error|fatal)\b", l, re.I)
           or re.search(r"\bfailed\b|aborted|simulation interrupted|timestep too small", l, re.I)]
    if proc.returncode != 0 or bad:
        raise RunError(f"ngspice failed in {folder}: {(bad or ['exit %d' % proc.returncode])[0].strip()}")
    return log


def simulate(folder, corner, temp, vdd, seed, cell, deck):
    """Run one deck with the copied cell; the log's text."""
    folder.mkdir(parents=True, exist_ok=True)
    text = f"* {deck.name} at {corner['name']}, {temp} C, {vdd} V, sample {seed}\n"
    text += header(corner, temp, vdd, seed)
    text += f".include {cell}\n.include {deck}\n"
    text += ".end\n"
    return run_text(folder, text)


def figures(log, wanted, folder):
    try:
        return spice.parse_figures(log, wanted)
    except spice.SimulationError as e:
        raise RunError(f"{folder}: {e}") from None


def parallel(jobs):
    """Run (key, callable) pairs on at most JOBS workers; {key: result}."""
    out = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {pool.submit(fn): key for key, fn in jobs}
        for f in concurrent.futures.as_completed(futures):
            out[futures[f]] = f.result()
    return out


def read_table(path):
    """Columns of an ngspice wrdata file (x y x y ...) as rows of floats."""
    rows = []
    for line in path.read_text().split("\n"):
        if line.strip():
            rows.append([float(v) for v in line.split()])
    if not rows:
        raise RunError(f"{path} is empty")
    return rows


# forced VREF
def crossings(v, i):
    """VREF values where the pushed current changes sign, by linear interpolation."""
    found = []
    for k in range(1, len(v)):
        a, b = i[k - 1], i[k]
        if (a > 0) != (b > 0):
            found.append(v[k - 1] + (v[k] - v[k - 1]) * a / (a - b))
    return found


def forced_one(folder, corner, cell, deck, seed):
    log = simulate(folder, corner, corner["temp"], corner["vdd"], seed, cell, deck)
    figures(log, ["vf_end"], folder)
    result = {}
    for way in ("up", "down"):
        rows = read_table(folder / f"push_{way}.txt")
        pts = sorted((r[0], r[1]) for r in rows)  # i(vf): from the core into the source
        v = [p[0] for p in pts]
        i = [p[1] for p in pts]
        if v[0] > 0.001 or v[-1] < 1.79:
            raise RunError(f"{folder}: the sweep {way} covers {v[0]:.3g}..{v[-1]:.3g} V, not 0..1.8 V")
        result[way] = (v, i, crossings(v, i))
    return result


def run_folder(name, a, deck, edit=None):
    """The run's folder (with --tag), its frozen copy of the cell and the deck's path."""
    out = BUILD / (name + (f"-{a.tag}" if a.tag else ""))
    return out, copy_cell(out, edit), BENCHES / deck


def run_forced(a):
    corner = blocksim.corners()["ss_cold"]
    out, cell, deck = run_folder("forced", a, "ref_core_forced.sp")
    seeds = list(range(0, a.samples + 1))
    t0 = time.time()
    res = parallel([(s, (lambda s=s: forced_one(out / f"s{s:03d}", corner, cell, deck, s)))
                    for s in seeds])
    print(f"forced VREF, ss, {corner['temp']} C, {corner['vdd']} V, {a.samples} samples "
          f"({time.time() - t0:.0f} s)")
    nominal = res[0]["up"][2]
    if len(nominal) != 1:
        raise RunError(f"the nominal core crosses {len(nominal)} times, not once")
    # dead: the only crossing below half the nominal operating point
    dead_below = 0.5 * nominal[0]
    print(f"vop_nominal_v = {nominal[0]:.4f}")
    print(" sample  crossings(up/down)  VREF at crossings (V)          min push below (nA)")
    rows = {}
    with open(out / "samples.csv", "w") as f:
        f.write("seed,crossings_up,crossings_down,vop_v,min_push_na,vmin_push_v,verdict\n")
        for s in seeds[1:]:
            v, i, xu = res[s]["up"]
            xd = res[s]["down"][2]
            vop = xu[-1] if xu else math.nan
            # below the operating point: 0 V to 100 mV under the highest crossing
            below = [(ii, vv) for vv, ii in zip(v, i) if vv <= vop - 0.1]
            pmin, vpmin = min(below) if below else (math.nan, math.nan)
            if len(xu) != 1 or len(xd) != 1:
                verdict = "multi"
            elif vop < dead_below:
                verdict = "dead"
            else:
                verdict = "once"
            rows[s] = (len(xu), len(xd), vop, pmin, verdict)
            f.write(f"{s},{len(xu)},{len(xd)},{vop:.5f},{pmin * 1e9:.4f},{vpmin:.4f},{verdict}\n")
            print(f" {s:6d}  {len(xu):4d} / {len(xd):<4d}       "
                  f"{' '.join(f'{x:.3f}' for x in xu):30s} {pmin * 1e9:8.2f} at {vpmin:.3f} V"
                  + ("" if verdict == "once" else f"  {verdict}"))
    once = [r for r in rows.values() if r[4] == "once"]
    bad = [s for s, r in rows.items() if r[4] != "once"]
    print(f"samples = {a.samples}")
    print(f"samples_once = {len(once)}")
    print(f"samples_multi_crossing = {sum(1 for r in rows.values() if r[4] == 'multi')}")
    print(f"samples_dead = {sum(1 for r in rows.values() if r[4] == 'dead')}")
    if once:
        print(f"vop_once_min_v = {min(r[2] for r in once):.4f}")
        print(f"vop_once_max_v = {max(r[2] for r in once):.4f}")
        print(f"min_push_below_once_na = {min(r[3] for r in once) * 1e9:.4f}")
    pushes = [r[3] for r in rows.values() if not math.isnan(r[3])]
    print(f"min_push_below_na = {min(pushes) * 1e9:.4f}")
    print(f"summary: {len(once)} of {a.samples} samples cross once at an operating point "
          f"(sweeps up and down agree); more than one crossing or a dead core in: "
          f"{' '.join(map(str, bad)) or 'none'}")
    return 0 if not bad else 1


# 300 samples at three temperatures
TEMPS = (-40, 27, 105)
TAGS = ("m40", "27", "105")


def mc_one(folder, corner, cell, deck, seed):
    """Per temperature: VREF's started state and the number of crossings."""
    log = simulate(folder, corner, 27, 3.3, seed, cell, deck)
    figures(log, ["sweeps_done"], folder)
    out = []
    for t in TAGS:
        pts = sorted((r[0], r[1]) for r in read_table(folder / f"push_{t}.txt"))
        v = [p[0] for p in pts]
        i = [p[1] for p in pts]
        if v[0] > 0.001 or v[-1] < 1.79:
            raise RunError(f"{folder}: the sweep at {t} covers {v[0]:.3g}..{v[-1]:.3g} V, not 0..1.8 V")
        x = crossings(v, i)
        if not x or i[-1] > 0:
            raise RunError(f"{folder}: no operating point below 1.8 V at {t} C")
        out.append((x[-1], len(x)))
    return out


def sigma(x):
    return statistics.stdev(x) if len(x) > 1 else math.nan


def run_mc(a):
    corner = blocksim.corners()["tt"]
    out, cell, deck = run_folder("mc", a, "ref_core_mc.sp")
    seeds = list(range(0, a.samples + 1))
    t0 = time.time()
    res = parallel([(s, (lambda s=s: mc_one(out / f"s{s:03d}", corner, cell, deck, s)))
                    for s in seeds])
    took = time.time() - t0
    nv = [v for v, _ in res[0]]
    seeds = seeds[1:]
    rows = {s: [v for v, _ in res[s]] for s in seeds}
    with open(out / "samples.csv", "w") as f:
        f.write("seed," + ",".join(f"vref_{t}_v" for t in TAGS) + ","
                + ",".join(f"crossings_{t}" for t in TAGS) + "\n")
        for s in [0] + seeds:
            f.write(f"{s}," + ",".join(f"{v:.6f}" for v, _ in res[s]) + ","
                    + ",".join(str(n) for _, n in res[s]) + "\n")
    v27 = [rows[s][1] for s in seeds]
    mean27 = statistics.fmean(v27)
    print(f"ref_core mismatch, tt, 3.3 V, {a.samples} samples at -40, 27, 105 C "
          f"({took:.0f} s, {len(seeds) + 1} runs of three forced-VREF sweeps)")
    for t, v in zip(TAGS, nv):
        print(f"vref_nominal_{t}_v = {v:.5f}")
    print(f"vref_mean_27_v = {mean27:.5f}")
    print(f"vref_sigma_27_mv = {sigma(v27) * 1e3:.3f}")
    print(f"vref_sigma_over_mean_27_pct = {100 * sigma(v27) / mean27:.4f}")
    print(f"vref_min_27_v = {min(v27):.5f}")
    print(f"vref_max_27_v = {max(v27):.5f}")
    resid = {}
    for k in (0, 2):
        # residual after a 27 C trim that scales the sample by its 27 C reading
        r = [(rows[s][k] - rows[s][1] * nv[k] / nv[1]) * 1e3 for s in seeds]
        resid[k] = r
        print(f"resid_{TAGS[k]}_mean_mv = {statistics.fmean(r):.4f}")
        print(f"resid_{TAGS[k]}_sigma_mv = {sigma(r):.4f}")
        print(f"resid_{TAGS[k]}_worst_mv = {max(r, key=abs):.4f}")
    multi = {s: [t for t, (_, n) in zip(TEMPS, res[s]) if n > 1] for s in seeds}
    for k, t in enumerate(TEMPS):
        print(f"samples_multi_crossing_{TAGS[k]} = {sum(1 for s in seeds if t in multi[s])}")
    bad = [s for s in seeds if multi[s]]
    print(f"samples_multi_crossing_any = {len(bad)}")
    print(f"summary: sigma(VREF)/mean at 27 C {100 * sigma(v27) / mean27:.2f} % (budget 1.5 %); "
          f"after a 27 C trim, residual sigma {sigma(resid[0]):.2f} mV at -40 C and "
          f"{sigma(resid[2]):.2f} mV at 105 C, worst {max(resid[0], key=abs):.1f} and "
          f"{max(resid[2], key=abs):.1f} mV; {len(bad)} of {a.samples} samples cross more than "
          f"once at some temperature: {' '.join(map(str, bad)) or 'none'}")
    return 0


# REF_OK's trip
def steer_copy(text):
    """The cell with net ok1 on a new port and a 0 V meter in series with R_OK."""
    text, n = re.subn(r"^\.subckt[ \t]+ref_core[ \t]+(.*?)[ \t]*$", r".subckt ref_core_steer \1 ok1",
                      text, count=1, flags=re.M | re.I)
    if n != 1:
        raise RunError("no '.subckt ref_core' line in cells/ref_core.spice")
    # R_OK: the res_high_po element that has a terminal on ok1
    hits = 0
    lines = []
    for line in text.split("\n"):
        f = line.split()
        if (len(f) >= 5 and f[0][0] in "xX" and "res_high_po" in line.lower()
                and "ok1" in (f[1].lower(), f[2].lower())):
            f[1 if f[1].lower() == "ok1" else 2] = "okr"
            line, hits = " ".join(f), hits + 1
        lines.append(line)
    if hits != 1:
        raise RunError(f"{hits} resistors on ok1 in cells/ref_core.spice, not one (R_OK)")
    text = "\n".join(lines)
    text, n = re.subn(r"^\.ends\b.*$", "* bench meter (REF_OK run only): current into R_OK\n"
                      "vrok ok1 okr 0\n.ends ref_core_steer", text, count=1, flags=re.M | re.I)
    if n != 1:
        raise RunError("no '.ends' in cells/ref_core.spice")
    return text


REFOK_CORNERS = (("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"))


def refok_one(folder, corner, temp, cell, deck):
    log = simulate(folder, corner, temp, 3.3, 0, cell, deck)
    f = figures(log, ["i_set_na", "i_trip_na", "ok1_set_v", "ok1_trip_v",
                         "vdd_ok_v", "vref_at_ok_v", "ok1_at_ok_v", "ok1_33_v", "vref_set_v"],
                folder)
    f["trip_pct"] = 100 * f["i_trip_na"] / f["i_set_na"]
    return f


def run_refok(a):
    table = blocksim.corners()
    out, cell, deck = run_folder("refok", a, "ref_core_refok.sp", steer_copy)
    points = [(p, c, t) for p, c in REFOK_CORNERS for t in TEMPS]
    t0 = time.time()
    res = parallel([((p, t), (lambda c=c, t=t, p=p: refok_one(out / f"{p}_{t}", table[c], t, cell, deck)))
                    for p, c, t in points])
    print(f"REF_OK's trip, VDD 3.3 V, process tt/ss/ff with res and cap as in the corners "
          f"({time.time() - t0:.0f} s)")
    print(" proc  temp  I_ROK set  trip at      trip  | supply sweep: VDD_ok  VREF   ok1/ok1(3.3 V)")
    pcts = []
    for p, _, t in points:
        f = res[(p, t)]
        pcts.append(f["trip_pct"])
        print(f" {p:4s} {t:5d}  {f['i_set_na']:7.1f} nA {f['i_trip_na']:7.1f} nA  {f['trip_pct']:5.1f} %"
              f"  |  {f['vdd_ok_v']:.3f} V  {f['vref_at_ok_v']:.4f} V  "
              f"{100 * f['ok1_at_ok_v'] / f['ok1_33_v']:.1f} %")
        tag = f"{p}_{'m40' if t < 0 else t}"
        print(f"trip_pct_{tag} = {f['trip_pct']:.3f}")
        print(f"vdd_ok_{tag}_v = {f['vdd_ok_v']:.4f}")
        print(f"vref_at_ok_{tag}_v = {f['vref_at_ok_v']:.4f}")
    print(f"trip_pct_min = {min(pcts):.3f}")
    print(f"trip_pct_max = {max(pcts):.3f}")
    print(f"summary: REF_OK rises at {min(pcts):.1f} to {max(pcts):.1f} % of R_OK's settled current "
          f"over the nine points")
    return 0


def main():
    global JOBS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0], epilog=(
        "forced: ss, -40 C, 2.7 V, current into a forced VREF per sample; "
        "mc: tt, 3.3 V, VREF per sample at -40, 27 and 105 C; "
        "refok: REF_OK's trip at tt, ss and ff at -40, 27 and 105 C. "
        "Runs write under build/refruns/; sample k >= 1 is seed k, sample 0 nominal."))
    ap.add_argument("run", choices=["forced", "mc", "refok"])
    ap.add_argument("--samples", type=int, help="mismatch samples (forced: 30, mc: 300)")
    ap.add_argument("--tag", default="", help="suffix of the run folder")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, at most 3")
    ap.add_argument("--cell", help="a variant of cells/ref_core.spice to run instead")
    a = ap.parse_args()
    JOBS = max(1, min(a.jobs, 3))
    if a.cell:
        global CELL
        CELL = pathlib.Path(a.cell).resolve()
    if a.samples is None:
        a.samples = {"forced": 30, "mc": 300}.get(a.run, 0)
    if a.run in ("forced", "mc") and a.samples < 2:
        sys.exit("refruns: give at least 2 samples")
    try:
        rc = {"forced": run_forced, "mc": run_mc, "refok": run_refok}[a.run](a)
    except (RunError, subprocess.TimeoutExpired, OSError, ValueError) as e:
        sys.exit(f"refruns {a.run}: {e}")
    sys.exit(rc)


if __name__ == "__main__":
    main()
