#!/usr/bin/env python3
"""Run one plain ngspice deck at one corner of signoff/kudmon.limits.toml.

For block benches outside signoff (make targets and design runs). The deck
holds the circuit, sources and measures but no models: this script writes a
header with the kit's model files for the corner, the corner's temperature
and supply as .temp and .param vdd, and includes the deck by its absolute
path, so that the deck's own relative .include lines resolve from benches/.
Each run has its own folder: build/blocks/DECK/CORNER[-TAG]/.

    python3 tools/blocksim.py benches/blocks/ref_core_op.sp --corner tt
    python3 tools/blocksim.py DECK --corner ss_cold --temp 105 --vdd 2.45 --param code=16
    python3 tools/blocksim.py DECK --corner ss_cold --res low --cap low   # a crossing

Prints the deck's output; exits non-zero when ngspice fails or prints an
error, so that a failed simulation is never read as a figure.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kudmon import spice  # noqa: E402
LIMITS = ROOT / "signoff" / "kudmon.limits.toml"
RES = {None: "nom", "high": "high", "low": "low"}
RESCAP = {None: "typical", "high": "high", "low": "low"}


def corners():
    with open(LIMITS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def header(corner, temp, vdd):
    lib = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not lib.is_dir():
        sys.exit(f"blocksim: no sky130A models under {lib}")
    p, r, c = corner["process"], corner.get("res"), corner.get("cap")
    inc = [f"continuous/parameters_fet_{p}.spice",
           f"continuous/parameters_res_{RES[r]}.spice",
           f"continuous/parameters_cap_{RES[c]}.spice",
           "continuous/models_global.spice", "continuous/models_fet.spice",
           "continuous/models_bjt.spice", "continuous/models_diodes.spice",
           "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
           f"corners/{p}.spice", f"corners/{p}/specialized_cells.spice",
           f"rescap/res_{RESCAP[r]}__cap_{RESCAP[c]}.spice",
           f"rescap/res_{RESCAP[r]}__cap_{RESCAP[c]}__lin.spice"]
    lines = [f"* {corner['name']}: {p}, {vdd} V, {temp} C, res {r or 'nom'}, cap {c or 'nom'}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {lib / i}" for i in inc]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--res", choices=["low", "nom", "high"], help="resistor corner, instead of the corner's")
    ap.add_argument("--cap", choices=["low", "nom", "high"], help="capacitor corner, instead of the corner's")
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE, as .param")
    ap.add_argument("--tag", default="", help="suffix of the run folder")
    a = ap.parse_args()
    table = corners()
    if a.corner not in table:
        sys.exit(f"blocksim: no corner {a.corner!r}; the corners are {', '.join(table)}")
    corner = dict(table[a.corner])
    for key in ("res", "cap"):
        value = getattr(a, key)
        if value:
            corner[key] = None if value == "nom" else value
    temp = corner["temp"] if a.temp is None else a.temp
    vdd = corner["vdd"] if a.vdd is None else a.vdd
    deck = pathlib.Path(a.deck).resolve()
    if not deck.is_file():
        sys.exit(f"blocksim: no deck {a.deck}")
    run = ROOT / "build" / "blocks" / deck.stem / (a.corner + (f"-{a.tag}" if a.tag else ""))
    run.mkdir(parents=True, exist_ok=True)
    text = f"* {deck.name} at {a.corner}\n" + header(corner, temp, vdd)
    text += f".include {deck}\n"
    # after the deck, so that a value given here wins over the deck's default
    for p in a.param:
        text += f".param {p}\n"
    text += ".end\n"
    (run / "run.sp").write_text(text)
    (run / ".spiceinit").write_text(spice.SPICEINIT)
    # decks include the project's files as $ROOT/...
    env = dict(os.environ, ROOT=str(ROOT))
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                          env=env)
    (run / "run.log").write_text(proc.stdout + proc.stderr)
    sys.stdout.write(proc.stdout)
    bad = [l for l in (proc.stdout + proc.stderr).splitlines()
           if l.lower().startswith("error") or "failed" in l.lower() or "simulation interrupted" in l.lower()]
    if proc.returncode != 0 or bad:
        sys.stderr.write("".join(b + "\n" for b in bad))
        sys.exit(f"blocksim: ngspice failed on {a.deck} at {a.corner} (log: {run / 'run.log'})")


if __name__ == "__main__":
    main()
