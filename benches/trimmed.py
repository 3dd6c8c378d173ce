#!/usr/bin/env python3
"""Command bench: the production trim, then a deck with the trimmed code.

    python3 benches/trimmed.py trim     # vth_fall_v at the run's temperature
    python3 benches/trimmed.py step     # assert_ns with the trimmed code
    python3 benches/trimmed.py droop    # rst_min_v with the trimmed code
    python3 benches/trimmed.py holdoff  # held_ratio: supply events inside the hold-off
    python3 benches/trimmed.py ramp     # release_mv on the 1 ms ramp with the trimmed code

Each run (one corner and mismatch sample, set by signoff) first takes one
reading of the falling threshold at 27 C with the nominal code 16 (deck
benches/threshold.sp), gives it to kudmon.trim for the code, as production
trim does, and then runs the deck of the figure at the run's own temperature
with that code. holdoff first runs the plain power-up (benches/holdoff.sp),
then the step and the droop at 0.75 and 0.9 of the time from REF_OK's rise
to the release. Every deck starts with $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so all see the same mismatch draw. Exits non-zero when a simulation fails.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from kudmon import spice, trim  # noqa: E402

DECKS = {"trim": ("threshold.sp", ["vth_fall_v"]),
         "step": ("step.sp", ["assert_ns"]),
         "droop": ("droop.sp", ["rst_min_v"]),
         "holdoff": ("holdoff.sp", ["held_ratio"]),
         "ramp": ("ramp.sp", ["release_mv", "release_lag_us"])}
PARAMS = {"ramp": {"tramp": "1m"}}
# supply events inside the hold-off: (name, time at 2.3 V); the step stays
EVENTS = (("step", "1"), ("droop", "50n"))
FRACTIONS = (0.75, 0.9)


def holdoff(run_dir, code):
    """The largest RST_N/VDD over the events, from each edge to the plain
    power-up's release (1 us before it) or, after the step, to the deck's end."""
    plain = spice.run(spice.signoff_deck("holdoff.sp", code=code, tend="400u"), run_dir, "plain",
                      ["t_ok_us", "t_rel_us"])
    t_ok, t_rel = plain["t_ok_us"], plain["t_rel_us"]
    if not 0 < t_ok < t_rel:
        raise spice.SimulationError(f"holdoff: REF_OK rises at {t_ok} us, RST_N is released at {t_rel} us")
    print(f"t_ok_us = {t_ok:.6g}")
    print(f"t_rel_us = {t_rel:.6g}")
    worst = None
    for name, tdur in EVENTS:
        for f in FRACTIONS:
            t_ev = t_ok + f * (t_rel - t_ok)
            t_win = t_rel + 20 if name == "step" else t_rel - 1
            deck = spice.signoff_deck("holdoff.sp", code=code, tev=f"{t_ev:.4f}u", tdur=tdur,
                                      twin=f"{t_win:.4f}u", tend=f"{t_rel + 20:.4f}u")
            r = spice.run(deck, run_dir, f"{name}_{round(100 * f)}", ["held_ratio"])["held_ratio"]
            print(f"{name}_{round(100 * f)}_held_ratio = {r:.6g}")
            worst = r if worst is None else max(worst, r)
    return {"held_ratio": worst}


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
        if which == "holdoff":
            figures = holdoff(run_dir, code)
        else:
            figures = spice.run(spice.signoff_deck(name, code=code, **PARAMS.get(which, {})), run_dir,
                                which, wanted)
    except (spice.SimulationError, trim.TrimError) as e:
        sys.exit(f"trimmed.py {which}: {e}")
    print(f"reading_v = {reading:.6g}")
    print(f"code = {code}")
    for k in wanted:
        print(f"{k} = {figures[k]:.6g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
