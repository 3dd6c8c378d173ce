"""The model's offset measure (benches/model/measure_offset.spi) on a
comparator of known offset: known values at every supply of the bench, with
their sign and size, and a trip that the sweep cannot find, which must fail.
"""
import importlib.util
import pathlib
import shutil

import pytest

from kudmon import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def offset_deck(vos):
    """A comparator of known offset vos (an expression in v(vdd)): BAD = VDD
    while INM lies below INP + vos, 0 above, through a 50 uV wide tanh."""
    return "\n".join([
        "* synthetic comparator",
        ".param vref_in=1.2",
        "vsup vdd 0 dc 2.5",
        "vinp inp 0 dc {vref_in}",
        "vinm inm 0 dc {vref_in}",
        f"bbad bad 0 v='0.5*v(vdd)*(1 - tanh((v(inm) - v(inp) - ({vos}))/50u))'",
        ".csparam vref_in={vref_in}",
        ".include $ROOT/benches/model/measure_offset.spi",
        ".end"])


def run_offset(tmp_path, vos):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bench = model_bench()
    names = bench.offset_names()
    f = spice.run(spice.expand_includes(offset_deck(vos)), tmp_path, "t", names)
    return {v: f[n] for v, n in zip(bench.OFFSET_SUPPLIES, names)}


def test_offset_span_reaches_both_ends_of_the_trim_range():
    supplies = model_bench().OFFSET_SUPPLIES
    assert min(supplies) <= 2.10 and max(supplies) >= 3.00
    assert 2.50 in supplies


@pytest.mark.parametrize("slope", [0.004, 0.008, -0.004])
def test_offset_known_at_each_supply(tmp_path, slope):
    # 0.37 mV plus slope x (VDD - 2.5 V): -1.23 mV at 2.1 V, +2.37 mV at 3.0 V for 4 mV/V
    vos = run_offset(tmp_path, f"0.00037 + {slope}*(v(vdd) - 2.5)")
    for vdd, mv in vos.items():
        assert mv == pytest.approx(0.37 + 1000 * slope * (vdd - 2.5), abs=0.02), vdd


def test_offset_past_the_coarse_window_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="failed"):
        run_offset(tmp_path, "0.025")


def test_offset_of_a_comparator_that_never_trips_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="failed"):
        run_offset(tmp_path, "1.0")
