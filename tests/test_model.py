"""Tests of the threshold error and noise model."""
import importlib.util
import json
import math
import pathlib

import pytest

from kudmon import model, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# fixed point
def test_constant_reference_gives_vref_over_r():
    assert model.falling_threshold(1.2, 0.48) == pytest.approx(2.5, abs=1e-6)
    # a factor of 2 in the ratio shows
    assert model.falling_threshold(1.2, 0.24) == pytest.approx(5.0, abs=1e-6)


def test_reference_read_at_the_trip_supply_not_the_corners():
    # 3 mV/V of line regulation, VREF = 1.2 V at 2.0 V
    vref = lambda v: 1.2 + 0.003 * (v - 2.0)  # noqa: E731
    vth = model.falling_threshold(vref, 0.48)
    assert vth == pytest.approx(1.194 / 0.477, abs=1e-6)
    # read at the corner's 3.3 V instead, the threshold is 5 mV higher
    assert vref(3.3) / 0.48 - vth == pytest.approx(0.00498, abs=2e-5)


def test_offset_raises_and_lag_lowers_the_threshold():
    base = model.falling_threshold(1.2, 0.48)
    assert model.falling_threshold(1.2, 0.48, vos=0.005) - base == pytest.approx(0.005 / 0.48, abs=1e-6)
    assert model.falling_threshold(1.2, 0.48, lag=0.001) - base == pytest.approx(-0.001 / 0.48, abs=1e-6)


def test_offset_as_a_function_of_supply():
    vos = lambda v: 0.001 * (v - 2.5)  # noqa: E731
    assert model.falling_threshold(1.2, 0.48, vos=vos) == pytest.approx(2.5, abs=1e-6)


def test_ratio_outside_zero_to_one_is_refused():
    with pytest.raises(model.ModelError):
        model.falling_threshold(1.2, 1.5)


def test_a_fixed_point_that_runs_away_is_an_error():
    with pytest.raises(model.ModelError, match="did not settle"):
        model.falling_threshold(lambda v: 0.6 * v, 0.48, max_iter=50)


# trim residual
def test_ptat_residual_known_answer():
    assert model.ptat_residual(0.010, 105) == pytest.approx(0.010 * 78 / 300.15, rel=1e-9)
    assert model.ptat_residual(0.010, -40) == pytest.approx(-0.010 * 67 / 300.15, rel=1e-9)
    assert model.ptat_residual(0.010, 27) == 0
    assert model.ptat_residual(-0.010, 105) < 0


def test_worst_in_both_orders():
    assert model.worst([0.002, -0.003]) == -0.003
    assert model.worst([-0.003, 0.002]) == -0.003
    assert model.worst([0.004, -0.003]) == 0.004
    assert model.worst([-0.003, 0.004]) == 0.004
    with pytest.raises(model.ModelError):
        model.worst([])


# spread
def test_threshold_sigma_known_answer():
    assert model.threshold_sigma(2.5, 0.48, 0.0024) == pytest.approx(0.005, rel=1e-9)
    assert model.threshold_sigma(2.5, 0.48, 0.0, sigma_r_rel=0.001) == pytest.approx(0.0025)
    assert model.threshold_sigma(2.5, 0.48, 0.0018, 0.0024) == pytest.approx(0.003 / 0.48)


def test_trimmed_sigma_is_the_steps_rounding_without_drift():
    assert model.trimmed_sigma(0.0236, 0.0, 0.48) == pytest.approx(0.0236 / math.sqrt(12))
    assert model.trimmed_sigma(0.0, 0.0024, 0.48) == pytest.approx(0.005)


# interpolation
def test_interpolate_inside_and_outside():
    f = model.interpolate([2.0, 3.0], [1.0, 1.1])
    assert f(2.5) == pytest.approx(1.05)
    with pytest.raises(model.ModelError, match="outside"):
        f(3.5)
    with pytest.raises(model.ModelError):
        model.interpolate([3.0, 2.0], [1.0, 1.1])


# false trips
def white(s0, f_max, n=2001):
    freqs = [f_max * i / (n - 1) for i in range(n)]
    return freqs, [s0] * n


def test_false_trip_rate_of_white_noise_without_filter():
    freqs, psd = white(1e-12, 1e6)                  # sigma 1 mV
    log10_rate, sigma = model.false_trip_log10(0.005, freqs, psd, 0.0)
    assert sigma == pytest.approx(1e-3, rel=1e-6)
    expect = math.log10(1e6 / math.sqrt(3) * model.SECONDS_PER_YEAR) - 12.5 / math.log(10)
    assert log10_rate == pytest.approx(expect, abs=1e-3)


