import math
from pathlib import Path

import numpy as np
import pytest

from pitmix.measure import crossings, mean, read_wrdata, settle_time, start_supply, swing, tone, worst

CASES = Path(__file__).parent / "cases"


def ngspice_grid(stop, seed=2450):
    # random steps of 2 to 10 ps, like the simulator's own time points
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 10e-12, int(stop / 2e-12) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# tone

@pytest.fixture
def if_record():
    t = ngspice_grid(140e-9)
    v = 3.000e-3 * np.sin(2 * np.pi * 20e6 * t + 0.4) + 0.1 * np.sin(2 * np.pi * 2.43e9 * t)
    return t, v


def test_tone_amplitude_and_phase(if_record):
    t, v = if_record
    a = tone(t, v, 20e6, 30e-9, 2)
    assert abs(a) == pytest.approx(3.000e-3, rel=2e-3)
    assert np.angle(a) == pytest.approx(0.4 - np.pi / 2, abs=math.radians(0.5))


def test_tone_sign(if_record):
    t, v = if_record
    shift = np.angle(tone(t, -v, 20e6, 30e-9, 2) / tone(t, v, 20e6, 30e-9, 2))
    assert abs(shift) == pytest.approx(np.pi, abs=math.radians(0.5))


def test_tone_bad_input(if_record):
    t, v = if_record
    with pytest.raises(ValueError):
        tone(t, v, 20e6, 50e-9, 2)
    with pytest.raises(ValueError):
        tone(t, v, 20e6, -1e-9, 2)
    backwards = t.copy()
    backwards[100] = backwards[99]
    with pytest.raises(ValueError):
        tone(backwards, v, 20e6, 30e-9, 2)
    holed = v.copy()
    holed[5000] = np.nan
    with pytest.raises(ValueError):
        tone(t, holed, 20e6, 30e-9, 2)
    with pytest.raises(ValueError):
        tone(t, v[:-1], 20e6, 30e-9, 2)


# crossings

def test_crossings_triangle():
    # rises at 2 V/ns and falls at 0.5 V/ns, so a swapped edge shows
    corners_t = np.array([0.0, 1.0, 5.0, 6.0]) * 1e-9
    corners_v = np.array([-1.0, 1.0, -1.0, 1.0])
    t = np.union1d(np.linspace(0, 6e-9, 47), corners_t)
    v = np.interp(t, corners_t, corners_v)

    times, slopes, directions = crossings(t, v, level=0.5)
    assert times == pytest.approx(np.array([0.75, 2.0, 5.75]) * 1e-9, rel=1e-9)
    assert slopes == pytest.approx(np.array([2.0, -0.5, 2.0]) * 1e9, rel=1e-9)
    assert list(directions) == [1, -1, 1]


def test_crossings_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        crossings(t, np.zeros(10))
    with pytest.raises(ValueError):
        crossings(t[::-1], np.zeros(11))
    with pytest.raises(ValueError):
        crossings(t, np.full(11, np.inf))


# swing

def test_swing_sine():
    t = ngspice_grid(10e-9)
    v = 0.9 + 0.3 * np.cos(2 * np.pi * 2.45e9 * t)
    assert swing(t, v, 2e-9, 8e-9) == pytest.approx(0.3, rel=2e-3)


# settle time

def step_with_ripple(stop, amplitude=0.8, tau=20e-9):
    t = ngspice_grid(stop)
    period = 1 / 2.45e9
    v = amplitude * (1 - np.exp(-t / tau)) + 0.05 * np.sin(2 * np.pi * t / period)
    return t, v, period


def test_mean_uneven_grid():
    # dense points on the high half must not pull a time-weighted mean up
    t = np.concatenate((np.linspace(0, 1e-9, 3), np.linspace(1.01e-9, 2e-9, 200)))
    v = np.where(t > 1e-9, 1.0, 0.0)
    assert mean(t, v, 0, 2e-9) == pytest.approx(0.5, abs=0.01)
    assert mean(t, -v, 0, 2e-9) == pytest.approx(-0.5, abs=0.01)
    with pytest.raises(ValueError):
        mean(t, v, 0, 3e-9)


def test_settle_time_first_order():
    t, v, period = step_with_ripple(300e-9)
    expected = 20e-9 * math.log(0.8 / 1e-3)
    assert settle_time(t, v, 0.0, 1e-3, period=period) == pytest.approx(expected, rel=0.02)


def test_settle_time_never_settles():
    t, v, period = step_with_ripple(60e-9)
    with pytest.raises(ValueError):
        settle_time(t, v, 0.0, 1e-3, period=period)
    with pytest.raises(ValueError):
        settle_time(t, t * 1e6, 0.0, 1e-3)


# start_supply

def ramp_record(start=1.30, stuck_gate=None):
    # a 0 to 1.62 V ramp in 1 mV steps; below start the pin rides near VDD and little current flows
    vdd = np.linspace(0, 1.62, 1621)
    started = vdd >= start
    current = np.where(started, 99e-6, 0.1 * 99e-6 * vdd / 1.62)
    gate = np.where(started, 0.90 + 0.01 * (1.62 - vdd), vdd - 0.02)
    if stuck_gate is not None:
        gate = np.where(vdd > 0.3, stuck_gate, gate)
    return {"v(vdd)": vdd, "i": current, "v(g)": gate}


def test_start_supply_known():
    data = ramp_record(1.30)
    assert start_supply(data, "v(vdd)", "i", "v(g)", 99e-6, 0.90) == pytest.approx(1.30, abs=1.5e-3)
    assert start_supply(ramp_record(1.10), "v(vdd)", "i", "v(g)", 99e-6, 0.90) == pytest.approx(1.10, abs=1.5e-3)


