#!/usr/bin/env python3
"""kudmon datasheet plots"""
import argparse
import csv
import math
import pathlib
import subprocess
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kudmon import spice, trim  # noqa: E402

BUILD = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CONFIG = "signoff/kudmon.toml"
GDS = ROOT / "build" / "ref_core.gds"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPS = [-40, -10, 27, 60, 105]
VTH_MIN, VTH_MAX = 2.45, 2.55
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
WAVES = "waves.txt"

HELP = f"""\
Draws the datasheet's curves as PNG files in doc/ from fresh runs under
build/plots/ (waveforms stay there and are never committed):

  vth_trim.png     falling threshold after trim against temperature, tt, ss_cold
                   and ff_hot, from `signoff sim {CONFIG} trim --samples 0
                   --at temp={','.join(map(str, TEMPS))}` (build/plots/trim)
  ramps.png        VDD and RST_N on the 10 us and 1 ms power-up ramps at tt, code
                   16, from a copy of benches/ramp.sp that writes its waveforms
                   with wrdata (build/plots/ramp_tt)
  step_droop.png   VDD and RST_N on the 3.3 -> 2.3 V step at tt and ss_cold and
                   on the 50 ns droop at tt, each with the code that the
                   production trim gives for the corner's 27 C reading in the trim
                   run, from copies of benches/step.sp and droop.sp
                   (build/plots/steps_CORNER)
  trim_codes.png   falling threshold of each code 0..31 from the tt 27 C reading
                   of the trim run (kudmon.trim.thresholds)

The waveform decks run through signoff sim with throwaway configurations
build/plots/waves_CORNER.toml, which take the corners from the locked limits.
signoff extracts the reference core from build/ref_core.gds (`make layout`
writes it) and keeps the other blocks schematic; each caption says which core
its runs simulated, as read from their cells.spice. Any failed run, missing
value or missing waveform stops the script with an error; no figure is drawn
from a number that a run did not print. With -j 2 the runs take about 15
minutes.
"""


class PlotError(RuntimeError):
    """A run, a value or a waveform that a figure needs is missing or unreadable."""


# Readers

def read_values(path):
    """Rows of signoff's spec/values.csv as dicts, value as a float."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise PlotError(f"{path}: cannot be read: {e.strerror or e}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or [h.strip() for h in rows[0]] != VALUE_COLUMNS:
        raise PlotError(f"{path}: header must be {','.join(VALUE_COLUMNS)}")
    out = []
    for n, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(VALUE_COLUMNS):
            raise PlotError(f"{path}, line {n}: {len(row)} fields, not {len(VALUE_COLUMNS)}")
        rec = dict(zip(VALUE_COLUMNS, (f.strip() for f in row)))
        try:
            rec["value"] = float(rec["value"])
        except ValueError:
            raise PlotError(f"{path}, line {n}: value {rec['value']!r} is not a number") from None
        if not math.isfinite(rec["value"]):
            raise PlotError(f"{path}, line {n}: value {rec['value']} is not finite")
        out.append(rec)
    if not out:
        raise PlotError(f"{path}: no values")
    return out


def parse_where(where):
    """'ss_cold temp=-40.0 tramp=1m' -> ('ss_cold', {'temp': '-40.0', 'tramp': '1m'})."""
    if not where.split():
        raise PlotError("a value has no corner")
    corner, *rest = where.split()
    at = {}
    for item in rest:
        key, sep, value = item.partition("=")
        if not sep or not key or not value:
            raise PlotError(f"where {where!r}: {item!r} is not NAME=VALUE")
        at[key] = value
    return corner, at


def value(rows, row, corner, **at):
    """The one value of ROW at CORNER and the sweep point AT."""
    hits = []
    for r in rows:
        c, a = parse_where(r["where"])
        if r["row"] == row and c == corner and all(k in a and _same(a[k], v) for k, v in at.items()):
            hits.append(r["value"])
    where = " ".join([corner] + [f"{k}={v}" for k, v in at.items()])
    if len(hits) != 1:
        raise PlotError(f"{len(hits)} values of {row} at {where}, expected one")
    return hits[0]


def _same(a, b):
    try:
        return math.isclose(float(a), float(b))
    except ValueError:
        return str(a) == str(b)


def trim_curves(rows, corners=CORNERS, temps=TEMPS):
    """vth_fall at each corner, in the order of temps: {corner: [volts]}."""
    return {c: [value(rows, "vth_fall", c, temp=t) for t in temps] for c in corners}


def read_waves(path, names=("time", "v(vdd)", "v(rst_n)")):
    """Columns of a wrdata file (wr_vecnames, wr_singlescale); time must rise."""
    try:
        cols = spice.read_wrdata(path, list(names))
    except spice.SimulationError as e:
        raise PlotError(f"{path}: {e}") from None
    for n in names:
        if not all(math.isfinite(x) for x in cols[n]):
            raise PlotError(f"{path}: {n} is not finite everywhere")
    t = cols[names[0]]
    if any(b < a for a, b in zip(t, t[1:])):
        raise PlotError(f"{path}: {names[0]} does not rise monotonically")
    return cols


def core_source(cells):
    """'extracted' or 'schematic': the reference core in a run's cells.spice."""
    try:
        lines = pathlib.Path(cells).read_text().splitlines()
    except OSError as e:
        raise PlotError(f"{cells}: cannot be read: {e.strerror or e}") from None
    for i, line in enumerate(lines):
        if line.lower().split()[:2] == [".subckt", "ref_core"]:
            above = lines[i - 1].lower() if i else ""
            return "extracted" if above.startswith("* ref_core, extracted") else "schematic"
    raise PlotError(f"{cells}: no subcircuit ref_core")


