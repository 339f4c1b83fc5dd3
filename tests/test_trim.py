import math
import subprocess
import sys
from pathlib import Path

import pytest

from pitmix.trim import READ_CODES, TrimError, choose_code, gain_db

ROOT = Path(__file__).parents[1]

# -40 dBm incident into 50 ohm
TONE_V = math.sqrt(2 * 50 * 1e-7)

# 24.5 dB at code 0 and k = 0.05, so the gain at code c is
# 24.5 - 20 log10(1 + 0.05 c): 22.22 dB at code 6 and 21.89 dB at code 7
A0 = TONE_V * 10 ** (24.5 / 20)
K = 0.05


def law(code, a0=A0, k=K):
    return a0 / (1 + k * code)


def readings(codes=READ_CODES, a0=A0, k=K):
    return {code: law(code, a0, k) for code in codes}


def trim_command(*arguments):
    return subprocess.run([sys.executable, "-m", "pitmix.trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_known_law():
    code, a0, k = choose_code(readings(), TONE_V, 22.0)
    assert code == 7
    assert a0 == pytest.approx(A0, rel=1e-12)
    assert k == pytest.approx(K, rel=1e-12)


def test_either_order():
    forward = {0: law(0), 15: law(15)}
    backward = {15: law(15), 0: law(0)}
    assert choose_code(forward, TONE_V, 22.0)[0] == choose_code(backward, TONE_V, 22.0)[0] == 7
    assert choose_code([(15, law(15)), (3, law(3))], TONE_V, 22.0)[0] == 7


def test_tie_goes_low():
    target = (gain_db(law(3), TONE_V) + gain_db(law(4), TONE_V)) / 2
    assert choose_code(readings(), TONE_V, target)[0] == 3


def test_missing_reading():
    with pytest.raises(TrimError):
        choose_code({0: law(0), 15: None}, TONE_V, 22.0)
    with pytest.raises(TrimError):
        choose_code({0: law(0)}, TONE_V, 22.0)
    with pytest.raises(TrimError):
        choose_code({0: law(0), 15: float("nan")}, TONE_V, 22.0)
    with pytest.raises(TrimError):
        choose_code({0: law(0), 15: 0.0}, TONE_V, 22.0)


def test_bad_readings():
    close = {0: law(0), 15: law(0) * 10 ** (-0.01 / 20)}
    with pytest.raises(TrimError):
        choose_code(close, TONE_V, 22.0)
    with pytest.raises(TrimError):
        choose_code([(0, law(0)), (0, law(15))], TONE_V, 22.0)
    with pytest.raises(TrimError):
        choose_code(readings(k=-0.02), TONE_V, 22.0)


def test_command_line():
    values = readings()
    result = trim_command("--tone-v", repr(TONE_V), "--target-db", "22", f"15={values[15]!r}", f"0={values[0]!r}")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "7\n"


@pytest.mark.parametrize("arguments", [
    ["--tone-v", "3.1623e-3", "0=0.0412"],
    ["--tone-v", "3.1623e-3", "0=0.0412", "15="],
    ["--tone-v", "3.1623e-3", "0=0.0412", "15=0.0412"],
    ["--tone-v", "3.1623e-3", "0=0.0223", "15=0.0412"],
    ["0=0.0412", "15=0.0223"],
])
def test_command_line_fails(arguments):
    result = trim_command(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