def test_deglitch_filter_lowers_the_rate():
    freqs, psd = white(1e-12, 1e8)
    bare, _ = model.false_trip_log10(0.005, freqs, psd, 0.0)
    filtered, sigma = model.false_trip_log10(0.005, freqs, psd, 100e-9)
    assert filtered < bare
    # a 100 ns average passes about 1/(2 t) of white noise
    assert sigma == pytest.approx(math.sqrt(1e-12 / (2 * 100e-9)), rel=0.05)


def test_false_trip_rejects_negative_density_and_margin():
    freqs, psd = white(1e-12, 1e6, 5)
    with pytest.raises(model.ModelError, match="negative"):
        model.false_trip_log10(0.005, freqs, psd[:-1] + [-1e-15], 0.0)
    with pytest.raises(model.ModelError, match="margin"):
        model.false_trip_log10(-0.005, freqs, psd, 0.0)


# ratio table
def test_divider_ratios_from_the_table():
    r_fall, r_rise = model.divider_ratios()
    assert len(r_fall) == len(r_rise) == 32
    assert all(rr < rf for rf, rr in zip(r_fall, r_rise))
    assert r_fall[16] == pytest.approx(636 / 1325, rel=1e-6)


def test_divider_ratios_garbled(tmp_path):
    bad = tmp_path / "ratios.csv"
    bad.write_text("code,pins,r_fall,r_rise\n0,10000,x,y\n")
    with pytest.raises(model.ModelError):
        model.divider_ratios(bad)


# parameter file
GOOD = {"corner": "tt", "temp_c": 27.0, "code": 16,
        "vref_vdd": [2.0, 3.0], "vref": [1.2, 1.203],
        "vos_vdd": [2.4, 2.6], "vos": [-0.001, -0.001],
        "vref_ramp_v": -0.0015, "r_fall": 0.48, "lag_v": 0.0004}


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_threshold_from_a_parameter_file(tmp_path):
    vth = model.threshold_from(model.load_params(write(tmp_path, GOOD)))
    # (1.2 + 0.003 (V - 2) - 0.0015 - 0.001 - 0.0004) / 0.48
    assert vth == pytest.approx((1.2 - 0.006 - 0.0029) / 0.477, abs=1e-6)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot be read"):
        model.load_params(tmp_path / "none.json")


def test_garbled_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_params(write(tmp_path, '{"corner": "tt", '))


@pytest.mark.parametrize("key,value,msg", [
    ("r_fall", None, "no r_fall"),
    ("r_fall", "0.48", "not a number"),
    ("r_fall", float("nan"), "not a number"),
    ("code", 16.5, "not an integer"),
    ("vref", [1.2, "x"], "not a list of numbers"),
])
def test_bad_parameter(tmp_path, key, value, msg):
    data = dict(GOOD)
    if value is None:
        del data[key]
    else:
        data[key] = value
    with pytest.raises(model.ModelError, match=msg):
        model.load_params(write(tmp_path, data))


# wrdata columns
def test_read_wrdata_known_answer():
    cols = spice.read_wrdata(CASES / "wrdata_vref.txt", ["v-sweep", "v(vref)"])
    assert cols["v-sweep"] == [3.2, 3.19, 3.18]
    assert cols["v(vref)"][1] == pytest.approx(1.2155208)


def test_read_wrdata_missing_column_and_garbled_row(tmp_path):
    with pytest.raises(spice.SimulationError, match="no column"):
        spice.read_wrdata(CASES / "wrdata_vref.txt", ["v(tap)"])
    bad = tmp_path / "bad.txt"
    bad.write_text(" v-sweep v(vref)\n 3.2 1.2\n 3.1 x\n")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.read_wrdata(bad, ["v(vref)"])
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        spice.read_wrdata(tmp_path / "none.txt", ["v(vref)"])


# offset over the trim range's thresholds
# model_params_tt.json: the parameters that benches/model.py wrote at tt
# (extracted core), whose run printed vth_model_v = 2.52591
RECORDED = CASES / "model_params_tt.json"
RECORDED_VTH = 2.52591


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def vref_moved(params, dv):
    """The parameters with VREF's curve moved by dv at every supply."""
    return dict(params, vref=[v + dv for v in params["vref"]])


