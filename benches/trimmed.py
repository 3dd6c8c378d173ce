#!/usr/bin/env python3
"""Command bench: the production trim, then a deck with the trimmed code.

    python3 benches/trimmed.py trim     # vth_fall_v at the run's temperature
    python3 benches/trimmed.py step     # assert_ns with the trimmed code
    python3 benches/trimmed.py droop    # rst_min_v with the trimmed code

Each run (one corner and mismatch sample, set by signoff) first takes one
reading of the falling threshold at 27 C with the nominal code 16 (deck
benches/threshold.sp), gives it to kudmon.trim for the code, as production
trim does, and then runs the deck of the figure at the run's own temperature
with that code. Every deck starts with $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so all see the same mismatch draw. Exits non-zero when a simulation fails.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from kudmon import spice, trim  # noqa: E402

DECKS = {"trim": ("threshold.sp", ["vth_fall_v"]),
         "step": ("step.sp", ["assert_ns"]),
         "droop": ("droop.sp", ["rst_min_v"])}


def main(which):
    if which not in DECKS:
        sys.exit(f"trimmed.py: no bench {which!r}; the benches are {', '.join(DECKS)}")
    spice.require_signoff_env("trimmed.py")
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        reading = spice.run(spice.signoff_deck("threshold.sp", temp=27, code=16), run_dir, "reading",
                            ["vth_fall_v"])["vth_fall_v"]
        code = trim.trim_code(reading)
        name, wanted = DECKS[which]
        figures = spice.run(spice.signoff_deck(name, code=code), run_dir, which, wanted)
    except (spice.SimulationError, trim.TrimError) as e:
        sys.exit(f"trimmed.py {which}: {e}")
    print(f"reading_v = {reading:.6g}")
    print(f"code = {code}")
    for k in wanted:
        print(f"{k} = {figures[k]:.6g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
