"""tools/model_records.py and the model's noise and trim additions."""
import importlib.util
import math
import pathlib

import pytest

from kudmon import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
K_T300 = 4 * 1.380649e-23 * 300.0


def load():
    spec = importlib.util.spec_from_file_location("model_records", ROOT / "tools" / "model_records.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mr = load()


# spectra
def test_spectrum_read_as_written():
    f, v = mr.read_spectrum(CASES / "records_spectrum.txt")
    assert f == [1.0, 10.0, 100.0]
    assert v == [3e-8, 2e-8, 1e-8]


@pytest.mark.parametrize("name", ["records_spectrum_nan.txt", "records_spectrum_falling.txt",
                                  "records_contrib.txt", "no_such_file.txt"])
def test_spectrum_garbled_or_missing_fails(name):
    with pytest.raises(mr.RecordError):
        mr.read_spectrum(CASES / name)


def test_spectrum_of_one_point_fails(tmp_path):
    p = tmp_path / "one.txt"
    p.write_text(" 1.0 2e-8\n")
    with pytest.raises(mr.RecordError):
        mr.read_spectrum(p)


# contributions
def test_contributions_keep_whole_devices_only():
    total, dev = mr.read_contributions(CASES / "records_contrib.txt")
    assert total == 5e-5
    assert dev["onoise_total.m.xdut.xm0_16.msky130_fd_pr__nfet_05v0_nvt"] == 4e-5
    assert "onoise_total.m.xdut.xm0_16.msky130_fd_pr__nfet_05v0_nvt.id" not in dev
    assert "onoise_total_r.xdut.xr1.rbody_thermal" not in dev
    assert len(dev) == 5


def test_nan_and_negative_contributors_are_flagged():
    _, dev = mr.read_contributions(CASES / "records_contrib.txt")
    bad = mr.unreadable(dev)
    assert bad == ["onoise_total.m.xdut.xinb4.msky130_fd_pr__nfet_g5v0d10v5",
                   "onoise_total_r.xdut.xr1.rhead"]
    assert [mr.instance_of(n) for n in bad] == ["xdut.xinb4", "xdut.xr1"]


def test_contributions_without_a_total_fail():
    with pytest.raises(mr.RecordError):
        mr.read_contributions(CASES / "records_contrib_no_total.txt")
    with pytest.raises(mr.RecordError):
        mr.read_contributions(CASES / "no_such_file.txt")


# the divider netlist
def test_mim_couplings_to_tap():
    caps = mr.mim_couplings((CASES / "records_divider.spice").read_text())
    assert caps["nt0"] == pytest.approx(3e-15)
    assert caps["pt4"] == pytest.approx(40e-15)  # 30 fF and half of 20 fF
    assert caps["VDD"] == pytest.approx(110e-15)
    assert "tap16" not in caps


def test_mim_without_its_note_fails():
    with pytest.raises(mr.RecordError):
        mr.mim_couplings((CASES / "records_divider_no_note.spice").read_text())


def test_drain_of_an_instance():
    text = (CASES / "records_divider.spice").read_text()
    assert mr.drain_of(text, "xinb4") == "pt4"
    assert mr.drain_of(text, "xsw") == "hb"
    with pytest.raises(mr.RecordError):
        mr.drain_of(text, "xin7")


# deglitch
def test_shortest_filter_in_both_orders():
    assert mr.shortest_filter({"set_f_ns": 159.6, "set_h_ns": 173.8}) == pytest.approx(159.6e-9)
    assert mr.shortest_filter({"set_f_ns": 173.8, "set_h_ns": 159.6}) == pytest.approx(159.6e-9)


@pytest.mark.parametrize("figs", [{}, {"clear_f_ns": 3.1}, {"set_f_ns": -5.0, "set_h_ns": 170.0}])
def test_shortest_filter_without_a_set_time_fails(figs):
    with pytest.raises(mr.RecordError):
        mr.shortest_filter(figs)


# comparator copies
LOG = "trip_27_0 = 1.2010\ntrip_27_1 = 1.1990\ntrip_m40_0 = 1.2020\ntrip_m40_1 = 1.1970\n"


def test_copy_trips_in_copy_order():
    assert mr.copy_trips(LOG, "27", 2) == [1.201, 1.199]
    assert mr.copy_trips(LOG, "m40", 2) == [1.202, 1.197]


def test_copy_without_a_trip_fails():
    with pytest.raises(mr.RecordError):
        mr.copy_trips(LOG, "27", 3)
    with pytest.raises(mr.RecordError):
        mr.copy_trips("trip_27_0 = 0\ntrip_27_1 = 1.2\n", "27", 2)
    with pytest.raises(mr.RecordError):
        mr.copy_trips("trip_27_0 = 1.2\ntrip_27_1 = nope\n", "27", 2)


def test_drift_sigma_removes_each_copy_at_t0():
    t0 = [1.200, 1.205, 1.195, 1.210]
    assert mr.drift_sigma(t0, [v + 0.005 for v in t0]) == pytest.approx(0.0, abs=1e-15)
    d = [0.001, -0.001, 0.001, -0.001]
    assert mr.drift_sigma(t0, [v + x for v, x in zip(t0, d)]) == pytest.approx(math.sqrt(4 / 3) * 1e-3)
    with pytest.raises(mr.RecordError):
        mr.drift_sigma(t0, t0[:3])
    with pytest.raises(mr.RecordError):
        mr.sigma([1.0])


# false trips
def white(s, n_dec=200):
    f = [10 ** (k / n_dec) for k in range(0, 9 * n_dec + 1)]  # 1 Hz .. 1 GHz
    return f, [s] * len(f)


def test_false_trip_of_white_noise_known_variance():
    # a moving average of t passes S / (2 t) of white noise
    s, t = 1e-15, 100e-9
    f, tap = white(s)
    _, sigmas, rms = mr.false_trip(f, tap, [0.0] * len(f), 1e-3, t)
    assert rms == pytest.approx(math.sqrt(s / (2 * t)), rel=0.02)
    assert sigmas == pytest.approx(1e-3 / math.sqrt(s / (2 * t)), rel=0.02)


def test_tap_and_vref_add_as_powers():
    f, one = white(1e-15)
    _, sig1, rms1 = mr.false_trip(f, one, [0.0] * len(f), 1e-3, 100e-9)
    _, sig2, rms2 = mr.false_trip(f, one, one, 1e-3, 100e-9)
    _, sig3, rms3 = mr.false_trip(f, [0.0] * len(f), one, 1e-3, 100e-9)
    assert rms2 == pytest.approx(math.sqrt(2) * rms1, rel=1e-9)
    assert rms3 == pytest.approx(rms1, rel=1e-9)
    assert sig2 == pytest.approx(sig1 / math.sqrt(2), rel=1e-9)


def test_false_trips_fall_with_margin_and_need_a_positive_one():
    f, s = white(1e-15)
    lo, _, _ = mr.false_trip(f, s, s, 1e-3, 100e-9)
    hi, _, _ = mr.false_trip(f, s, s, 0.5e-3, 100e-9)
    assert lo < hi
    with pytest.raises(model.ModelError):
        mr.false_trip(f, s, s, -1e-3, 100e-9)
    with pytest.raises(mr.RecordError):
        mr.false_trip(f, s, s[:-1], 1e-3, 100e-9)


# spread
def test_trimmed_spread_known_sum():
    got = mr.trimmed_spread(0.0236, 1e-3, 0.5, 0.0, 2.5, 1e-3)
    assert got == pytest.approx(math.sqrt((0.0236 / math.sqrt(12)) ** 2 + 2e-3 ** 2 + 2.5e-3 ** 2))


def test_trim_step_at_both_ends():
    r = [0.5 / (1.0094 ** k) for k in range(32)]
    assert mr.trim_step(2.5, r, 16) == pytest.approx(2.5 * 0.0094, rel=1e-9)
    assert mr.trim_step(2.5, r, 31) == pytest.approx(2.5 * (1 - 1 / 1.0094), rel=1e-9)


# model additions
def test_thermal_density_of_a_resistor():
    # 50 kohm at 300 K: 4kT/R as a current, 4kTR as a voltage across it
    assert model.thermal_density(1 / 50e3, 26.85) == pytest.approx(K_T300 / 50e3)
    assert model.thermal_density(1 / 50e3, 26.85, 50e3 ** 2) == pytest.approx(K_T300 * 50e3)
    with pytest.raises(model.ModelError):
        model.thermal_density(-1e-5, 27)
    with pytest.raises(model.ModelError):
        model.thermal_density(1e-5, 27, float("nan"))


def test_mended_density_adds_each_estimate_twice():
    assert model.mended_density([1.0, 2.0], [[0.5, 0.25]]) == [2.0, 2.5]
    assert model.mended_density([1.0, 2.0], []) == [1.0, 2.0]
    with pytest.raises(model.ModelError):
        model.mended_density([1.0, 2.0], [[0.5]])
    with pytest.raises(model.ModelError):
        model.mended_density([1.0, 2.0], [[0.5, -0.1]])


def test_trip_margin_sign():
    assert model.trip_margin(0.48, 2.7, 2.55) == pytest.approx(0.072)
    assert model.trip_margin(0.48, 2.55, 2.7) == pytest.approx(-0.072)
    with pytest.raises(model.ModelError):
        model.trip_margin(1.2, 2.7, 2.55)


def test_trim_residuals():
    # nominal 1.20 V at 27 C, 1.19 V at T; a sample 1 % high follows the scaling
    nom27, nomt = 1.20, 1.19
    got = model.trim_residuals([1.01 * nomt, nomt + 0.001, nomt - 0.001], [1.01 * nom27, nom27, nom27],
                               nomt, nom27)
    assert got == pytest.approx([0.0, 0.001, -0.001], abs=1e-12)
    with pytest.raises(model.ModelError):
        model.trim_residuals([1.2], [1.2, 1.2], nomt, nom27)


def test_spectrum_nan_kept_only_on_request():
    f, v = mr.read_spectrum(CASES / "records_spectrum_nan.txt", nan_ok=True)
    assert f == [1.0, 10.0, 100.0] and math.isnan(v[1]) and v[2] == 1e-8


def test_total_that_reads_nan_needs_an_estimate():
    nan = float("nan")
    assert model.mended_density([1.0, nan], [[0.5, 0.25]]) == [2.0, 0.5]
    with pytest.raises(model.ModelError):
        model.mended_density([1.0, nan], [])