def flat(vth, supplies):
    """VREF 1.2 V at every supply, no offset, lag or ramp error: V_th = 1.2 / r exactly."""
    return dict(GOOD, vref_vdd=[2.0, 3.2], vref=[1.2, 1.2], vos_vdd=list(supplies),
                vos=[0.0] * len(supplies), vref_ramp_v=0.0, lag_v=0.0, r_fall=1.2 / vth)


def test_recorded_parameters_give_the_runs_threshold():
    assert model.threshold_from(model.load_params(RECORDED)) == pytest.approx(RECORDED_VTH, abs=1e-5)


@pytest.mark.parametrize("vth", [2.12, 2.98])
def test_bench_offset_span_gives_a_threshold_at_each_end(vth):
    supplies = model_bench().OFFSET_SUPPLIES
    assert model.threshold_from(flat(vth, supplies)) == pytest.approx(vth, abs=1e-6)


@pytest.mark.parametrize("vth", [2.05, 3.05])
def test_bench_offset_span_refuses_a_threshold_past_its_ends(vth):
    supplies = model_bench().OFFSET_SUPPLIES
    with pytest.raises(model.ModelError, match="offset against VDD: .* outside 2.1000..3.0000"):
        model.threshold_from(flat(vth, supplies))


@pytest.mark.parametrize("target", [2.12, 2.98])
def test_recorded_threshold_near_each_end_of_the_span(target):
    # VREF moved by r (target - 2.526 V); the offset read at the new threshold
    # (-2.6 mV near 2.1 V against -0.77 mV at 2.5 V) moves it a few mV more
    params = model.load_params(RECORDED)
    dv = params["r_fall"] * (target - RECORDED_VTH)
    vth = model.threshold_from(vref_moved(params, dv))
    assert vth == pytest.approx(target, abs=0.01)
    vos = model.interpolate(params["vos_vdd"], params["vos"])(vth)
    vref = model.interpolate(params["vref_vdd"], params["vref"])(vth) + dv + params["vref_ramp_v"]
    assert vth * params["r_fall"] == pytest.approx(vref + vos - params["lag_v"], abs=1e-6)


@pytest.mark.parametrize("target", [2.05, 3.05])
def test_recorded_threshold_past_the_span_fails(target):
    params = model.load_params(RECORDED)
    dv = params["r_fall"] * (target - RECORDED_VTH)
    with pytest.raises(model.ModelError, match="offset against VDD"):
        model.threshold_from(vref_moved(params, dv))


# the bench's output, with and without the whole monitor
@pytest.fixture
def bench(monkeypatch, tmp_path):
    mod = model_bench()
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(var, str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(deck, folder, name, wanted, timeout=1800):
        decks.append(name)
        return {"vth_fall_v": 2.5256}
    monkeypatch.setattr(mod.spice, "run", run)
    monkeypatch.setattr(mod, "block_params", lambda run_dir: json.loads(RECORDED.read_text()))
    mod.decks = decks
    return mod


def figures(text):
    return spice.parse_figures(text, [m.group(1) for m in map(spice.FIGURE.match, text.splitlines()) if m])


def test_model_only_runs_no_whole_monitor_deck(bench, capsys):
    bench.main(["--model-only"])
    out = figures(capsys.readouterr().out)
    assert bench.decks == []
    assert out["vth_model_v"] == pytest.approx(RECORDED_VTH, abs=1e-5)
    assert "vth_err_mv" not in out and "vth_circuit_v" not in out


def test_whole_bench_compares_with_the_monitor(bench, capsys):
    bench.main([])
    out = figures(capsys.readouterr().out)
    assert bench.decks == ["circuit"]
    assert out["vth_diff_mv"] == pytest.approx(1000 * (RECORDED_VTH - 2.5256), abs=0.01)
    assert out["vth_err_mv"] == pytest.approx(abs(out["vth_diff_mv"]), abs=1e-9)


def test_model_only_past_the_span_exits_with_the_reason(bench, monkeypatch):
    params = json.loads(RECORDED.read_text())
    low = vref_moved(params, params["r_fall"] * (2.05 - RECORDED_VTH))
    monkeypatch.setattr(bench, "block_params", lambda run_dir: low)
    with pytest.raises(SystemExit, match="outside 2.1000..3.0000"):
        bench.main(["--model-only"])
