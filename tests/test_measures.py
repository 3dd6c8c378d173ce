"""The benches' measures (benches/measure_*.spi) on signals with known answers.

Each test builds a small deck of ideal sources that stand in for the monitor's
nodes, appends the measure block exactly as the benches include it, runs
ngspice through kudmon.spice and checks the figures: known values, the sign
of a difference, both orders where a measure picks the worst, and a missing
event, which must fail.
"""
import re
import shutil

import pytest

from kudmon import spice



def run(tmp_path, body, measure, wanted):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "* synthetic signals\n" + body + "\n.control\ntran 10n {} 0 {}\n.endc\n".format(*body_span(body))
    deck += f".include $ROOT/benches/{measure}\n.end\n"
    return spice.run(spice.expand_includes(deck), tmp_path, "t", wanted)


def body_span(body):
    for line in body.splitlines():
        if line.startswith("* span"):
            _, _, stop, tmax = line.split()
            return stop, tmax
    raise AssertionError("test deck without a span line")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


# --- function: falling and rising thresholds, hysteresis with its sign -----

def function_deck(v_fall, v_rise):
    # VDD: 3.3 V to 1 ms, down to 2.2 V at 2 ms, up to 3.3 V at 3 ms
    t_f = 1e-3 + (3.3 - v_fall) / 1.1 * 1e-3
    t_r = 2e-3 + (v_rise - 2.2) / 1.1 * 1e-3
    rh = [(0, 1), (t_f - 1e-8, 1), (t_f + 1e-8, -1), (t_r - 1e-8, -1), (t_r + 1e-8, 1), (3e-3, 1)]
    return "\n".join([
        "* span 3m 1u",
        "vdd vdd 0 " + pwl([(0, 3.3), (1e-3, 3.3), (2e-3, 2.2), (3e-3, 3.3)]),
        "vrh rh 0 " + pwl(rh),
        "vtfrom tfrom 0 0.5m"])


def test_function_known_thresholds(tmp_path):
    f = run(tmp_path, function_deck(2.50, 2.56), "measure_function.spi",
            ["vfall_v", "vrise_v", "hyst_mv"])
    assert f["vfall_v"] == pytest.approx(2.50, abs=2e-3)
    assert f["vrise_v"] == pytest.approx(2.56, abs=2e-3)
    assert f["hyst_mv"] == pytest.approx(60, abs=3)


def test_function_negative_hysteresis_keeps_its_sign(tmp_path):
    f = run(tmp_path, function_deck(2.56, 2.50), "measure_function.spi", ["hyst_mv"])
    assert f["hyst_mv"] == pytest.approx(-60, abs=3)


def test_function_without_a_crossing_fails(tmp_path):
    body = "\n".join(["* span 3m 1u",
                      "vdd vdd 0 " + pwl([(0, 3.3), (1e-3, 3.3), (2e-3, 2.2), (3e-3, 3.3)]),
                      "vrh rh 0 1", "vtfrom tfrom 0 0.5m"])
    with pytest.raises(spice.SimulationError):
        run(tmp_path, body, "measure_function.spi", ["hyst_mv"])


# --- function run: ended at the rising crossing that decides the figures ---