def printed(log, names):
    """Figures that a run printed as 'name = number' in its log."""
    try:
        return spice.parse_figures(pathlib.Path(log).read_text(), names)
    except OSError as e:
        raise PlotError(f"{log}: cannot be read: {e.strerror or e}") from None
    except spice.SimulationError as e:
        raise PlotError(f"{log}: {e}") from None


# Runs

def signoff_sim(config, benches, out, jobs, corner=None, at=None, samples=None):
    """One signoff sim into OUT; PlotError when it fails."""
    cmd = ["signoff", "sim", str(config), *benches, "--out", str(out), "-j", str(jobs)]
    if corner:
        cmd += ["--corner", corner]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    if at:
        cmd += ["--at", at]
    print("$ " + " ".join(cmd), flush=True)
    try:
        proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise PlotError("signoff is not installed") from None
    pathlib.Path(out).mkdir(parents=True, exist_ok=True)
    (pathlib.Path(out) / "sim.log").write_text(proc.stdout + proc.stderr)
    # A missed row also exits 1; the figure still shows it, and a run that
    # failed leaves its value missing, which the figure refuses.
    missed = [l for l in proc.stdout.splitlines() if l.startswith("row ") and ", missed" in l]
    if proc.returncode != 0 and not missed:
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
        raise PlotError(f"signoff sim {' '.join(benches)} failed ({out}/sim.log):\n{tail}")
    for line in missed:
        print("  " + line)


def wave_deck(text, code):
    """A bench deck with the code set and its VDD and RST_N written by wrdata."""
    lines = spice.set_params(text, code=code).splitlines()
    saves = [i for i, l in enumerate(lines) if l.split()[:1] == ["save"]]
    trans = [i for i, l in enumerate(lines) if l.split()[:1] == ["tran"]]
    if len(saves) != 1 or len(trans) != 1:
        raise PlotError(f"deck {lines[0] if lines else ''!r}: expected one save and one tran line")
    for vec in ("v(vdd)", "v(rst_n)"):
        if vec not in lines[saves[0]].split():
            lines[saves[0]] += f" {vec}"
    lines[trans[0] + 1:trans[0] + 1] = [
        "set wr_vecnames", "set wr_singlescale", f"wrdata {WAVES} v(vdd) v(rst_n)"]
    lines[0] += f" (copy that writes {WAVES})"
    return "\n".join(lines) + "\n"


