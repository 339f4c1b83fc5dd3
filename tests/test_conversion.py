"""The conversion deck runs the trimmed end apart from the trim point, except at the trim point itself."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("conversion", ROOT / "benches/conversion.py")
conversion = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conversion)


def deck_at(monkeypatch, vdd, temp):
    monkeypatch.setattr(conversion.spice, "preamble", lambda env, title: f"{title}\n")
    return conversion.deck({"vdd": vdd, "temp": temp})


def test_corner_end_runs_its_own_transient(monkeypatch):
    text = deck_at(monkeypatch, "1.62", "85")
    assert "wrdata end_trimmed.txt" in text
    assert "alterparam vdd=1.62" in text
    assert text.count("option temp=85") == 2


def test_trim_point_is_not_run_twice(monkeypatch):
    text = deck_at(monkeypatch, "1.8", "27")
    assert "end_trimmed.txt" not in text
    assert text.count("wrdata trim_point.txt") == 1
    assert "wrdata end_default.txt" in text


def test_supply_alone_is_not_the_trim_point():
    assert not conversion.at_trim_point({"vdd": "1.8", "temp": "-20"})
    assert not conversion.at_trim_point({"vdd": "1.98", "temp": "27"})
    assert conversion.at_trim_point({"vdd": "1.80", "temp": "27.0"})
