#!/usr/bin/env python3
"""Model threshold against the whole monitor."""
import argparse
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from kudmon import model, spice  # noqa: E402

CODE = 16
# threshold.sp's falling ramp: 3.1 to 2.0 V in 0.7 ms
VDD_SLOPE = 1.1 / 0.7e-3
# the offset's supplies span the trim range's readings (2.27..2.77 V) with room;
# benches/model/measure_offset.spi sweeps the same list
OFFSET_SUPPLIES = (2.10, 2.20, 2.30, 2.40, 2.50, 3.00)


def offset_names(supplies=OFFSET_SUPPLIES):
    """The figures that measure_offset.spi prints, one a supply."""
    return [f"vos_mv_{round(v * 100)}" for v in supplies]


def rising(xs, *ys):
    """The points sorted by x."""
    order = sorted(range(len(xs)), key=xs.__getitem__)
    return [[seq[i] for i in order] for seq in (xs,) + ys]


def block_params(run_dir):
    """The model's parameters from the three block decks at this run's corner."""
    deck = spice.signoff_deck
    ramp = spice.run(deck("model/vref.sp"), run_dir, "vref", ["vref_ramp_v", "vref_start_v"])
    c = spice.read_wrdata(run_dir / "vref_vdd.txt", ["v-sweep", "v(vref)", "i(vic)", "i(vid)"])
    vdd, vref, ibc, ibd = rising(c["v-sweep"], c["v(vref)"], c["i(vic)"], c["i(vid)"])
    at = lambda ys, name: model.interpolate(vdd, ys, name)(2.5)  # noqa: E731
    vref25, ibc25, ibd25 = at(vref, "VREF"), at(ibc, "IBC"), at(ibd, "IBD")
    if not (0.9 < vref25 < 1.6 and ibc25 > 0 and ibd25 > 0):
        raise spice.SimulationError(
            f"ref_core at 2.5 V: VREF {vref25:.4f} V, IBC {ibc25:.3g} A, IBD {ibd25:.3g} A: not started")

    # the DC sweep and the transient must hold the same state at 3.1 V
    vref31 = model.interpolate(vdd, vref, "VREF")(3.1)
    if abs(ramp["vref_start_v"] - vref31) > 0.01:
        raise spice.SimulationError(
            f"ref_core: VREF {ramp['vref_start_v']:.4f} V after the 1 ms start against "
            f"{vref31:.4f} V at DC: one of them is not the started state")
    r = spice.run(deck("model/divider.sp", code=CODE), run_dir, "divider", ["r_fall", "r_rise"])

    names = offset_names()
    wanted = names + ["released", "ramp_trip_mv", "bad_trip_mv"]
    slope_tap = r["r_fall"] * VDD_SLOPE
    d = spice.run(deck("model/detect.sp", vref_in=f"{vref25:.6f}", ibc_a=f"{ibc25:.6e}",
                       ibd_a=f"{ibd25:.6e}", slope=f"{slope_tap:.6g}"),
                  run_dir, "detect", wanted)
    if d["released"] < 0.9:
        raise spice.SimulationError(f"detect: RST_N at {d['released']:.3f} x VDD before the ramp, "
                                    "not released")
    vos = [d[n] / 1000 for n in names]
    vos25 = model.interpolate(OFFSET_SUPPLIES, vos, "offset")(2.5)
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "code": CODE,
        "vref_vdd": vdd, "vref": vref,
        # VREF's error on the falling ramp against DC
        "vref_ramp_v": ramp["vref_ramp_v"] - vref25,
        "vos_vdd": list(OFFSET_SUPPLIES), "vos": vos,
        "r_fall": r["r_fall"], "r_rise": r["r_rise"],
        # TAP's fall past the DC trip before RST_N falls
        "lag_v": vos25 - d["ramp_trip_mv"] / 1000,
        "comparator_lag_v": vos25 - d["bad_trip_mv"] / 1000,
        "ibc_a": ibc25, "ibd_a": ibd25,
    }


def main(argv=None):
    args = argparse.ArgumentParser(description="Model threshold against the whole monitor.")
    args.add_argument("--model-only", action="store_true",
                      help="the model's block decks alone, without the whole-monitor deck")
    args = args.parse_args(argv)
    spice.require_signoff_env("model.py")
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        params = block_params(run_dir)
        path = run_dir / "model_params.json"
        path.write_text(json.dumps(params, indent=1) + "\n")
        vth_model = model.threshold_from(model.load_params(path))
        if not args.model_only:
            vth_circuit = spice.run(spice.signoff_deck("threshold.sp", code=CODE), run_dir,
                                    "circuit", ["vth_fall_v"])["vth_fall_v"]
    except (spice.SimulationError, model.ModelError) as e:
        sys.exit(f"model.py: {e}")
    vref25 = model.interpolate(params["vref_vdd"], params["vref"])(2.5)
    print(f"vref_v = {vref25:.6g}")
    print(f"vref_ramp_mv = {1000 * params['vref_ramp_v']:.4g}")
    print(f"vos_mv = {1000 * model.interpolate(params['vos_vdd'], params['vos'])(2.5):.4g}")
    print(f"lag_mv = {1000 * params['lag_v']:.4g}")
    print(f"r_fall = {params['r_fall']:.6g}")
    print(f"vth_model_v = {vth_model:.6g}")
    if args.model_only:
        return
    print(f"vth_circuit_v = {vth_circuit:.6g}")
    print(f"vth_diff_mv = {1000 * (vth_model - vth_circuit):.4g}")
    print(f"vth_err_mv = {1000 * abs(vth_model - vth_circuit):.4g}")


if __name__ == "__main__":
    main()