def wave_config(corner, code):
    """A throwaway configuration: signoff/kudmon.toml plus the three deck copies."""
    decks = BUILD / "decks" / corner
    decks.mkdir(parents=True, exist_ok=True)
    lines = ["# Throwaway configuration of doc/plots.py: bench copies that write waveforms.",
             f'include = "{CONFIG}"', f'name = "plots-{corner}"']
    for name, c in (("ramp", trim.CODE_NOMINAL), ("step", code), ("droop", code)):
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        (decks / f"{name}.sp").write_text(wave_deck(text, c))
        lines += ["", "[[bench]]", f'name = "{name}_waves"',
                  f'deck = "{(decks / name).relative_to(ROOT)}.sp"']
    cfg = BUILD / f"waves_{corner}.toml"
    cfg.write_text("\n".join(lines) + "\n")
    return cfg.relative_to(ROOT)


def trim_code_from_log(log):
    """(reading, code) from a trim run's command.log; the code is checked against trim.py."""
    fig = printed(log, ["reading_v", "code"])
    code = trim.trim_code(fig["reading_v"])
    if code != fig["code"]:
        raise PlotError(f"{log}: code {fig['code']:g} printed, trim.py gives {code}")
    return fig["reading_v"], code


def run_folder(out, bench, folder):
    path = pathlib.Path(out) / "spec" / bench / folder
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def sources(folders):
    """Caption words for the reference core's netlist in the given run folders."""
    seen = {core_source(f / "cells.spice") for f in folders}
    if seen == {"extracted"}:
        return "reference core extracted from build/ref_core.gds, other blocks schematic"
    if seen == {"schematic"}:
        return "all blocks schematic"
    raise PlotError(f"the runs of one figure mix reference core netlists: {sorted(seen)}")


# Figures

def _figure(plt, caption):
    fig = plt.figure(figsize=(8, 5), dpi=100)
    fig.text(0.01, 0.01, caption, fontsize=7, va="bottom", ha="left")
    return fig


def _save(fig, plt, name, caption):
    path = DOC / name
    fig.texts[0].set_text(textwrap.fill(caption, 150))
    fig.savefig(path, dpi=100)
    plt.close(fig)
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path} was not written")
    print(f"{name} ({path.stat().st_size // 1024} kB): {caption}")
    return path


def plot_trim(plt, rows, out):
    curves = trim_curves(rows)
    folders = [run_folder(out, "trim", f"{c}_temp_{float(t)}") for c in CORNERS for t in TEMPS]
    cap = ("Falling threshold after the production trim (one 27 C reading at code 16), no mismatch; "
           f"limits 2.45..2.55 V. signoff sim {CONFIG} trim --samples 0 "
           f"(build/plots/trim); {sources(folders)}.")
    fig = _figure(plt, cap)
    ax = fig.add_axes([0.1, 0.2, 0.86, 0.72])
    for c, mark in zip(CORNERS, "osd"):
        ax.plot(TEMPS, curves[c], marker=mark, label=c)
    for lim, label in ((VTH_MIN, "limits"), (VTH_MAX, None)):
        ax.axhline(lim, color="red", ls="--", lw=1, label=label)
    ax.axhline(trim.TARGET_V, color="gray", ls=":", lw=1)
    ax.set_ylim(2.43, 2.57)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("falling threshold (V)")
    ax.set_title("Falling threshold after trim")
    ax.legend(loc="upper left")
    ax.grid(alpha=0.3)
    return _save(fig, plt, "vth_trim.png", cap)


