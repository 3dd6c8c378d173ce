#!/usr/bin/env python3
"""Model records: false trips and trimmed spread."""
import argparse
import concurrent.futures
import math
import pathlib
import re
import statistics
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from kudmon import model, spice, trim  # noqa: E402
import blocksim  # noqa: E402
import refruns  # noqa: E402

BENCHES = ROOT / "benches" / "blocks"
BUILD = ROOT / "build" / "records"
CSV = ROOT / "runs" / "model_records.csv"
DIVIDER = ROOT / "cells" / "divider.spice"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (-40, 105)
VDD_LOW = 2.7
VTH_WORST = 2.55
VDD_TRIP = 2.5
JOBS = 2
REREAD = False
TAGS = {-40: "m40", 27: "27", 105: "105"}


class RecordError(RuntimeError):
    """A run failed, or its output cannot be read as a figure."""


# reading ngspice output
def read_spectrum(path, nan_ok=False):
    """A wrdata file of one vector against frequency: (freqs, values), checked.

    With nan_ok, a density that reads nan (a total that went negative) is kept
    as nan for the model to mend or refuse.
    """
    path = pathlib.Path(path)
    try:
        lines = [l for l in path.read_text().splitlines() if l.strip()]
    except OSError as e:
        raise RecordError(f"{path}: {e.strerror or e}") from None
    freqs, values = [], []
    for k, line in enumerate(lines, 1):
        f = line.split()
        try:
            x, y = float(f[0]), float(f[1])
        except (IndexError, ValueError):
            raise RecordError(f"{path}, line {k}: expected two numbers, got {line.strip()!r}") from None
        if nan_ok and len(f) == 2 and math.isnan(y) and math.isfinite(x):
            pass
        elif len(f) != 2 or not (math.isfinite(x) and math.isfinite(y)) or y < 0:
            raise RecordError(f"{path}, line {k}: not a frequency and a density: {line.strip()!r}")
        freqs.append(x)
        values.append(y)
    if len(freqs) < 2:
        raise RecordError(f"{path}: fewer than two frequency points")
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise RecordError(f"{path}: frequencies must be positive and rise")
    return freqs, values


# ngspice's names of whole devices in the noise2 plot
DEVICE = re.compile(r"^onoise_total(_r\.\S+\.r(body|head)|\.m\.\S+\.m\w+|_q\.\S+\.q\w+)$")


def read_contributions(path):
    """The integrated output noise and each device's share, from `print all` of noise2."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise RecordError(f"{path}: {e.strerror or e}") from None
    total, devices = None, {}
    for line in text.splitlines():
        m = re.match(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise RecordError(f"{path}: {m.group(1)} = {m.group(2)!r} is not a number") from None
        if m.group(1) == "onoise_total":
            total = value
        elif DEVICE.match(m.group(1)):
            devices[m.group(1)] = value
    if total is None or not devices:
        raise RecordError(f"{path}: no onoise_total or no device contributions")
    if not (math.isfinite(total) and total > 0):
        raise RecordError(f"{path}: onoise_total = {total!r}")
    return total, devices


def unreadable(devices):
    """Devices whose contribution reads negative or not a number (nan)."""
    return sorted(n for n, v in devices.items() if not math.isfinite(v) or v < 0)


def instance_of(name):
    """The instance path (xdut.xinb4) of a device's noise name."""
    m = re.match(r"^onoise_total[._][mrq]\.(\S+)\.[mrq]\w+$", name)
    if not m:
        raise RecordError(f"cannot read an instance from {name!r}")
    return m.group(1)


def mim_couplings(netlist, node="TAP"):
    """Farads of MIM from each net to `node`, from the generator's '(C pF in n)' notes."""
    caps = {}
    for line in netlist.splitlines():
        f = line.split()
        if len(f) < 4 or not f[0].lower().startswith("x") or "cap_mim" not in f[3]:
            continue
        if node not in (f[1], f[2]):
            continue
        m = re.search(r"\(([0-9.]+) pF in (\d+)\)", line)
        if not m:
            raise RecordError(f"no '(C pF in n)' note on MIM {f[0]}")
        other = f[2] if f[1] == node else f[1]
        caps[other] = caps.get(other, 0.0) + float(m.group(1)) * 1e-12 / int(m.group(2))
    return caps


def drain_of(netlist, instance):
    """The first terminal of an instance in a netlist."""
    for line in netlist.splitlines():
        f = line.split()
        if f and f[0].lower() == instance.lower():
            return f[1]
    raise RecordError(f"no instance {instance} in the netlist")


