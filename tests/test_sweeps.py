import math

import numpy as np
import pytest

from benches import sweeps
from pitmix import measure


def two_tone_record(amplitude, cubic=0.0, stop=1.0105e-6, step=10e-12):
    # two IF tones through y = x - cubic x^3, with an LO ripple on top
    t = np.arange(0, stop, step)
    x = amplitude * (np.cos(2 * np.pi * 20e6 * t + 0.3) + np.cos(2 * np.pi * 21e6 * t - 1.1))
    return t, x - cubic * x**3 + 0.05 * np.sin(2 * np.pi * 2.43e9 * t)


# products

def test_products_read_each_tone():
    t = np.arange(0, 1.0105e-6, 10e-12)
    v = (3e-3 * np.cos(2 * np.pi * 20e6 * t) + 2e-3 * np.cos(2 * np.pi * 21e6 * t + 1)
         + 4e-6 * np.cos(2 * np.pi * 19e6 * t - 2) + 1e-6 * np.cos(2 * np.pi * 22e6 * t))
    a1, a2, low, high = sweeps.products(t, v, 20e6, 21e6, 10e-9, 1e-6)
    assert a1 == pytest.approx(3e-3, rel=1e-4)
    assert a2 == pytest.approx(2e-3, rel=1e-4)
    assert low == pytest.approx(4e-6, rel=1e-3)
    assert high == pytest.approx(1e-6, rel=1e-2)


def test_products_of_a_cubic():
    # each product of y = x - c x^3 is 3/4 c A^3
    amplitude, cubic = 0.01, 1.0
    t, v = two_tone_record(amplitude, cubic)
    _, _, low, high = sweeps.products(t, v, 20e6, 21e6, 10e-9, 1e-6)
    assert low == pytest.approx(0.75 * cubic * amplitude**3, rel=1e-3)
    assert high == pytest.approx(0.75 * cubic * amplitude**3, rel=1e-3)


def test_products_need_whole_periods():
    t, v = two_tone_record(0.01)
    with pytest.raises(ValueError, match="whole number"):
        sweeps.products(t, v, 20e6, 21e6, 10e-9, 0.95e-6)


def test_products_need_two_rising_tones():
    t, v = two_tone_record(0.01)
    with pytest.raises(ValueError, match="rising"):
        sweeps.products(t, v, 21e6, 20e6, 10e-9, 1e-6)


def test_products_refuse_a_short_record():
    t, v = two_tone_record(0.01, stop=0.5e-6)
    with pytest.raises(ValueError, match="not inside the data"):
        sweeps.products(t, v, 20e6, 21e6, 10e-9, 1e-6)


def test_products_refuse_a_garbled_record():
    t, v = two_tone_record(0.01)
    v[1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        sweeps.products(t, v, 20e6, 21e6, 10e-9, 1e-6)


# iip3

def test_iip3_of_known_levels():
    # 40 dB between tone and product puts the intercept 20 dB above the input
    assert sweeps.iip3_dbm(-30, (0.1, 0.1), (1e-3, 0.5e-3)) == pytest.approx(-10)


def test_iip3_takes_the_larger_product_and_the_mean_tone():
    mean_db = (20 * math.log10(0.2) + 20 * math.log10(0.05)) / 2
    assert sweeps.iip3_dbm(-24, (0.2, 0.05), (1e-4, 2e-4)) == pytest.approx(-24 + (mean_db - 20 * math.log10(2e-4)) / 2)


def test_iip3_of_a_cubic():
    # y = x - c x^3 has its intercept at an input amplitude of sqrt(4 / (3 c))
    amplitude, cubic = 0.01, 1.0
    t, v = two_tone_record(amplitude, cubic)
    a1, a2, low, high = sweeps.products(t, v, 20e6, 21e6, 10e-9, 1e-6)
    level = 10 * math.log10(amplitude**2 / 100 / 1e-3)
    expected = 10 * math.log10(4 / (3 * cubic) / 100 / 1e-3)
    assert sweeps.iip3_dbm(level, (a1, a2), (low, high)) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("fundamentals, products", [
    ((0.1, 0.1), (0.0, 1e-3)),
    ((0.1, float("nan")), (1e-3, 1e-3)),
    ((0.1,), (1e-3, 1e-3)),
    ((0.1, "garbled"), (1e-3, 1e-3)),
])
def test_iip3_refuses_bad_amplitudes(fundamentals, products):
    with pytest.raises(ValueError):
        sweeps.iip3_dbm(-30, fundamentals, products)


def test_incident_voltage():
    # -40 dBm into 50 ohm is the conversion deck's tone
    assert sweeps.incident_v(-40) == pytest.approx(math.sqrt(2 * 50 * 1e-7))


# decks and tables

def test_two_tone_fixture_puts_the_sources_in_series():
    lines = sweeps.two_tone_fixture().splitlines()
    assert sum(line.startswith("vrf rf_src rf_tone2 ") for line in lines) == 1
    assert sum(line.startswith("vrf2 rf_tone2 0 ") for line in lines) == 1
    assert not any(line.startswith("vrf rf_src 0 ") for line in lines)


def test_windows_hold_whole_periods():
    for point in sweeps.if_points():
        assert point.window >= sweeps.WINDOW * (1 - 1e-9)
        assert point.f_if * point.window == pytest.approx(round(point.f_if * point.window), abs=1e-6)
    for point in sweeps.twotone_points():
        for f in (19e6, 20e6, 21e6, 22e6):
            assert f * point.window == pytest.approx(round(f * point.window), abs=1e-6)


def test_transient_points_need_the_count():
    assert measure.transient_points("Transient timepoints = 18938\n") == 18938
    with pytest.raises(ValueError):
        measure.transient_points("no count here\n")


def test_failed_point_stays_in_the_table(tmp_path):
    points = sweeps.crossings_points()
    good = {"gain_db": 23.1, "if_cm_v": 0.96, "lob_swing_v": 1.9, "if_v": 0.045, "points": 18000}
    results = [good, {"failed": "failed: ngspice exited 1"}, good, good]
    path = tmp_path / "crossings.txt"
    sweeps.write_table("crossings", points, results, path)
    text = path.read_text()
    assert text.startswith("# written by make sweep-crossings (benches/sweeps.py crossings), extracted core")
    assert "ngspice exited 1" in text
    assert "3 of 4 points ran, 1 failed, 0 not run" in text


# compression point

def test_compression_point_between_levels():
    levels = [-40, -30, -20, -10]
    gains = [23.0, 22.9, 22.4, 21.4]
    assert sweeps.compression_point(levels, gains) == pytest.approx(-20 + 0.4 / 1.0 * 10)


def test_compression_point_in_either_order():
    levels = [-10, -40, -20, -30]
    gains = [21.4, 23.0, 22.4, 22.9]
    assert sweeps.compression_point(levels, gains) == pytest.approx(-16.0)


def test_compression_point_of_a_cubic():
    # y = x - c x^3 loses 1 dB where 3/4 c A^2 = 1 - 10^(-1/20)
    cubic = 145.0
    amplitudes = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.arange(-40, -15, 0.5) / 10))
    gains = [20 * math.log10(1 - 0.75 * cubic * a**2) for a in amplitudes]
    expected = 10 * math.log10((1 - 10 ** (-1 / 20)) / (0.75 * cubic) / (2 * 50 * 1e-3))
    level = sweeps.compression_point(list(np.arange(-40, -15, 0.5)), gains)
    assert level == pytest.approx(expected, abs=0.05)