def _waves(ax, w, t0, t1, scale, offset=0.0):
    """VDD and RST_N from t0 to t1 on one axis."""
    idx = [i for i, t in enumerate(w["time"]) if t0 <= t <= t1]
    if len(idx) < 10:
        raise PlotError(f"fewer than 10 points from {t0:g} to {t1:g} s")
    t = [(w["time"][i] - offset) * scale for i in idx]
    ax.plot(t, [w["v(vdd)"][i] for i in idx], label="VDD")
    ax.plot(t, [w["v(rst_n)"][i] for i in idx], label="RST_N")
    ax.grid(alpha=0.3)


# The 10 us ramp's release waits for REF_OK's hold-off: a log time axis shows both.
RAMPS = [("10u", 1e6, "us, log", 0.3e-6, 600e-6), ("1m", 1e3, "ms", 0.0, 1.2e-3)]


def plot_ramps(plt, out):
    fig = _figure(plt, "")
    folders = []
    for k, (tramp, scale, unit, start, stop) in enumerate(RAMPS):
        folder = run_folder(out, "ramp_waves", f"tt_tramp_{tramp}")
        folders.append(folder)
        w = read_waves(folder / WAVES)
        f = printed(folder / "run.log", ["held_ratio", "release_mv"])
        rel, held = f["release_mv"], f["held_ratio"]
        ax = fig.add_axes([0.08 + 0.48 * k, 0.2, 0.4, 0.64])
        _waves(ax, w, start, stop, scale)
        if start > 0:
            ax.set_xscale("log")
        ax.axhline(1.0, color="gray", ls=":", lw=1, label="1.0 V")
        ax.set_xlabel(f"time ({unit})")
        ax.set_ylabel("V")
        ax.set_title(f"0 -> 3.6 V in {tramp}s, tt\nrelease {rel:+.0f} mV from the static threshold"
                     f"\nRST_N/VDD from 1.0 V at most {held:.3f}", fontsize=9)
        ax.legend(loc="upper left")
    cap = ("Power-up ramps at tt (27 C), code 16, RST_N into 100 kohm and 1 pF; the figures are the "
           "measures of benches/measure_ramp.spi in the same runs. Copy of benches/ramp.sp with "
           f"wrdata, through signoff sim (build/plots/ramp_tt); {sources(folders)}.")
    return _save(fig, plt, "ramps.png", cap)


def plot_steps(plt, runs):
    """runs: {corner: (out, code)}; the step at each corner, the droop at tt."""
    fig = _figure(plt, "")
    panels = [("step", c) for c in runs] + [("droop", "tt")]
    width = 0.88 / len(panels)
    folders = []
    for k, (bench, corner) in enumerate(panels):
        out, code = runs[corner]
        folder = run_folder(out, f"{bench}_waves", corner)
        folders.append(folder)
        w = read_waves(folder / WAVES)
        if bench == "step":
            what = "3.3 -> 2.3 V step"
            note = f"asserted {printed(folder / 'run.log', ['assert_ns'])['assert_ns']:.0f} ns after the edge"
        else:
            what = "50 ns droop to 2.3 V"
            note = f"RST_N at least {printed(folder / 'run.log', ['rst_min_v'])['rst_min_v']:.2f} V"
        ax = fig.add_axes([0.08 + width * k, 0.22, width - 0.03, 0.68])
        _waves(ax, w, 999.9e-6, 1001.5e-6, 1e9, offset=1e-3)
        ax.axhline(trim.TARGET_V, color="gray", ls=":", lw=1, label="2.50 V")
        ax.set_ylim(-0.1, 3.8)
        ax.set_xlabel("time from the edge (ns)")
        if k == 0:
            ax.set_ylabel("V")
            ax.legend(loc="center right", fontsize=8)
        else:
            ax.set_yticklabels([])
        ax.set_title(f"{what}\n{corner}, code {code}", fontsize=9)
        ax.text(0.95, 0.04, note, transform=ax.transAxes, ha="right", fontsize=8)
    cap = ("Supply step and droop with 10 ns edges at 1 ms, RST_N into 100 kohm and 1 pF; each corner at "
           "the code that the production trim gives for its own 27 C reading (build/plots/trim). "
           "Copies of benches/step.sp and droop.sp with wrdata, through signoff sim "
           f"(build/plots/steps_tt, steps_ss_cold); {sources(folders)}.")
    return _save(fig, plt, "step_droop.png", cap)


