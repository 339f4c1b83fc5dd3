import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from pitmix import tester, trim
from pitmix.trim import TrimError

ROOT = Path(__file__).parents[1]
CASES = sorted((ROOT / "tests/cases").glob("tester_trim_*.json"))
CASE_NAMES = ["tt", "ss", "ff", "tt_rc_high", "tt_rc_low", "tt_iref_90", "tt_iref_110"]

# cases where the tester's code is not the application's, kept as listed misses
EXPECTED_MISSES = {
    "ss": "codes 1000 and 1001 give 23.124 and 22.885 dB on the application's board, 0.124 and 0.115 dB "
          "from the 23 dB target; the application's law fit picks 1000 and the tester's readings 1001, "
          "which lies as near the target (doc/sweeps/tester_trim.txt)",
}

# a made-up design and part: 2 pF of own capacitance, no excess, equal boards, 100 uA of
# IF current into 600 ohm at 0000 and 375 ohm at 1111
DESIGN = tester.Load(2e-12, (0.0, 0.0), 0.0)
CURRENT = 1e-4
G0, G15 = 1 / 600, 1.6 / 600


def amplitude(conductance, f_if, capacitance):
    return CURRENT / abs(complex(conductance, 2 * math.pi * f_if * (DESIGN.capacitance + capacitance)))


def part_readings():
    return {(0, 1e6): amplitude(G0, 1e6, tester.TESTER_C),
            (15, 1e6): amplitude(G15, 1e6, tester.TESTER_C),
            (0, 20e6): amplitude(G0, 20e6, tester.TESTER_C)}


