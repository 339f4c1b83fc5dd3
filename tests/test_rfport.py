import math

import numpy as np
import pytest

from pitmix import rfport

FREQUENCY = np.linspace(2.2e9, 2.7e9, 11)
LG = 8.5e-9
R_LG = 2 * math.pi * rfport.F_RF * LG / rfport.Q_INDUCTOR


def matched_through(lg, resistance=50.0):
    """A pin that the board inductor brings to this resistance at every frequency."""
    return resistance - R_LG - 1j * 2 * math.pi * FREQUENCY * lg


def test_matched_pin_reflects_nothing():
    pin = rfport.pin_network(FREQUENCY, matched_through(LG), "matched")
    s11 = rfport.source_s11(pin, LG).s[:, 0, 0]
    assert np.max(np.abs(s11)) < 1e-9


def test_known_mismatch_through_the_inductor():
    pin = rfport.pin_network(FREQUENCY, matched_through(LG, 100.0), "double")
    s11 = rfport.source_s11(pin, LG).s[:, 0, 0]
    assert np.allclose(s11, 1 / 3, atol=1e-9)


def test_inductance_off_by_two_is_seen():
    pin = rfport.pin_network(FREQUENCY, matched_through(LG), "matched")
    s11 = rfport.source_s11(pin, 2 * LG).s[:, 0, 0]
    assert np.min(20 * np.log10(np.abs(s11))) > -3


def test_pin_reflection_alone():
    pin = rfport.pin_network(FREQUENCY, np.full(FREQUENCY.size, 150.0 + 0j), "pin")
    assert np.allclose(pin.s[:, 0, 0], 0.5)


def test_touchstone_round_trip(tmp_path):
    z = matched_through(LG, 70.0)
    pin = rfport.pin_network(FREQUENCY, z, "pin")
    pin.write_touchstone(str(tmp_path / "pin"))
    back = rfport.skrf.Network(str(tmp_path / "pin.s1p"))
    assert np.allclose(back.z[:, 0, 0], z, rtol=1e-6)
    assert np.allclose(back.f, FREQUENCY)


def test_write_all_reads_the_bench_folders(tmp_path):
    for condition, (bench, lg) in rfport.CONDITIONS.items():
        folder = tmp_path / "run" / bench / "tt"
        folder.mkdir(parents=True)
        z = matched_through(lg)
        lines = ["frequency z_pin z_pin"] + [f"{f:.6e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(FREQUENCY, z)]
        (folder / "pin_sweep.txt").write_text("\n".join(lines) + "\n")
    written = rfport.write_all(tmp_path / "run", tmp_path / "out", ["tt"])
    assert sorted(p.name for p in written) == ["pitmix_rf_in_bare_tt.s1p", "pitmix_rf_in_pad_tt.s1p"]


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        rfport.write_all(tmp_path / "run", tmp_path / "out", ["tt"])


def test_garbled_impedance_fails():
    with pytest.raises(rfport.PortError):
        rfport.pin_network(FREQUENCY, np.full(FREQUENCY.size, np.nan + 0j), "nan")
    with pytest.raises(rfport.PortError):
        rfport.pin_network(FREQUENCY[::-1], matched_through(LG), "falling")
    with pytest.raises(rfport.PortError):
        rfport.pin_network(FREQUENCY, matched_through(LG)[:-1], "short")
    with pytest.raises(rfport.PortError):
        rfport.pin_network(FREQUENCY, np.full(FREQUENCY.size, -10 + 0j), "negative")
