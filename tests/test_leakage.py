import math
from pathlib import Path

import numpy as np
import pytest

from benches import leakage
from pitmix.measure import dbm, tone_dbm, whole_periods

CASES = Path(__file__).parent / "cases"
F_LO = 2.43e9


def grid(stop, seed=243):
    # random steps of 1 to 5 ps, like the simulator's own time points
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 5e-12, int(stop / 1e-12) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def peak_volts(power_dbm, ohms=50.0):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (power_dbm / 10))


# power of a tone

def test_known_sine_reads_its_power():
    t = grid(10e-9)
    v = 0.1 * np.sin(2 * np.pi * F_LO * t + 0.7) + 0.3
    assert tone_dbm(t, v, F_LO, 2e-9, 16 / F_LO, 50.0) == pytest.approx(-10.0, abs=0.01)


def test_twice_the_amplitude_is_six_db_up():
    t = grid(10e-9)
    low = tone_dbm(t, 0.1 * np.cos(2 * np.pi * F_LO * t), F_LO, 2e-9, 16 / F_LO, 50.0)
    high = tone_dbm(t, 0.2 * np.cos(2 * np.pi * F_LO * t), F_LO, 2e-9, 16 / F_LO, 50.0)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_harmonics_read_apart():
    t = grid(10e-9)
    v = peak_volts(-60) * np.cos(2 * np.pi * F_LO * t) + peak_volts(-45) * np.cos(4 * np.pi * F_LO * t + 1)
    assert tone_dbm(t, v, F_LO, 2e-9, 16 / F_LO, 50.0) == pytest.approx(-60, abs=0.02)
    assert tone_dbm(t, v, 2 * F_LO, 2e-9, 16 / F_LO, 50.0) == pytest.approx(-45, abs=0.02)


def test_resistance_scales_the_power():
    t = grid(10e-9)
    v = 0.1 * np.sin(2 * np.pi * F_LO * t)
    assert tone_dbm(t, v, F_LO, 2e-9, 16 / F_LO, 100.0) == pytest.approx(-13.01, abs=0.01)
    with pytest.raises(ValueError):
        tone_dbm(t, v, F_LO, 2e-9, 16 / F_LO, 0.0)


def test_window_of_no_whole_periods_fails():
    t = grid(10e-9)
    v = 0.1 * np.sin(2 * np.pi * F_LO * t)
    assert whole_periods(F_LO, 16 / F_LO) == 16
    with pytest.raises(ValueError, match="whole number"):
        tone_dbm(t, v, F_LO, 2e-9, 16.5 / F_LO, 50.0)
    with pytest.raises(ValueError, match="whole number"):
        whole_periods(F_LO, 0.4 / F_LO)
    with pytest.raises(ValueError):
        whole_periods(F_LO, -16 / F_LO)


def test_window_past_the_record_fails():
    t = grid(10e-9)
    with pytest.raises(ValueError):
        tone_dbm(t, np.sin(2 * np.pi * F_LO * t), F_LO, 5e-9, 16 / F_LO, 50.0)


def test_power_must_be_positive():
    assert dbm(1e-3) == pytest.approx(0.0)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError):
            dbm(bad)


# the bench's figures

def record(lo_dbm=-78.0, lo2_dbm=-50.0, source=0.0, lo2_growth=0.0):
    """The bench's vectors: the RF source resistor carries the given LO and 2 LO powers."""
    t = grid(leakage.STOP)
    ramp = 1 + lo2_growth * (t - leakage.SETTLE) / leakage.WINDOW
    across = (peak_volts(lo_dbm) * np.cos(2 * np.pi * F_LO * t + 0.2)
              + ramp * peak_volts(lo2_dbm) * np.sin(4 * np.pi * F_LO * t))
    rf_src = source * np.sin(2 * np.pi * F_LO * t)
    diff = 0.09 * np.cos(2 * np.pi * F_LO * t) + 0.2e-3 * np.cos(4 * np.pi * F_LO * t)
    cm = 0.96 + 0.1e-3 * np.cos(2 * np.pi * F_LO * t) + 4e-3 * np.cos(4 * np.pi * F_LO * t - 0.5)
    return {"time": t, "v(rf_src)": rf_src, "v(rf_a)": rf_src - across,
            "v(if_p)": cm + diff / 2, "v(if_n)": cm - diff / 2}


def test_source_figures():
    figures = leakage.source_figures(record(-78.0, -50.0))
    assert figures["lo"] == pytest.approx(-78.0, abs=0.02)
    assert figures["lo2"] == pytest.approx(-50.0, abs=0.02)
    assert figures["floor"] < -100


def test_source_figures_read_the_resistor_not_the_pin():
    # a tone on both ends of the resistor delivers nothing, so it must not show
    figures = leakage.source_figures(record(-78.0, -50.0, source=0.1))
    assert figures["lo"] == pytest.approx(-78.0, abs=0.02)


def test_unsettled_window_fails():
    with pytest.raises(ValueError, match="not settled"):
        leakage.source_figures(record(lo2_growth=1.0))


def test_if_figures():
    figures = leakage.if_figures(record())
    assert figures["lo_diff"] == pytest.approx(90.0, rel=1e-3)
    assert figures["lo2_diff"] == pytest.approx(0.2, rel=1e-2)
    assert figures["lo_cm"] == pytest.approx(0.1, rel=2e-2)
    assert figures["lo2_cm"] == pytest.approx(4.0, rel=3e-3)


def test_missing_vector_fails():
    with pytest.raises(ValueError, match=r"no vector v\(if_n\)"):
        leakage.read(CASES / "leakage_no_if_n.txt")
    with pytest.raises(ValueError):
        leakage.read(CASES / "no_such_file.txt")


def test_decks_of_the_two_pins():
    env = {"header": "corner.spice", "netlist": "core.spice"}
    bare = leakage.deck(env, "bare")
    pad = leakage.deck(env, "pad", phase_error=10)
    assert "cpad" not in bare and "alterparam lg=8.5n" in bare
    assert "cpad rf_in 0 150f" in pad and "alterparam lg=6.5n" in pad
    assert "alterparam lo_phase_error=10" in pad
    assert ".option reltol=1e-06" in bare


# the phase sweep's table

def finished(lo2_bare):
    return {"lo_bare": -82.5, "lo2_bare": lo2_bare, "lo_pad": -83.0, "lo2_pad": -59.2, "floor_bare": -121.0,
            "floor_pad": -121.4, "points_bare": 24000, "points_pad": 23000, "lobuf": "499db5da"}


def test_sweep_table_keeps_a_failed_point(tmp_path):
    points = leakage.sweep_points()
    results = [finished(-59.6) for _ in points]
    results[1] = {"failed": "failed: ngspice exited 1"}
    results[-1] = finished(-59.1)
    table = tmp_path / "lophase.txt"
    assert leakage.write_sweep(points, results, table) == 1
    text = table.read_text()
    assert "failed: ngspice exited 1" in text
    assert "9 of 10 points ran, 1 failed, 0 not run" in text
    assert "lo2_bare -0.500 dB" in text