def test_no_compression_point_within_the_sweep():
    assert sweeps.compression_point([-40, -30, -20], [23.0, 22.8, 22.5]) is None


def test_compression_point_refuses_garbled_input():
    with pytest.raises(ValueError):
        sweeps.compression_point([-40], [23.0])
    with pytest.raises(ValueError):
        sweeps.compression_point([-40, -30], [23.0, float("nan")])
    with pytest.raises(ValueError):
        sweeps.compression_point([-40, -40], [23.0, 22.0])
    with pytest.raises(ValueError):
        sweeps.compression_point([-40, -30, -20], [23.0, 22.0])


# floor and the third order alone

def test_floor_reads_the_empty_bins():
    t = np.arange(0, 1.0105e-6, 10e-12)
    v = 0.1 * np.cos(2 * np.pi * 20e6 * t) + 1e-5 * np.cos(2 * np.pi * 13e6 * t)
    assert sweeps.floor_v(t, v, 10e-9, 1e-6) == pytest.approx(1e-5 / math.sqrt(6), rel=1e-3)


def test_floor_needs_whole_periods():
    t = np.arange(0, 1.0105e-6, 10e-12)
    with pytest.raises(ValueError, match="whole number"):
        sweeps.floor_v(t, np.cos(t), 10e-9, 0.95e-6)


def test_clean_intercept_takes_the_lowest_clean_pair():
    # product rising 3.0 from -36 to -33, 3.5 above; floor far below
    readings = [(-36.0, -90.0, -130.0, -8.0), (-33.0, -81.0, -130.0, -8.1), (-30.0, -70.5, -130.0, -8.6)]
    assert sweeps.clean_intercept(readings) == (-36.0, -33.0, 3.0, -8.0)
    assert sweeps.clean_intercept(readings[::-1]) == (-36.0, -33.0, 3.0, -8.0)


def test_clean_intercept_skips_products_near_the_floor():
    readings = [(-36.0, -90.0, -100.0, -8.0), (-33.0, -81.0, -100.0, -8.1), (-30.0, -72.0, -100.0, -8.1)]
    assert sweeps.clean_intercept(readings) == (-33.0, -30.0, 3.0, -8.1)


def test_clean_intercept_none_when_higher_orders_act():
    readings = [(-36.0, -90.0, -130.0, -8.0), (-33.0, -79.5, -130.0, -9.0)]
    assert sweeps.clean_intercept(readings) is None


def test_clean_intercept_refuses_garbled_readings():
    with pytest.raises(ValueError):
        sweeps.clean_intercept([(-36.0, -90.0, -130.0, -8.0)])
    with pytest.raises(ValueError):
        sweeps.clean_intercept([(-36.0, -90.0, -130.0, -8.0), (-33.0, float("nan"), -130.0, -8.0)])
    with pytest.raises(ValueError):
        sweeps.clean_intercept([(-36.0, -90.0, -130.0, -8.0), (-36.0, -81.0, -130.0, -8.0)])
