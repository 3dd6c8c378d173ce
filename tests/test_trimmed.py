"""The hold-off bench's choice of events and its worst figure (benches/trimmed.py).

spice.run and spice.signoff_deck stand in for ngspice: each event's deck
parameters are recorded and its figure is given, so that the event times,
the windows and the largest ratio can be checked without a simulation.
"""
import importlib.util
import pathlib

import pytest

from kudmon import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_trimmed():
    spec = importlib.util.spec_from_file_location("trimmed", ROOT / "benches" / "trimmed.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def run_holdoff(monkeypatch, tmp_path, plain, ratios):
    """holdoff() with the plain run's figures and one ratio an event, in order."""
    trimmed = load_trimmed()
    decks, given = [], list(ratios)
    monkeypatch.setattr(spice, "signoff_deck", lambda name, **p: dict(p, deck=name))
    def fake_run(deck, folder, name, wanted):
        decks.append((name, deck))
        return dict(plain) if name == "plain" else {"held_ratio": given.pop(0)}
    monkeypatch.setattr(spice, "run", fake_run)
    return trimmed.holdoff(tmp_path, 12), decks


def test_holdoff_events_fall_at_their_fractions(monkeypatch, tmp_path):
    _, decks = run_holdoff(monkeypatch, tmp_path, {"t_ok_us": 30, "t_rel_us": 130}, [0.01] * 4)
    ev = {name: d for name, d in decks if name != "plain"}
    assert sorted(ev) == ["droop_75", "droop_90", "step_75", "step_90"]
    assert float(ev["step_75"]["tev"].rstrip("u")) == pytest.approx(105)
    assert float(ev["droop_90"]["tev"].rstrip("u")) == pytest.approx(120)
    # the droop's window ends 1 us before the plain release, the step's at the deck's end
    assert float(ev["droop_75"]["twin"].rstrip("u")) == pytest.approx(129)
    assert float(ev["step_90"]["twin"].rstrip("u")) == pytest.approx(150)
    assert ev["droop_75"]["tdur"] == "50n"
    assert all(d["code"] == 12 for _, d in decks)


@pytest.mark.parametrize("ratios", [[0.01, 0.9, 0.02, 0.03], [0.03, 0.02, 0.9, 0.01]])
def test_holdoff_keeps_the_largest_ratio_in_either_order(monkeypatch, tmp_path, ratios):
    f, _ = run_holdoff(monkeypatch, tmp_path, {"t_ok_us": 30, "t_rel_us": 130}, ratios)
    assert f["held_ratio"] == pytest.approx(0.9)


@pytest.mark.parametrize("plain", [{"t_ok_us": 130, "t_rel_us": 30}, {"t_ok_us": -1, "t_rel_us": 30}])
def test_holdoff_refuses_a_release_before_ref_ok(monkeypatch, tmp_path, plain):
    with pytest.raises(spice.SimulationError):
        run_holdoff(monkeypatch, tmp_path, plain, [0.01] * 4)
