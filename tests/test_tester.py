import math
import subprocess
import sys
from pathlib import Path

import pytest

from pitmix import tester
from pitmix.trim import READ_CODES, TrimError

ROOT = Path(__file__).parents[1]

# -40 dBm incident into 50 ohm, peak
TONE_V = math.sqrt(2 * 50 * 1e-7)


def amplitude(gain_db):
    return TONE_V * 10 ** (gain_db / 20)


def run_tester(*arguments):
    return subprocess.run([sys.executable, "-m", "pitmix.tester", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.fixture
def offsets(monkeypatch):
    # made-up offsets: the application reads 2 dB above the tester at code 0 and 1 dB at 15
    monkeypatch.setattr(tester, "OFFSET_DB", {0: 2.0, 15: 1.0})


# The tester reads 22 dB at code 0 and 19 dB at 15, so the application reads 24 and 20 dB.
# 1 + 15 k = 10^(4/20) gives k = 0.038993, and the application's gain at code c is
# 24 - 20 log10(1 + k c): 23.039 dB at code 3 and 22.741 dB at code 4, so code 3.
# The offsets with the wrong sign give 20 and 18 dB (code 0), doubled 26 and 21 dB (code 8).
TESTER = {0: amplitude(22.0), 15: amplitude(19.0)}


def test_tone():
    assert tester.TONE_V == pytest.approx(3.16228e-3, rel=1e-5)
    assert tester.F_IF == pytest.approx(1e6)


def test_translation(offsets):
    translated = tester.application_readings({0: 0.01, 15: 0.02 / 3})
    assert translated[0] == pytest.approx(0.0125893, rel=1e-5)
    assert translated[15] == pytest.approx(0.00748013, rel=1e-5)


def test_known_amplitude(offsets):
    code, a0, k = tester.choose_code(TESTER)
    assert code == 3
    assert a0 == pytest.approx(amplitude(24.0), rel=1e-9)
    assert k == pytest.approx(0.0389929, rel=1e-5)


def test_wrong_translations_give_other_codes(monkeypatch):
    monkeypatch.setattr(tester, "OFFSET_DB", {0: -2.0, 15: -1.0})
    assert tester.choose_code(TESTER)[0] == 0
    monkeypatch.setattr(tester, "OFFSET_DB", {0: 4.0, 15: 2.0})
    assert tester.choose_code(TESTER)[0] == 8


def test_shipped_offsets():
    # the application reads 24.5 dB at code 0 and k is 0.05: 23.286 dB at code 3 and 22.916 dB at 4
    assert sorted(tester.OFFSET_DB) == sorted(READ_CODES)
    readings = {code: amplitude(24.5) / (1 + 0.05 * code) / 10 ** (tester.OFFSET_DB[code] / 20) for code in READ_CODES}
    assert tester.choose_code(readings)[0] == 4


def test_either_order(offsets):
    forward = {0: TESTER[0], 15: TESTER[15]}
    backward = {15: TESTER[15], 0: TESTER[0]}
    assert tester.choose_code(forward)[0] == tester.choose_code(backward)[0] == 3
    assert tester.choose_code([(15, TESTER[15]), (0, TESTER[0])])[0] == 3


@pytest.mark.parametrize("readings", [
    {0: TESTER[0]},
    {15: TESTER[15]},
    {0: TESTER[0], 15: None},
    {0: None, 15: TESTER[15]},
    [(0, TESTER[0])],
    [],
])
def test_missing_reading(offsets, readings):
    with pytest.raises(TrimError):
        tester.choose_code(readings)


@pytest.mark.parametrize("readings", [
    {0: TESTER[0], 7: TESTER[15]},
    [(0, TESTER[0]), (15, TESTER[15]), (7, TESTER[15])],
    [(0, TESTER[0]), (0, TESTER[15])],
])
def test_wrong_codes(offsets, readings):
    with pytest.raises(TrimError):
        tester.choose_code(readings)


@pytest.mark.parametrize("garbled", ["abc", "", "0.02 V", 0.0, -TESTER[15], float("nan"), float("inf")])
@pytest.mark.parametrize("code", READ_CODES)
def test_garbled_reading(offsets, garbled, code):
    readings = dict(TESTER)
    readings[code] = garbled
    with pytest.raises(TrimError):
        tester.choose_code(readings)


def test_command_line():
    # the shipped offsets with the application law of test_shipped_offsets give code 4
    volts = {code: amplitude(24.5) / (1 + 0.05 * code) / 10 ** (tester.OFFSET_DB[code] / 20) for code in READ_CODES}
    for order in (READ_CODES, READ_CODES[::-1]):
        result = run_tester(*(f"{code}={volts[code]!r}" for code in order))
        assert result.returncode == 0, result.stderr
        assert result.stdout == "4\n"


@pytest.mark.parametrize("arguments", [
    ["0=0.0398"],
    ["0=0.0398", "15="],
    ["0=0.0398", "15=abc"],
    ["0=0.0398", "15=0"],
    ["0=0.0398", "15=-0.0282"],
    ["0=0.0398", "7=0.0282"],
    ["--target-db", "x", "0=0.0398", "15=0.0282"],
])
def test_command_line_fails(arguments):
    result = run_tester(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