def run_function(tmp_path, body, wanted):
    """The function deck's run (benches/run_function.spi) and its measures on
    synthetic signals; t_last is the run's last time point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = ("* synthetic signals\n" + body + "\n"
            ".include $ROOT/benches/run_function.spi\n"
            ".include $ROOT/benches/measure_function.spi\n"
            ".control\nlet t_last = time[length(time) - 1]\nprint t_last\n.endc\n.end\n")
    return spice.run(spice.expand_includes(deck), tmp_path, "t", wanted + ["t_last"])


def triangle_deck(rh_points):
    """VDD 3.3 V to 1 ms, down to 2.2 V at 2 ms, up to 3.3 V at 3 ms (tstop);
    the search from 0.5 ms."""
    lines = ["vdd vdd 0 " + pwl([(0, 3.3), (1e-3, 3.3), (2e-3, 2.2), (3e-3, 3.3)]),
             "vrh rh 0 " + (pwl(rh_points) if isinstance(rh_points, list) else str(rh_points))]
    return "\n".join(lines + ["vtstop tstop 0 3m", "vtfrom tfrom 0 0.5m"])


def t_at(v, falling):
    """Time at which the triangle passes v, on its way down or up."""
    return 1e-3 + (3.3 - v) / 1.1 * 1e-3 if falling else 2e-3 + (v - 2.2) / 1.1 * 1e-3


def edges(t_rel, t_f, t_r, chatter_to=None):
    """rh: low, released at t_rel, falling at t_f, rising at t_r, each edge
    10 us long and centred on its time; with chatter_to, it falls and rises
    every 2 us after t_r (0.2 us edges) up to that time."""
    e = 5e-6
    pts = [(0, -1), (t_rel - e, -1), (t_rel + e, 1), (t_f - e, 1), (t_f + e, -1),
           (t_r - e, -1), (t_r + e, 1)]
    t = t_r + e
    while chatter_to is not None and t + 2e-6 < chatter_to:
        pts += [(t + 0.9e-6, 1), (t + 1.1e-6, -1), (t + 1.9e-6, -1), (t + 2.1e-6, 1)]
        t += 2e-6
    pts.append((3e-3, pts[-1][1]))
    return pts


def test_function_run_ends_at_the_rise_with_known_thresholds(tmp_path):
    t_f, t_r = t_at(2.50, True), t_at(2.56, False)
    f = run_function(tmp_path, triangle_deck(edges(0.2e-3, t_f, t_r)),
                     ["vfall_v", "vrise_v", "hyst_mv"])
    assert f["vfall_v"] == pytest.approx(2.50, abs=2e-3)
    assert f["vrise_v"] == pytest.approx(2.56, abs=2e-3)
    assert f["hyst_mv"] == pytest.approx(60, abs=3)
    assert t_r < f["t_last"] < t_r + 1e-6


def test_function_run_twice_the_hysteresis_reads_twice(tmp_path):
    t_f, t_r = t_at(2.50, True), t_at(2.62, False)
    f = run_function(tmp_path, triangle_deck(edges(0.2e-3, t_f, t_r)), ["hyst_mv"])
    assert f["hyst_mv"] == pytest.approx(120, abs=3)


def test_function_run_rise_below_the_fall_keeps_its_sign(tmp_path):
    # rising crossing 60 mV below the falling one, both on the way down
    t_f, t_r = t_at(2.56, True), t_at(2.50, True)
    f = run_function(tmp_path, triangle_deck(edges(0.2e-3, t_f, t_r)), ["hyst_mv"])
    assert f["hyst_mv"] == pytest.approx(-60, abs=3)
    assert t_r < f["t_last"] < t_r + 1e-6


def test_function_run_stops_at_the_first_rise_of_a_chatter(tmp_path):
    # after the rise rh falls and rises every 2 us to 2.9 ms: the run ends at
    # the first rise, with the figures of the first two edges
    t_f, t_r = t_at(2.55, True), t_at(2.54, True)
    f = run_function(tmp_path, triangle_deck(edges(0.2e-3, t_f, t_r, chatter_to=2.9e-3)),
                     ["vfall_v", "vrise_v", "hyst_mv"])
    assert f["vfall_v"] == pytest.approx(2.55, abs=2e-3)
    assert f["vrise_v"] == pytest.approx(2.54, abs=2e-3)
    assert t_r < f["t_last"] < t_r + 1e-6


def test_function_run_released_after_the_search_starts(tmp_path):
    # RST_N held past t_from (0.5 ms) and released at 0.8 ms: the low before
    # the release is no falling crossing
    t_f, t_r = t_at(2.50, True), t_at(2.56, False)
    f = run_function(tmp_path, triangle_deck(edges(0.8e-3, t_f, t_r)),
                     ["vfall_v", "vrise_v", "hyst_mv"])
    assert f["vfall_v"] == pytest.approx(2.50, abs=2e-3)
    assert f["hyst_mv"] == pytest.approx(60, abs=3)
    assert t_r < f["t_last"] < t_r + 1e-6


@pytest.mark.parametrize("rh", ["1", "-1", "fall_only"])
def test_function_run_without_its_crossings_fails(tmp_path, rh):
    # never falls, never released, or falls and never rises: the run goes to
    # its end and the measures give no figure
    if rh == "fall_only":
        rh = [(0, -1), (0.2e-3, -1), (0.2e-3 + 1e-8, 1), (1.5e-3, 1), (1.5e-3 + 1e-8, -1), (3e-3, -1)]
    with pytest.raises(spice.SimulationError):
        run_function(tmp_path, triangle_deck(rh), ["hyst_mv"])
    log = (tmp_path / "t.log").read_text()
    assert not re.search(r"^\s*hyst_mv\s*=", log, re.M)
    assert re.search(r"^\s*t_last\s*=\s*3\.0+e-03", log, re.M)


@pytest.mark.parametrize("missing", ["vtstop", "vtfrom", "vrh"])
def test_function_run_without_a_source_fails(tmp_path, missing):
    t_f, t_r = t_at(2.50, True), t_at(2.56, False)
    body = triangle_deck(edges(0.2e-3, t_f, t_r))
    body = "\n".join(line for line in body.splitlines() if not line.startswith(missing + " "))
    with pytest.raises(spice.SimulationError):
        run_function(tmp_path, body, ["hyst_mv"])


# --- threshold --------------------------------------------------------------

def test_threshold_known_crossing(tmp_path):
    body = function_deck(2.47, 2.53).replace("vtfrom tfrom 0 0.5m", "vtfrom tfrom 0 0.5m")
    f = run(tmp_path, body, "measure_threshold.spi", ["vth_fall_v"])
    assert f["vth_fall_v"] == pytest.approx(2.47, abs=2e-3)


# --- step: assertion delay, and no figure if RST_N is released again -------

def step_deck(delay, released=True, release_again=None, bump=None):
    """Edge at 10 us, run to 40 us. RST_N falls through VDD/10 at 10 us + delay;
    release_again: time after the edge at which it rises above VDD/10 again;
    bump: (time after the edge, rt) for a rise that stays below VDD/10."""
    t_ev, t_end = 10e-6, 40e-6
    rh0 = 1 if released else -1
    t_a = t_ev + delay
    rt = [(0, 1), (t_a - 1e-9, 1), (t_a + 1e-9, -1)]
    if release_again is not None:
        t_r = t_ev + release_again
        rt += [(t_r - 1e-9, -1), (t_r + 1e-9, 0.5)]
    if bump is not None:
        t_b, v_b = t_ev + bump[0], bump[1]
        rt += [(t_b - 50e-9, -1), (t_b, v_b), (t_b + 50e-9, -1)]
    rt.append((t_end, rt[-1][1]))
    return "\n".join([
        "* span 40u 5n",
        "vrh rh 0 " + pwl([(0, rh0), (t_ev, rh0), (t_a, -1), (t_end, -1)]),
        "vrt rt 0 " + pwl(rt),
        "vtev tev 0 10u", "vtend tend 0 40u"])


def test_step_known_delay(tmp_path):
    f = run(tmp_path, step_deck(300e-9), "measure_step.spi", ["assert_ns"])
    assert f["assert_ns"] == pytest.approx(300, abs=3)


def test_step_twice_the_delay_reads_twice(tmp_path):
    f = run(tmp_path, step_deck(600e-9), "measure_step.spi", ["assert_ns"])
    assert f["assert_ns"] == pytest.approx(600, abs=3)


def test_step_not_released_before_gives_no_figure(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, step_deck(300e-9, released=False), "measure_step.spi", ["assert_ns"])


def test_step_never_asserted_fails(tmp_path):
    body = "\n".join(["* span 40u 5n", "vrh rh 0 1", "vrt rt 0 1", "vtev tev 0 10u",
                      "vtend tend 0 40u"])
    with pytest.raises(spice.SimulationError):
        run(tmp_path, body, "measure_step.spi", ["assert_ns"])


@pytest.mark.parametrize("again", [2e-6, 29.5e-6])
def test_step_released_again_gives_no_figure(tmp_path, again):
    # asserted at 300 ns, then RST_N back above VDD/10 at 2 us, or 0.5 us before the end
    with pytest.raises(spice.SimulationError, match="assert_ns"):
        run(tmp_path, step_deck(300e-9, release_again=again), "measure_step.spi", ["assert_ns"])


def test_step_held_with_a_bump_below_the_limit_keeps_its_figure(tmp_path):
    # RST_N rises to 0.05 V below VDD/10 at 5 us and falls back: still held
    f = run(tmp_path, step_deck(450e-9, bump=(5e-6, -0.05)), "measure_step.spi", ["assert_ns"])
    assert f["assert_ns"] == pytest.approx(450, abs=3)


def test_step_edge_at_1ms_with_points_closer_than_1ns(tmp_path):
    # the deck's own edge time, and a point 0.2 ns before the crossing (rt = 0.2)
    rt = [(0, 1), (1000.4554e-6, 1), (1000.4562e-6, 0.2), (1000.4574e-6, -1), (1030e-6, -1)]
    body = "\n".join(["* span 1030u 20n", "vrh rh 0 1", "vrt rt 0 " + pwl(rt),
                      "vtev tev 0 1000u", "vtend tend 0 1030u"])
    f = run(tmp_path, body, "measure_step.spi", ["assert_ns"])
    assert f["assert_ns"] == pytest.approx(456.4, abs=0.05)


# --- droop: lowest RST_N ----------------------------------------------------

def test_droop_known_minimum(tmp_path):
    body = "\n".join([
        "* span 20u 5n",
        "vrh rh 0 1",
        "vrst rst_n 0 " + pwl([(0, 3.3), (10e-6, 3.3), (10.05e-6, 2.2), (10.2e-6, 3.3), (20e-6, 3.3)]),
        "vtev tev 0 10u"])
    f = run(tmp_path, body, "measure_droop.spi", ["rst_min_v"])
    assert f["rst_min_v"] == pytest.approx(2.2, abs=5e-3)


# --- inrange: lowest RST_N from the edge to the end --------------------------

def inrange_deck(low, t_low, released=True):
    """Edge at 10 us, end at 40 us; RST_N 3.6 V, 2.7 V after the edge, with a
    dip to `low` at t_low (20 ns wide)."""
    rst = [(0, 3.6), (10e-6, 3.6), (10.01e-6, 2.7), (t_low - 10e-9, 2.7), (t_low, low),
           (t_low + 10e-9, 2.7), (40e-6, 2.7)]
    return "\n".join([
        "* span 40u 5n",
        f"vrh rh 0 {1 if released else -1}",
        "vrst rst_n 0 " + pwl(rst),
        "vtev tev 0 10u", "vtend tend 0 40u"])


@pytest.mark.parametrize("t_low", [12e-6, 39e-6])
def test_inrange_known_minimum_early_and_late(tmp_path, t_low):
    f = run(tmp_path, inrange_deck(1.2, t_low), "measure_inrange.spi", ["rst_min_v"])
    assert f["rst_min_v"] == pytest.approx(1.2, abs=5e-3)


def test_inrange_without_a_dip_reads_the_supply(tmp_path):
    f = run(tmp_path, inrange_deck(2.7, 20e-6), "measure_inrange.spi", ["rst_min_v"])
    assert f["rst_min_v"] == pytest.approx(2.7, abs=5e-3)


def test_inrange_not_released_gives_no_figure(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, inrange_deck(2.7, 20e-6, released=False), "measure_inrange.spi",
            ["rst_min_v"])


# --- ramp: the worse of the two holds, in both orders; release and its lag --

def ramp_deck(k_up, k_dn, tail=None, bump=None, t_rel=8e-6, rst_falls=False):
    """VDD 0 -> 3.6 V in 10 us, held to 100 us, down to 0 V at 110 us; slow ramp
    2.2 -> 2.9 V from 140 to 840 us. RST_N = k(t) x VDD: k_up while held on
    the way up, released at t_rel (8 us is VDD = 2.88 V), k_dn after the
    assertion at 105 us (a 10 ns fall from 1), released on the slow ramp at
    2.6 V. t_rel None: no release on the fast ramp, with RST still high, or
    falling at 8 us if rst_falls. tail: the fall reaches only 0.098 in 5 ns
    and then k_dn `tail` later. bump: (time, k) for a 20 ns rise of k on the
    way down."""
    t_rel_slow = 140e-6 + (2.6 - 2.2) / 0.7 * 700e-6
    if tail is None:
        down = [(105e-6 + 10e-9, k_dn)]
    else:
        down = [(105e-6 + 5e-9, 0.098), (105e-6 + 5e-9 + tail, k_dn)]
    if bump is not None:
        t_b, k_b = bump
        down += [(t_b - 10e-9, k_dn), (t_b, k_b), (t_b + 10e-9, k_dn)]
    if t_rel is None:
        up = [(0, k_up), (105e-6, k_up)]
        rr = [(0, 1), (7.99e-6, 1), (8e-6, -1), (840e-6, -1)] if rst_falls else [(0, 1), (840e-6, 1)]
    else:
        up = [(0, k_up), (t_rel, k_up), (t_rel + 1e-8, 1), (105e-6, 1)]
        rr = [(0, 1), (t_rel - 1e-8, 1), (t_rel, -1), (104.99e-6, -1), (105e-6, 1), (840e-6, 1)]
    k = (up + down +
         [(130e-6, k_dn), (130.01e-6, 0.02), (t_rel_slow, 0.02), (t_rel_slow + 1e-8, 1), (840e-6, 1)])
    return "\n".join([
        "* span 840u 100n",
        "vdd vdd 0 " + pwl([(0, 0), (10e-6, 3.6), (100e-6, 3.6), (110e-6, 0), (120e-6, 0),
                            (140e-6, 2.2), (840e-6, 2.9)]),
        "vk k 0 " + pwl(k),
        "brst rst_n 0 v='v(k)*v(vdd)'",
        "brh rh 0 v='v(rst_n) - 0.5*v(vdd)'",
        "brt rt 0 v='v(rst_n) - 0.1*v(vdd)'",
        "vrr rr 0 " + pwl(rr),
        "vthold thold 0 100u", "vtslow tslow 0 140u"])


# the fast ramp crosses the static 2.6 V at 10 us x 2.6 / 3.6
T_STATIC_US = 10 * 2.6 / 3.6


def test_ramp_worst_is_the_hold_on_the_way_down(tmp_path):
    f = run(tmp_path, ramp_deck(0.05, 0.08), "measure_ramp.spi",
            ["held_ratio", "release_mv", "release_lag_us"])
    assert f["held_ratio"] == pytest.approx(0.08, abs=2e-3)
    assert f["release_mv"] == pytest.approx(280, abs=5)
    assert f["release_lag_us"] == pytest.approx(8 - T_STATIC_US, abs=0.02)


def test_ramp_worst_is_the_hold_on_the_way_up(tmp_path):
    f = run(tmp_path, ramp_deck(0.08, 0.05), "measure_ramp.spi", ["held_ratio"])
    assert f["held_ratio"] == pytest.approx(0.08, abs=2e-3)


@pytest.mark.parametrize("t_rel", [40e-6, 80e-6])
def test_ramp_release_after_the_ramp_reads_its_lag(tmp_path, t_rel):
    # released at 3.6 V, 40 or 80 us into the run: 1000 mV either way, and
    # the lag grows with the time
    f = run(tmp_path, ramp_deck(0.05, 0.08, t_rel=t_rel), "measure_ramp.spi",
            ["release_mv", "release_lag_us"])
    assert f["release_mv"] == pytest.approx(1000, abs=5)
    assert f["release_lag_us"] == pytest.approx(t_rel * 1e6 - T_STATIC_US, abs=0.05)


def test_ramp_early_release_has_a_negative_lag(tmp_path):
    # released at 6 us (VDD 2.16 V), before the ramp reaches 2.6 V
    f = run(tmp_path, ramp_deck(0.05, 0.08, t_rel=6e-6), "measure_ramp.spi",
            ["release_mv", "release_lag_us"])
    assert f["release_mv"] == pytest.approx(-440, abs=5)
    assert f["release_lag_us"] == pytest.approx(6 - T_STATIC_US, abs=0.02)


@pytest.mark.parametrize("rst_falls", [False, True])
def test_ramp_without_a_release_gives_no_lag(tmp_path, rst_falls):
    # RST_N never rises on the fast ramp, with RST high or RST released
    with pytest.raises(spice.SimulationError):
        run(tmp_path, ramp_deck(0.05, 0.08, t_rel=None, rst_falls=rst_falls), "measure_ramp.spi",
            ["release_lag_us"])
    assert not re.search(r"^\s*release_lag_us\s*=", (tmp_path / "t.log").read_text(), re.M)


def test_ramp_down_window_opens_after_a_slow_assertion_edge(tmp_path):
    # k crosses 0.1 just before 5 ns and settles to 0.03 over the next 40 ns: a
    # window opened on the crossing reads 0.098; settled, the hold is 0.03
    f = run(tmp_path, ramp_deck(0.02, 0.03, tail=40e-9), "measure_ramp.spi", ["held_ratio"])
    assert f["held_ratio"] == pytest.approx(0.03, abs=3e-3)


def test_ramp_down_window_still_sees_a_later_rise(tmp_path):
    # the same edge, then RST_N rises to 0.09 x VDD at 107 us (VDD 1.08 V)
    f = run(tmp_path, ramp_deck(0.02, 0.03, tail=40e-9, bump=(107e-6, 0.09)),
            "measure_ramp.spi", ["held_ratio"])
    assert f["held_ratio"] == pytest.approx(0.09, abs=3e-3)


# --- brownout: release after VDD is back, and whether REF_OK fell ----------

def brownout_deck(delay, ok_falls=True, released=True, asserted=True, again=None, t_as=107e-6):
    """VDD 3.3 V, down to 2.0 V over 100..110 us, back up over 310..320 us,
    end at 800 us. RST_N falls through VDD/10 at t_as (not if `asserted` is
    False) and is released `delay` after 320 us (None: never); REF_OK below
    VDD/2 from 115 to 330 us if ok_falls. released False: RST_N sits between
    VDD/10 and VDD/2 before the fall; again: time of a 1 us fall of RST_N
    after its release."""
    rh = [(0, 1 if released else -0.2), (t_as - 1e-8, 1 if released else -0.2)]
    rt = [(0, 1 if released else 0.2), (t_as - 1e-8, 1 if released else 0.2)]
    after = []
    if asserted:
        after += [(t_as, -1)]
        if delay is not None:
            t_rel = 320e-6 + delay
            after += [(t_rel - 1e-8, -1), (t_rel, 1)]
    else:
        after += [(t_as, 1)]
    if again is not None:
        after += [(again - 1e-8, 1), (again, -1), (again + 1e-6, -1), (again + 1e-6 + 1e-8, 1)]
    after.append((800e-6, after[-1][1]))
    rok = [(0, 1), (115e-6, 1), (115.01e-6, -1), (330e-6, -1), (330.01e-6, 1), (800e-6, 1)]
    return "\n".join([
        "* span 800u 100n",
        "vdd vdd 0 " + pwl([(0, 3.3), (100e-6, 3.3), (110e-6, 2.0), (310e-6, 2.0), (320e-6, 3.3),
                            (800e-6, 3.3)]),
        "vrh rh 0 " + pwl(rh + after),
        "vrt rt 0 " + pwl(rt + after),
        "vrok rok 0 " + (pwl(rok) if ok_falls else "1"),
        "vtdn tdn 0 100u", "vtup tup 0 310u", "vtback tback 0 320u", "vtend tend 0 800u"])


BROWNOUT = ["brownout_release_us", "ref_ok_fell"]


@pytest.mark.parametrize("delay_us", [100, 200])
def test_brownout_known_release_delay(tmp_path, delay_us):
    f = run(tmp_path, brownout_deck(delay_us * 1e-6), "measure_brownout.spi", BROWNOUT)
    assert f["brownout_release_us"] == pytest.approx(delay_us, abs=0.2)
    assert f["ref_ok_fell"] == 1


def test_brownout_release_on_the_edge_is_negative(tmp_path):
    # released at 315 us, halfway up the edge, with REF_OK never down
    f = run(tmp_path, brownout_deck(-5e-6, ok_falls=False), "measure_brownout.spi", BROWNOUT)
    assert f["brownout_release_us"] == pytest.approx(-5, abs=0.2)
    assert f["ref_ok_fell"] == 0


@pytest.mark.parametrize("kw", [dict(released=False), dict(asserted=False), dict(delay=None),
                                dict(t_as=312e-6), dict(again=600e-6)],
                         ids=["not_released_before", "never_asserted", "never_released",
                              "asserted_after_the_dip", "released_again"])
def test_brownout_without_its_events_gives_no_figure(tmp_path, kw):
    args = dict(delay=100e-6)
    args.update(kw)
    delay = args.pop("delay")
    with pytest.raises(spice.SimulationError):
        run(tmp_path, brownout_deck(delay, **args), "measure_brownout.spi", BROWNOUT)
    assert not re.search(r"^\s*brownout_release_us\s*=", (tmp_path / "t.log").read_text(), re.M)


# --- startup: VREF on the ramp against settled ------------------------------

def test_startup_known_error(tmp_path):
    body = "\n".join([
        "* span 100u 100n",
        "vdd vdd 0 " + pwl([(0, 0), (10e-6, 3.6), (100e-6, 3.6)]),
        ".subckt stand_in",
        "vv vref 0 " + pwl([(0, 0), (6.8e-6, 1.1), (20e-6, 1.2), (100e-6, 1.2)]),
        ".ends stand_in",
        "xdut stand_in", "vtend tend 0 100u"])
    f = run(tmp_path, body, "measure_startup.spi", ["vref_err_pct"])
    assert f["vref_err_pct"] == pytest.approx(100 * 0.1 / 1.2, abs=0.3)


# --- idd: mean current, only when released ----------------------------------

def idd_deck(released):
    return "\n".join([
        "* span 100u 1u",
        "vdd vdd 0 3.3", "vam vdd n 0", "rl n 0 1k",
        f"vrh rh 0 {1 if released else -1}", "vtend tend 0 100u"])


def test_idd_known_current(tmp_path):
    f = run(tmp_path, idd_deck(True), "measure_idd.spi", ["idd_ua"])
    assert f["idd_ua"] == pytest.approx(3300, rel=1e-3)


def test_idd_not_released_gives_no_figure(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, idd_deck(False), "measure_idd.spi", ["idd_ua"])


# --- reference-dead run: the largest RST_N/VDD from 1.0 V on ------------------

def hold_deck(bump):
    """VDD 0 -> 3.6 V in 1 ms; RST_N = 0.02 x VDD but for a bump to `bump` x VDD
    at 0.5 ms (VDD = 1.8 V), and 0.5 x VDD before VDD reaches 1.0 V."""
    k = [(0, 0.5), (0.26e-3, 0.5), (0.265e-3, 0.02), (0.49e-3, 0.02), (0.5e-3, bump),
         (0.51e-3, 0.02), (1.05e-3, 0.02)]
    return "\n".join([
        "* span 1.05m 1u",
        "vdd vdd 0 " + pwl([(0, 0), (1e-3, 3.6), (1.05e-3, 3.6)]),
        "vk k 0 " + pwl(k), "brst rst_n 0 v='v(k)*v(vdd)'",
        ".subckt stand_in", "vv vref 0 " + pwl([(0, 0), (1e-3, 0.3), (1.05e-3, 0.3)]),
        ".ends stand_in", "xdut stand_in", "vtend tend 0 1.05m"])


def test_hold_ignores_below_one_volt_and_finds_the_bump(tmp_path):
    f = run(tmp_path, hold_deck(0.3), "measure_hold.spi", ["held_ratio_dead", "vref_max_dead"])
    assert f["held_ratio_dead"] == pytest.approx(0.3, abs=0.01)
    assert f["vref_max_dead"] == pytest.approx(0.3, abs=0.01)


def test_hold_without_a_bump_reads_the_floor(tmp_path):
    f = run(tmp_path, hold_deck(0.02), "measure_hold.spi", ["held_ratio_dead"])
    assert f["held_ratio_dead"] == pytest.approx(0.02, abs=0.005)


# --- holdoff: REF_OK's rise, the release, and the hold through an event ------

def holdoff_deck(t_ok, t_rel, t_ev=None, t_win=None, bump=None):
    """VDD 3.3 V; REF_OK rises at t_ok, RST_N (= k x VDD) is released at t_rel;
    with t_ev, an event before the end (100 us); bump: (time, k) for a rise of
    RST_N to k x VDD for 0.2 us."""
    k = [(0, 0.02), (t_rel - 1e-8, 0.02), (t_rel + 1e-8, 1), (100e-6, 1)]
    if bump is not None:
        t_b, k_b = bump
        k = [p for p in k if p[0] < t_b - 0.1e-6] + [(t_b - 0.1e-6, 0.02), (t_b, k_b),
                                                      (t_b + 0.1e-6, 0.02)] + [p for p in k if p[0] > t_b + 0.1e-6]
    return "\n".join([
        "* span 100u 10n",
        "vdd vdd 0 3.3",
        "vk k 0 " + pwl(k), "brst rst_n 0 v='v(k)*v(vdd)'",
        "brh rh 0 v='v(rst_n) - 0.5*v(vdd)'",
        "vrok rok 0 " + pwl([(0, -1), (t_ok - 1e-8, -1), (t_ok + 1e-8, 1), (100e-6, 1)]),
        f"vtev tev 0 {t_ev if t_ev is not None else 1}",
        f"vtwin twin 0 {t_win if t_win is not None else 1}",
        "vtend tend 0 100u"])


def test_holdoff_plain_power_up_reads_its_times(tmp_path):
    f = run(tmp_path, holdoff_deck(30e-6, 90e-6), "measure_holdoff.spi", ["t_ok_us", "t_rel_us"])
    assert f["t_ok_us"] == pytest.approx(30, abs=0.1)
    assert f["t_rel_us"] == pytest.approx(90, abs=0.1)


def test_holdoff_plain_power_up_times_keep_their_order(tmp_path):
    f = run(tmp_path, holdoff_deck(60e-6, 80e-6), "measure_holdoff.spi", ["t_ok_us", "t_rel_us"])
    assert f["t_ok_us"] == pytest.approx(60, abs=0.1)
    assert f["t_rel_us"] == pytest.approx(80, abs=0.1)


@pytest.mark.parametrize("k_b", [0.3, 0.6])
def test_holdoff_known_rise_inside_the_window(tmp_path, k_b):
    f = run(tmp_path, holdoff_deck(30e-6, 90e-6, 70e-6, 89e-6, bump=(75e-6, k_b)),
            "measure_holdoff.spi", ["held_ratio"])
    assert f["held_ratio"] == pytest.approx(k_b, abs=0.01)


def test_holdoff_rises_outside_the_window_are_not_counted(tmp_path):
    # a rise before the event, and the release itself after the window's end
    f = run(tmp_path, holdoff_deck(30e-6, 90e-6, 70e-6, 89e-6, bump=(50e-6, 0.8)),
            "measure_holdoff.spi", ["held_ratio"])
    assert f["held_ratio"] == pytest.approx(0.02, abs=0.005)


def test_holdoff_release_inside_the_window_reads_one(tmp_path):
    f = run(tmp_path, holdoff_deck(30e-6, 80e-6, 70e-6, 89e-6), "measure_holdoff.spi", ["held_ratio"])
    assert f["held_ratio"] == pytest.approx(1, abs=0.01)


def test_holdoff_released_before_the_event_gives_no_figure(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, holdoff_deck(30e-6, 60e-6, 70e-6, 89e-6), "measure_holdoff.spi", ["held_ratio"])


def test_holdoff_without_a_release_fails(tmp_path):
    body = holdoff_deck(30e-6, 90e-6).replace("brh rh 0 v='v(rst_n) - 0.5*v(vdd)'", "vrh rh 0 -1")
    with pytest.raises(spice.SimulationError):
        run(tmp_path, body, "measure_holdoff.spi", ["t_rel_us"])


def test_holdoff_without_ref_ok_fails(tmp_path):
    body = holdoff_deck(30e-6, 90e-6).replace("vrok rok 0 ", "vrok rok 0 -1 ; ")
    with pytest.raises(spice.SimulationError):
        run(tmp_path, body, "measure_holdoff.spi", ["t_ok_us", "t_rel_us"])