def plot_codes(plt, reading, folder):
    vth = trim.thresholds(reading, trim.load_table())
    code = trim.trim_code(reading)
    aim = getattr(trim, "AIM_V", trim.TARGET_V)
    cap = (f"Falling threshold of each trim code predicted from one reading, {reading:.4f} V at code 16 "
           f"(tt, 27 C, build/plots/trim; {sources([folder])}), by kudmon.trim.thresholds "
           f"and kudmon/divider_ratios.csv; the trim takes the code nearest its aim, {aim:.2f} V.")
    fig = _figure(plt, cap)
    ax = fig.add_axes([0.1, 0.2, 0.86, 0.72])
    ax.plot(range(len(vth)), vth, marker="o", ms=3, lw=1)
    ax.plot([code], [vth[code]], marker="o", ms=9, mfc="none", color="black", ls="",
            label=f"trimmed: code {code}, {vth[code]:.3f} V")
    ax.axhspan(trim.TARGET_V * 0.98, trim.TARGET_V * 1.02, color="green", alpha=0.15,
               label="2.50 V +-2 %")
    ax.axvline(trim.CODE_NOMINAL, color="gray", ls=":", lw=1)
    ax.set_xlabel("trim code (pins TRIM4..0 = code XOR 16)")
    ax.set_ylabel("falling threshold (V)")
    ax.set_title("Trim codes")
    ax.legend(loc="upper left")
    ax.grid(alpha=0.3)
    return _save(fig, plt, "trim_codes.png", cap)


def main(argv=None):
    ap = argparse.ArgumentParser(description=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-j", type=int, default=2, help="cores for each signoff sim (default 2)")
    ap.add_argument("--reuse", action="store_true",
                    help="draw from the runs already under build/plots, simulating nothing")
    a = ap.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("plots: matplotlib is missing (python3 -m pip install matplotlib)")

    def sim(config, benches, out, **kw):
        if not a.reuse:
            signoff_sim(config, benches, out, a.j, **kw)

    try:
        if not GDS.is_file():
            raise PlotError(f"{GDS.relative_to(ROOT)} is missing: run `make layout` first")
        BUILD.mkdir(parents=True, exist_ok=True)
        trim_out = BUILD / "trim"
        sim(CONFIG, ["trim"], trim_out, samples=0, at="temp=" + ",".join(map(str, TEMPS)))
        rows = read_values(trim_out / "spec" / "values.csv")
        codes = {}
        for corner in ("tt", "ss_cold"):
            folder = run_folder(trim_out, "trim", f"{corner}_temp_27.0")
            codes[corner] = trim_code_from_log(folder / "command.log")
        plot_trim(plt, rows, trim_out)
        plot_codes(plt, codes["tt"][0], run_folder(trim_out, "trim", "tt_temp_27.0"))

        runs = {}
        for corner in ("tt", "ss_cold"):
            code = codes[corner][1]
            cfg = wave_config(corner, code)
            out = BUILD / f"steps_{corner}"
            benches = ["step_waves", "droop_waves"] if corner == "tt" else ["step_waves"]
            sim(cfg, benches, out, corner=corner)
            runs[corner] = (out, code)
            if corner == "tt":
                ramp_out = BUILD / "ramp_tt"
                sim(cfg, ["ramp_waves"], ramp_out, corner="tt", at="tramp=10u,1m")
        plot_ramps(plt, ramp_out)
        plot_steps(plt, runs)
    except (PlotError, trim.TrimError, spice.SimulationError) as e:
        sys.exit(f"plots: {e}")


if __name__ == "__main__":
    main()