def test_start_supply_waits_for_both():
    data = ramp_record(1.20)
    late = data["v(vdd)"] < 1.35
    data["i"] = np.where(late, 0.5 * data["i"], data["i"])
    assert start_supply(data, "v(vdd)", "i", "v(g)", 99e-6, 0.90) == pytest.approx(1.35, abs=1.5e-3)
    data = ramp_record(1.20)
    data["v(g)"] = np.where(late, 0.90 + 0.08, data["v(g)"])
    assert start_supply(data, "v(vdd)", "i", "v(g)", 99e-6, 0.90) == pytest.approx(1.35, abs=1.5e-3)


def test_start_supply_relapse():
    # a brief start that falls back counts only from the last entry
    data = ramp_record(1.30)
    blip = (data["v(vdd)"] > 1.00) & (data["v(vdd)"] < 1.05)
    data["i"] = np.where(blip, 99e-6, data["i"])
    data["v(g)"] = np.where(blip, 0.90, data["v(g)"])
    assert start_supply(data, "v(vdd)", "i", "v(g)", 99e-6, 0.90) == pytest.approx(1.30, abs=1.5e-3)


def test_start_supply_share_and_tolerance():
    data = ramp_record(1.20)
    data["i"] = np.where(data["v(vdd)"] < 1.40, 0.85 * 99e-6, data["i"])
    assert start_supply(data, "v(vdd)", "i", "v(g)", 99e-6, 0.90) == pytest.approx(1.40, abs=1.5e-3)
    assert start_supply(data, "v(vdd)", "i", "v(g)", 99e-6, 0.90, share=0.8) == pytest.approx(1.20, abs=1.5e-3)
    data = ramp_record(1.20)
    data["v(g)"] = np.where(data["v(vdd)"] < 1.40, 0.90 + 0.04, data["v(g)"])
    assert start_supply(data, "v(vdd)", "i", "v(g)", 99e-6, 0.90) == pytest.approx(1.20, abs=1.5e-3)
    assert start_supply(data, "v(vdd)", "i", "v(g)", 99e-6, 0.90, tolerance=0.02) == pytest.approx(1.40, abs=1.5e-3)


def test_start_supply_never_started():
    # VG held at 1.41 V with the full current still flowing, and a current that never comes
    with pytest.raises(ValueError, match="never started"):
        start_supply(ramp_record(1.30, stuck_gate=1.41), "v(vdd)", "i", "v(g)", 99e-6, 0.90)
    with pytest.raises(ValueError, match="never started"):
        start_supply(ramp_record(2.0), "v(vdd)", "i", "v(g)", 99e-6, 0.90)


def test_start_supply_bad_input():
    data = ramp_record()
    for name in ("v(vdd)", "i", "v(g)"):
        missing = {k: v for k, v in data.items() if k != name}
        with pytest.raises(ValueError, match="no vector"):
            start_supply(missing, "v(vdd)", "i", "v(g)", 99e-6, 0.90)
    short = dict(data, i=data["i"][:-1])
    with pytest.raises(ValueError):
        start_supply(short, "v(vdd)", "i", "v(g)", 99e-6, 0.90)
    holed = dict(data, i=np.where(data["v(vdd)"] > 1.5, np.nan, data["i"]))
    with pytest.raises(ValueError):
        start_supply(holed, "v(vdd)", "i", "v(g)", 99e-6, 0.90)
    for current, gate in ((float("nan"), 0.90), (99e-6, None), (-99e-6, 0.90)):
        with pytest.raises(ValueError):
            start_supply(data, "v(vdd)", "i", "v(g)", current, gate)


# worst

def test_worst_either_order():
    values, names = [0.31, -0.02, 0.12], ["tt", "ss", "ff"]
    assert worst(values, names) == (-0.02, "ss")
    assert worst(values[::-1], names[::-1]) == (-0.02, "ss")
    assert worst(values, names, sense="max") == (0.31, "tt")
    assert worst(values[::-1], names[::-1], sense="max") == (0.31, "tt")
    assert worst(dict(zip(names, values))) == (-0.02, "ss")


def test_worst_bad_input():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, float("nan"), 0.3])
    with pytest.raises(ValueError):
        worst([0.1, None])


# read_wrdata

def test_read_wrdata_tran():
    data = read_wrdata(CASES / "rc_step_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"] == pytest.approx(np.arange(11) * 0.5e-9)
    # 1 kohm and 1 pF driven by a 10 ps ramp
    expected = 1 - np.exp(-(data["time"][1:] - 5e-12) / 1e-9)
    assert data["v(out)"][1:] == pytest.approx(expected, abs=2e-3)


def test_read_wrdata_complex():
    data = read_wrdata(CASES / "rc_step_ac.txt")
    assert data["v(out)"] == pytest.approx(1 / (1 + 2j * np.pi * data["frequency"] * 1e-9), rel=1e-6)


@pytest.mark.parametrize("bad", [
    lambda lines: lines[:3] + [" ".join(lines[3].split()[:2])] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("1.00000000e+00", "one", 1)] + lines[4:],
    lambda lines: lines[:1],
    lambda lines: [],
])
def test_read_wrdata_garbled(tmp_path, bad):
    lines = (CASES / "rc_step_tran.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(bad(lines)) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_repeated_last_point(tmp_path):
    lines = (CASES / "rc_step_tran.txt").read_text().splitlines()
    repeated = tmp_path / "repeated.txt"
    last = lines[-1].split()
    lines[-2] = " ".join([last[0]] + lines[-2].split()[1:])
    repeated.write_text("\n".join(lines) + "\n")
    data = read_wrdata(repeated)
    assert len(data["time"]) == 10
    assert data["v(out)"][-1] == pytest.approx(float(last[2]))
    assert data["time"][-2] < data["time"][-1]