def run_tester(*arguments):
    return subprocess.run([sys.executable, "-m", "pitmix.tester", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_tone():
    assert tester.TONE_V == pytest.approx(3.16228e-3, rel=1e-5)
    assert tester.TESTER_C == pytest.approx(10.15e-12)


# the physics

def test_load_of_a_known_part():
    current, g0, g15 = tester.load_fit(part_readings(), DESIGN)
    assert current == pytest.approx(CURRENT, rel=1e-9)
    assert 1 / g0 == pytest.approx(600, rel=1e-9)
    assert 1 / g15 == pytest.approx(375, rel=1e-9)


def test_known_amplitude_gives_known_code():
    # into 1 pF at 20 MHz: 0.06 V at 0000 over |1 + j 0.2262| is 25.346 dB, 0.0375 V at 1111
    # over |1 + j 0.1414| is 21.395 dB; the shunt law then gives 23.021 dB at code 8, 23.280 at 7
    # and 22.769 at 9, so code 8
    application = tester.application_readings(part_readings(), DESIGN)
    assert trim.gain_db(application[0], tester.TONE_V) == pytest.approx(25.346, abs=1e-3)
    assert trim.gain_db(application[15], tester.TONE_V) == pytest.approx(21.395, abs=1e-3)
    assert tester.choose_code(part_readings(), design=DESIGN)[0] == 8


def test_boards_and_excess_enter_with_their_signs():
    base = tester.application_readings(part_readings(), DESIGN)
    boards = tester.application_readings(part_readings(), tester.Load(2e-12, (0.0, 0.0), 0.5))
    assert boards[0] / base[0] == pytest.approx(10 ** (0.5 / 20), rel=1e-9)
    excess = tester.application_readings(part_readings(), tester.Load(2e-12, (0.05, 0.0), 0.0))
    assert excess[0] < base[0]


def test_either_order():
    readings = part_readings()
    forward = tester.choose_code(readings, design=DESIGN)[0]
    backward = tester.choose_code(dict(reversed(list(readings.items()))), design=DESIGN)[0]
    pairs = tester.choose_code(list(readings.items())[::-1], design=DESIGN)[0]
    assert forward == backward == pairs == 8


@pytest.mark.parametrize("drop", [(0, 1e6), (15, 1e6), (0, 20e6)])
def test_missing_reading(drop):
    readings = part_readings()
    del readings[drop]
    with pytest.raises(TrimError):
        tester.choose_code(readings, design=DESIGN)
    readings[drop] = None
    with pytest.raises(TrimError):
        tester.choose_code(readings, design=DESIGN)


@pytest.mark.parametrize("garbled", ["abc", "", "0.02 V", 0.0, -0.03, float("nan"), float("inf")])
@pytest.mark.parametrize("key", [(0, 1e6), (15, 1e6), (0, 20e6)])
def test_garbled_reading(garbled, key):
    readings = part_readings()
    readings[key] = garbled
    with pytest.raises(TrimError):
        tester.choose_code(readings, design=DESIGN)


@pytest.mark.parametrize("readings", [
    {(0, 1e6): 0.06, (15, 1e6): 0.0375, (0, 2e6): 0.04},
    {(0, 1e6): 0.06, (7, 1e6): 0.0375, (0, 20e6): 0.04},
    [((0, 1e6), 0.06), ((15, 1e6), 0.0375), ((0, 20e6), 0.04), ((0, 20e6), 0.041)],
    {"0@1": 0.06, (15, 1e6): 0.0375, (0, 20e6): 0.04},
])
def test_wrong_readings(readings):
    with pytest.raises(TrimError):
        tester.choose_code(readings, design=DESIGN)


def test_impossible_ratio():
    readings = part_readings()
    readings[0, 20e6] = readings[0, 1e6] * 1.01
    with pytest.raises(TrimError):
        tester.choose_code(readings, design=DESIGN)
    readings[0, 20e6] = readings[0, 1e6] / 30
    with pytest.raises(TrimError):
        tester.choose_code(readings, design=DESIGN)


# the characterisation

def test_characterise_known_design():
    # 2.2 pF own, 620 ohm at 20 MHz at 0000 (600 ohm at 1 MHz, 3.33 percent more conductance),
    # 380 ohm at 1111 with 0.5 percent; 100 uA, and a tester 0.5 dB below the application
    capacitance, omega, omega1 = 2.2e-12, 2 * math.pi * 20e6, 2 * math.pi * 1e6
    g_pole = {0: 1 / 620, 15: 1 / 380}
    g_low = {0: 1 / 600, 15: 1 / 380 / 1.005}
    sweep = {(code, c): CURRENT / abs(complex(g_pole[code], omega * (capacitance + c)))
             for code, loads in ((0, (1e-12, 4e-12, 10.15e-12)), (15, (1e-12, 10.15e-12))) for c in loads}
    low_if = {code: CURRENT / abs(complex(g_low[code], omega1 * (capacitance + 1e-12))) for code in (0, 15)}
    tester_low = CURRENT * 10 ** (-0.5 / 20) / abs(complex(g_low[0], omega1 * (capacitance + tester.TESTER_C)))
    design, _ = tester.characterise(sweep, low_if, tester_low)
    assert design.capacitance == pytest.approx(capacitance, rel=1e-6)
    assert design.excess[0] == pytest.approx(g_pole[0] / g_low[0] - 1, abs=1e-6)
    assert design.excess[1] == pytest.approx(0.005, abs=1e-6)
    assert design.boards_db == pytest.approx(0.5, abs=1e-6)


def test_characterise_needs_every_point():
    sweep = {(0, 1e-12): 0.058, (0, 4e-12): 0.054, (15, 1e-12): 0.037, (15, 10.15e-12): 0.032}
    with pytest.raises(TrimError):
        tester.characterise(sweep, {0: 0.06, 15: 0.037}, 0.058)


def test_load_file_missing_or_garbled(tmp_path):
    with pytest.raises(TrimError):
        tester.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"capacitance_f": "x", "excess": {"0": 0, "15": 0}, "boards_db": 0}')
    with pytest.raises(TrimError):
        tester.load(garbled)


def test_shipped_load():
    design = tester.load()
    assert 0.5e-12 < design.capacitance < 10e-12


# the cases of make tester-trim, read on the extracted core

def test_every_case_is_there():
    assert sorted(path.stem.removeprefix("tester_trim_") for path in CASES) == sorted(CASE_NAMES)


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem.removeprefix("tester_trim_"))
def test_case(path):
    record = json.loads(path.read_text())
    readings = [(tester._reading(f"{name}={volts!r}")) for name, volts in record["tester_volts"].items()]
    code = tester.choose_code(readings)[0]
    application = {int(c): volts for c, volts in record["application_volts"].items()}
    assert trim.choose_code(application, tester.TONE_V, trim.TARGET_GAIN_DB)[0] == record["application_code"]
    assert code == record["tester_code"], "the table was made by another procedure or load file"

    name = path.stem.removeprefix("tester_trim_")
    if name in EXPECTED_MISSES:
        print(f"listed miss {name}: tester {code:04b}, application {record['application_code']:04b}, "
              f"{EXPECTED_MISSES[name]}")
        if code != record["application_code"]:
            pytest.xfail(f"listed miss: {EXPECTED_MISSES[name]}")
    assert code == record["application_code"]


def test_command_line():
    volts = part_readings()
    names = {key: tester.reading_name(*key) for key in volts}
    assert sorted(names.values()) == ["0@1", "0@20", "15@1"]
    for order in (list(volts), list(volts)[::-1]):
        arguments = [f"{names[key]}={volts[key]!r}" for key in order]
        result = run_tester(*arguments)
        assert result.returncode == 0, result.stderr
        assert result.stdout == f"{tester.choose_code(volts)[0]}\n"


@pytest.mark.parametrize("arguments", [
    ["0@1=0.06", "15@1=0.0375"],
    ["0@1=0.06", "15@1=0.0375", "0@20="],
    ["0@1=0.06", "15@1=abc", "0@20=0.04"],
    ["0@1=0.06", "15@1=0", "0@20=0.04"],
    ["0=0.06", "15=0.0375", "0@20=0.04"],
    ["--target-db", "x", "0@1=0.06", "15@1=0.0375", "0@20=0.04"],
])
def test_command_line_fails(arguments):
    result = run_tester(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