def shortest_filter(figures):
    """The shortest of the deglitch's set times (set_*_ns), in seconds."""
    times = [v for k, v in figures.items() if re.fullmatch(r"set_\w+_ns", k)]
    if not times:
        raise RecordError("the deglitch run printed no set time")
    if any(not (t > 0 and math.isfinite(t)) for t in times):
        raise RecordError(f"a deglitch set time is not positive: {times}")
    return min(times) * 1e-9


def copy_trips(log, tag, n):
    """Each comparator copy's trip (V of INM) at one temperature: trip_TAG_K = V."""
    found = {}
    for line in log.splitlines():
        m = re.match(rf"^trip_{tag}_(\d+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                found[int(m.group(1))] = float(m.group(2))
            except ValueError:
                raise RecordError(f"trip_{tag}_{m.group(1)} = {m.group(2)!r} is not a number") from None
    missing = [k for k in range(n) if k not in found]
    if missing:
        raise RecordError(f"no trip at {tag} for copies {missing}")
    bad = [k for k in range(n) if not 1.0 < found[k] < 1.4]
    if bad:
        raise RecordError(f"copies {bad} found no trip at {tag} (the measure keeps 0)")
    return [found[k] for k in range(n)]


def sigma(values):
    """Sample standard deviation; two values or more."""
    values = list(values)
    if len(values) < 2:
        raise RecordError("a sigma needs two samples or more")
    return statistics.stdev(values)


def drift_sigma(at_t0, at_t):
    """sigma of each copy's change from T0 to T."""
    if len(at_t0) != len(at_t):
        raise RecordError("drift: the copies differ in number between temperatures")
    return sigma(b - a for a, b in zip(at_t0, at_t))


# the records from the figures
def false_trip(freqs, s_tap, s_vref, margin_v, t_dg):
    """log10 false trips a year and the margin in sigmas from the two densities (V^2/Hz)."""
    if len(s_tap) != len(freqs) or len(s_vref) != len(freqs):
        raise RecordError("TAP and VREF spectra are not on the same frequencies")
    psd = [a + b for a, b in zip(s_tap, s_vref)]
    log10_rate, rms = model.false_trip_log10(margin_v, freqs, psd, t_dg)
    return log10_rate, margin_v / rms, rms


def trimmed_spread(step_v, sigma_res_vref, r, sigma_drift, vth, sigma_r_rel):
    """sigma of the falling threshold after a 27 C trim.

    The divider's ratio sigma is taken whole, as a bound: the trim cancels it
    at code 16 and leaves only the part between code 16 and the trimmed tap.
    """
    return math.hypot(model.trimmed_sigma(step_v, sigma_res_vref, r, sigma_drift),
                      model.threshold_sigma(vth, r, 0.0, 0.0, sigma_r_rel))


def trim_step(vth, r_fall, code):
    """Threshold step between the code and its neighbour, at threshold vth."""
    other = code + 1 if code + 1 < len(r_fall) else code - 1
    return vth * abs(r_fall[code] / r_fall[other] - 1.0)


# running decks
def run_deck(folder, corner, temp, vdd, deck, params=(), extra=""):
    """One deck at one corner in its own folder; ngspice's log, checked."""
    folder.mkdir(parents=True, exist_ok=True)
    text = f"* {deck.name} at {corner['name']}, {temp} C, {vdd} V\n"
    text += blocksim.header(corner, temp, vdd) + f".include {deck}\n"
    text += "".join(f".param {p}\n" for p in params) + extra + ".end\n"
    if REREAD:
        return reread(folder, text)
    return refruns.run_text(folder, text, timeout=3600)


def reread(folder, text):
    """The log of an earlier run of this very deck text (--reread)."""
    try:
        same = (folder / "run.sp").read_text() == text
        log = (folder / "run.log").read_text()
    except OSError:
        raise RecordError(f"--reread: {folder} holds no earlier run") from None
    if not same:
        raise RecordError(f"--reread: {folder}/run.sp differs from this deck; run again")
    return log


COPIES = 24
def comparator_control(n=COPIES):
    """Each copy's trip at 27 C (the deck's own sweep), then at -40 and 105 C."""
    lines = [".control"]
    for t in (27, -40, 105):
        if t != 27:
            lines += [f"option temp={t}", "dc vinm 1.17 1.23 0.0002"]
        # vectors belong to their plot: thr again after each sweep
        lines += ["let thr = 0.5*v(vdd)[0]", f"foreach i {' '.join(str(k) for k in range(n))}", "  let vt = 0",
                  "  meas dc vt when v(o$i)=thr fall=1", f'  echo "trip_{TAGS[t]}_$i = $&vt"', "end"]
    return "\n".join(lines + [".endc"]) + "\n"


def job_comparator(out, corner):
    folder = out / "comparator_offset"
    log = run_deck(folder, corner, 27, VDD_TRIP, BENCHES / "comparator_offset.sp",
                   extra=comparator_control())
    return {t: copy_trips(log, TAGS[t], COPIES) for t in (27, -40, 105)}


def job_ref27(out, corner):
    folder = out / "ref_core_op27"
    log = run_deck(folder, corner, 27, VDD_TRIP, BENCHES / "ref_core_noise.sp")
    return refruns.figures(log, ["vref_v"], folder)["vref_v"]


def job_refnoise(out, corner):
    folder = out / "ref_core_noise"
    log = run_deck(folder, corner, corner["temp"], VDD_LOW, BENCHES / "ref_core_noise.sp")
    f = refruns.figures(log, ["vref_v", "gds_xlon", "vref_noise_uv"], folder)
    if f["vref_v"] < 1.0:
        raise RecordError(f"{folder}: VREF {f['vref_v']} V: the core did not start")
    freqs, dens = read_spectrum(folder / "vref_noise.txt", nan_ok=True)
    zf, z = read_spectrum(folder / "vref_z_xlon.txt")
    if zf != freqs:
        raise RecordError(f"{folder}: the probe's transfer is not on the noise frequencies")
    total, devices = read_contributions(folder / "vref_contrib.txt")
    estimates, notes = [], []
    for name in unreadable(devices):
        inst = instance_of(name)
        if inst != "xlon":
            raise RecordError(f"{folder}: {name} reads {devices[name]} and has no stated estimate")
        estimates.append([model.thermal_density(f["gds_xlon"], corner["temp"], zz * zz) for zz in z])
        notes.append(f"{inst}: 4kT g_ds |Z|^2, g_ds {f['gds_xlon'] * 1e6:.0f} uS, |Z| to VREF from the probe")
    return {"freqs": freqs, "psd": [d * d for d in dens], "estimates": estimates, "notes": notes,
            "rms_uv": f["vref_noise_uv"]}


def job_tapnoise(out, corner, code):
    folder = out / "divider_noise"
    deck = BENCHES / "divider_noise.sp"
    log = run_deck(folder, corner, corner["temp"], VDD_LOW, deck, [f"code={code}"])
    inverters = ["xin0", "xin1", "xin2", "xin3", "xin4", "xinb4", "xinh"]
    mux = [f"xm{lv}_{i}" for lv, n in ((0, 32), (1, 16), (2, 8), (3, 4), (4, 2)) for i in range(n)]
    f = refruns.figures(log, ["r_tap", "tap_noise_uv"] + [f"gds_{d}" for d in inverters + mux], folder)
    freqs, dens = read_spectrum(folder / "tap_noise.txt", nan_ok=True)
    total, devices = read_contributions(folder / "tap_contrib.txt")
    netlist = DIVIDER.read_text()
    caps = mim_couplings(netlist)
    m = re.search(r"^cload\s+tap\s+0\s+([0-9.]+)p\s*$", deck.read_text(), re.M | re.I)
    if not m:
        raise RecordError(f"{deck}: no 'cload tap 0 Cp' line")
    c_load = float(m.group(1)) * 1e-12
    estimates, notes = [], []
    for name in unreadable(devices):
        inst = instance_of(name)
        local = inst.split(".")[-1]
        if not inst.startswith("xdut.") or local not in inverters + mux:
            raise RecordError(f"{folder}: {name} reads {devices[name]} and has no stated estimate")
        node = "TAP" if local in mux else drain_of(netlist, local)
        g = f[f"gds_{local}"]
        if not g > 0:
            raise RecordError(f"{folder}: {local} reads nan but is not on (g_ds {g})")
        # bound: the node's 4kT R_on, through its MIM against the bench load alone
        # (a pass device in the path, or a node with no MIM to TAP: k = 1 bounds it)
        k = caps[node] / (caps[node] + c_load) if node in caps and node != "TAP" else 1.0
        est = model.thermal_density(g, corner["temp"], (k / g) ** 2)
        estimates.append([est] * len(freqs))
        notes.append(f"{local}: 4kT R_on k^2 = {math.sqrt(est) * 1e9:.2f} nV/rtHz, "
                     f"R_on {1e-3 / g:.1f} kohm, k {k:.3f} on {node}")
    return {"freqs": freqs, "psd": [d * d for d in dens], "estimates": estimates, "notes": notes,
            "rms_uv": f["tap_noise_uv"], "r_tap": f["r_tap"]}


def job_deglitch(out, corner):
    folder = out / "deglitch_set"
    log = run_deck(folder, corner, corner["temp"], VDD_LOW, BENCHES / "deglitch_set.sp")
    return shortest_filter(refruns.figures(log, ["set_f_ns", "set_h_ns"], folder))


def job_divider_mc(out, corner):
    folder = out / "divider_mc"
    log = run_deck(folder, corner, corner["temp"], VDD_TRIP, BENCHES / "divider_mc.sp", ["code=16"])
    f = refruns.figures(log, [f"r_{k}" for k in range(16)], folder)
    r = [f[f"r_{k}"] for k in range(16)]
    return sigma(r) / statistics.fmean(r)


def job_ref_sample(folder, corner, cell, seed):
    """One mismatch sample's VREF (highest crossing) at -40, 27 and 105 C, and its crossings."""
    if not REREAD:
        refruns.simulate(folder, corner, 27, VDD_TRIP, seed, cell, BENCHES / "ref_core_mc.sp")
    elif not (folder / "run.log").is_file():
        raise RecordError(f"--reread: {folder} holds no earlier run")
    out = {}
    for t, tag in (( -40, "m40"), (27, "27"), (105, "105")):
        pts = sorted((r[0], r[1]) for r in refruns.read_table(folder / f"push_{tag}.txt"))
        x = refruns.crossings([p[0] for p in pts], [p[1] for p in pts])
        if not x:
            raise RecordError(f"{folder}: no operating point at {t} C")
        out[t] = (x[-1], len(x))
    return out


def parallel(jobs):
    """(key, callable) pairs on at most JOBS ngspice processes; {key: result}."""
    out = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {pool.submit(fn): key for key, fn in jobs}
        for fut in concurrent.futures.as_completed(futures):
            out[futures[fut]] = fut.result()
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=40, help="ref_core mismatch samples a corner")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--reread", action="store_true",
                    help="read the last run's folders again instead of simulating (same decks only)")
    a = ap.parse_args()
    global REREAD
    REREAD = a.reread
    if a.samples < 2:
        sys.exit("model_records: give at least 2 samples")
    table = blocksim.corners()
    names = a.corners.split(",")
    for c in names:
        if c not in table:
            sys.exit(f"model_records: no corner {c!r}")
    r_fall = trim.load_table()
    t0 = time.time()
    try:
        jobs, cells = [], {}
        for c in names:
            out = BUILD / c
            corner = table[c]
            cells[c] = out / "ref_core_mc" / "ref_core.spice"
            if not REREAD:
                cells[c] = refruns.copy_cell(out / "ref_core_mc")
            jobs += [((c, "cmp"), lambda o=out, k=corner: job_comparator(o, k)),
                     ((c, "divmc"), lambda o=out, k=corner: job_divider_mc(o, k)),
                     ((c, "ref27"), lambda o=out, k=corner: job_ref27(o, k)),
                     ((c, "refnoise"), lambda o=out, k=corner: job_refnoise(o, k)),
                     ((c, "deglitch"), lambda o=out, k=corner: job_deglitch(o, k))]
            jobs += [((c, "mc", s), lambda o=out, k=corner, s=s, cell=cells[c]:
                      job_ref_sample(o / "ref_core_mc" / f"s{s:03d}", k, cell, s))
                     for s in range(a.samples + 1)]
        res = parallel(jobs)
        codes = {}
        for c in names:
            vos27 = statistics.fmean(res[(c, "cmp")][27]) - 1.2
            v_read = model.falling_threshold(res[(c, "ref27")], r_fall[trim.CODE_NOMINAL], vos27)
            codes[c] = trim.trim_code(v_read)
        res.update(parallel([((c, "tapnoise"), lambda o=BUILD / c, k=table[c], n=codes[c]:
                               job_tapnoise(o, k, n)) for c in names]))
    except (RecordError, refruns.RunError, trim.TrimError, model.ModelError,
            subprocess.TimeoutExpired, OSError) as e:
        sys.exit(f"model_records: {e}")
    rows = []
    for c in names:
        corner = table[c]
        code = codes[c]
        r = r_fall[code]
        try:
            # false trips at 2.7 V, the corner's temperature
            tap, ref = res[(c, "tapnoise")], res[(c, "refnoise")]
            if tap["freqs"] != ref["freqs"]:
                raise RecordError("TAP and VREF spectra are not on the same frequencies")
            s_tap = model.mended_density(tap["psd"], tap["estimates"])
            s_ref = model.mended_density(ref["psd"], ref["estimates"])
            t_dg = res[(c, "deglitch")]
            margin = model.trip_margin(r, VDD_LOW, VTH_WORST)
            log10_rate, sigmas, rms = false_trip(tap["freqs"], s_tap, s_ref, margin, t_dg)
            # spread after the 27 C trim
            mc = {s: res[(c, "mc", s)] for s in range(a.samples + 1)}
            seeds = range(1, a.samples + 1)
            multi = sum(1 for s in seeds if any(mc[s][t][1] > 1 for t in mc[s]))
            cmp_ = res[(c, "cmp")]
            s_r = res[(c, "divmc")]
            vth = VDD_TRIP
            step = trim_step(vth, r_fall, code)
            v27 = [mc[s][27][0] for s in seeds]
            vos_sigma27 = sigma(cmp_[27])
            untrimmed = model.threshold_sigma(vth, r_fall[trim.CODE_NOMINAL], sigma(v27), vos_sigma27, s_r)
        except (RecordError, model.ModelError) as e:
            sys.exit(f"model_records: {c}: {e}")
        print(f"== {c}: {corner['process']}, trim code {code} (r_fall {r:.5f}), "
              f"{a.samples} ref_core samples ({multi} with more than one crossing)")
        for note in tap["notes"] + ref["notes"]:
            print(f"   mended (read nan): {note}")
        print(f"   noise at {VDD_LOW} V, {corner['temp']} C (estimate from .noise, 1 mHz..10 GHz): "
              f"TAP {tap['rms_uv']:.1f} uV, VREF {ref['rms_uv']:.1f} uV rms unfiltered; "
              f"after the {t_dg * 1e9:.1f} ns deglitch {rms * 1e6:.1f} uV rms")
        print(f"   margin {margin * 1e3:.2f} mV = {sigmas:.1f} sigma; false trips log10 {log10_rate:.4g} a year")
        print(f"   untrimmed sigma at 27 C: {untrimmed * 1e3:.2f} mV "
              f"(VREF {sigma(v27) * 1e3:.2f} mV, offset {vos_sigma27 * 1e3:.2f} mV, ratio {s_r * 1e6:.0f} ppm)")
        runs = (f"ref_core_noise+divider_noise(code {code})+deglitch_set at {VDD_LOW} V; "
                f"ref_core_mc x{a.samples}, comparator_offset x{COPIES}, divider_mc x16")
        trips = [c, corner["temp"], code, "", "", "", f"{log10_rate:.5g}", f"{sigmas:.2f}",
                 f"{margin * 1e3:.2f}", f"{rms * 1e6:.2f}", f"{t_dg * 1e9:.1f}", runs]
        for t in TEMPS:
            res_t = model.trim_residuals([mc[s][t][0] for s in seeds], v27, mc[0][t][0], mc[0][27][0])
            s_res, s_drift = sigma(res_t), drift_sigma(cmp_[27], cmp_[t])
            sig = trimmed_spread(step, s_res, r, s_drift, vth, s_r)
            shift = ((mc[0][t][0] - mc[0][27][0])
                     + statistics.fmean(cmp_[t]) - statistics.fmean(cmp_[27])) / r
            print(f"   {t:4d} C after trim: sigma {sig * 1e3:.2f} mV, 3.5 sigma {3.5 * sig * 1e3:.2f} mV, "
                  f"nominal shift {shift * 1e3:+.2f} mV (VREF residual {s_res * 1e3:.2f} mV, "
                  f"offset drift {s_drift * 1e3:.2f} mV, step {step * 1e3:.1f} mV)")
            row = [c, t, code, f"{sig * 1e3:.2f}", f"{3.5 * sig * 1e3:.2f}", f"{shift * 1e3:.2f}",
                   "", "", "", "", "", runs]
            if t == corner["temp"]:
                row[6:11], trips = trips[6:11], None
            rows.append(row)
        if trips:
            rows.append(trips)
    CSV.parent.mkdir(parents=True, exist_ok=True)
    with open(CSV, "w") as f:
        f.write("# generated by `python3 tools/model_records.py` (make model-records); model estimates "
                "from block simulations, false trips from .noise\n")
        f.write("corner,temp_c,code,sigma_mv,sigma35_mv,shift_mv,log10_false_trips_per_year,"
                "margin_sigmas,margin_mv,filtered_noise_uv,t_dg_ns,runs\n")
        for row in rows:
            f.write(",".join(str(x) for x in row) + "\n")
    print(f"wrote {CSV.relative_to(ROOT)} ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
