#!/usr/bin/env python3
"""Design-review run DR8: the reference's current held at zero by the bench.

Copies the cells into build/ref_dead/, where the copy of ref_core gets one
bench element, a 0 V source that holds the mirror's gate line PG at VDD, so
that VREF, IBC and IBD carry no current. The whole monitor is then ramped
0 -> 3.6 V in 1 ms at the corner; RST_N must stay below 0.1 x VDD from
VDD = 1.0 V to 3.6 V. Prints held_ratio_dead (the largest RST_N/VDD there) and
vref_max_dead, and exits non-zero when the run fails or RST_N is released.

    python3 tools/ref_dead.py --corner tt
"""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kudmon import spice  # noqa: E402

DECK = """* DR8: the whole monitor with the reference's current held at zero
.param code=16
.include {harness}
vsup sup 0 pwl(0 0 1m 3.6 1.05m 3.6)
vtend tend 0 1.05m
.control
save v(vdd) v(rst_n) v(xdut.vref)
tran 200n 1.05m 0 1u
.endc
.include {measure}
.end
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    out = ROOT / "build" / "ref_dead"
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "benches").mkdir(parents=True, exist_ok=True)
    for f in (ROOT / "cells").glob("*.spice"):
        text = f.read_text()
        if f.name == "ref_core.spice":
            text, n = re.subn(r"^(\.ends ref_core)", "* bench hold (DR8 run only): PG at VDD, no current\n"
                              "vhold_dead pg vdd 0\n\\1", text, flags=re.M)
            if n != 1:
                sys.exit("ref_dead: no '.ends ref_core' in cells/ref_core.spice")
        (out / "cells" / f.name).write_text(text)
    cells = "".join(f".include {out / 'cells' / n}.spice\n"
                    for n in ("ref_core", "divider", "comparator", "deglitch", "rst_out", "kudmon"))
    harness = (ROOT / "benches" / "harness.spi").read_text().replace(
        ".include $ROOT/cells/kudmon.spice", cells)
    (out / "benches" / "harness.spi").write_text(harness)
    deck = out / "benches" / "ref_dead.sp"
    deck.write_text(DECK.format(harness=out / "benches" / "harness.spi",
                               measure=ROOT / "benches" / "measure_hold.spi"))
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "blocksim.py"), str(deck),
                           "--corner", a.corner], capture_output=True, text=True)
    sys.stdout.write(proc.stdout)
    sys.stderr.write(proc.stderr)
    if proc.returncode:
        sys.exit(proc.returncode)
    try:
        ratio = spice.parse_figures(proc.stdout, ["held_ratio_dead"])["held_ratio_dead"]
    except spice.SimulationError as e:
        sys.exit(f"ref_dead: {e}")
    verdict = "held" if ratio <= 0.1 else "RELEASED"
    print(f"DR8 at {a.corner}: RST_N/VDD at most {ratio:.4g} from VDD = 1.0 V to 3.6 V: {verdict}")
    sys.exit(0 if ratio <= 0.1 else 1)


if __name__ == "__main__":
    main()
