import json
import math
import operator
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from pitmix import trim

# test conditions
TONE_DBM = -40.0
F_RF = 2.450e9
F_IF = 1e6
F_IF_POLE = 20e6
VDD = 1.8
TEMP = 27.0
TONE_V = math.sqrt(2 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))

# the tester's readings as (code, IF), the LO at the tone less the IF
READINGS = ((0, F_IF), (15, F_IF), (0, F_IF_POLE))

# IF load of each board, per pin
PROBE_C = 10e-12
PAD_C = 150e-15
TESTER_C = PROBE_C + PAD_C
APPLICATION_C = 1e-12
APPLICATION_IF = 20e6

LOAD_FILE = Path(__file__).with_name("tester_load.json")


@dataclass(frozen=True)
class Load:
    """The design's IF node, as make tester-trim characterises it.

    capacitance is the node's own capacitance per pin, excess the rise of the
    load's conductance from 1 to 20 MHz at codes 0000 and 1111, as fractions,
    and boards_db the application's gain less the tester's at one load and IF.
    """
    capacitance: float
    excess: tuple
    boards_db: float


def load(path=LOAD_FILE):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        result = Load(float(data["capacitance_f"]),
                      (float(data["excess"]["0"]), float(data["excess"]["15"])),
                      float(data["boards_db"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise trim.TrimError(f"{path}: no usable load characterisation ({error})") from None
    if not (0 < result.capacitance < 20e-12 and all(abs(e) < 0.2 for e in result.excess)
            and abs(result.boards_db) < 3):
        raise trim.TrimError(f"{path}: load characterisation out of range: {result}")
    return result


def characterise(sweep, low_if, tester_low_if):
    """Load of the design from the application board at tt, with the tester's code-0000 reading at 1 MHz.

    sweep maps (code, capacitance per pin) to the amplitude at 20 MHz, three
    capacitances at 0000 and two at 1111; low_if maps the code to the amplitude
    at 1 MHz into 1 pF.
    """
    low, high = trim.READ_CODES
    omega = 2 * math.pi * APPLICATION_IF
    points = {code: sorted((c, a) for (k, c), a in sweep.items() if k == code) for code in (low, high)}
    if len(points[low]) != 3 or len(points[high]) != 2:
        raise trim.TrimError("the characterisation needs three capacitances at code 0000 and two at 1111")
    for (c, a) in points[low] + points[high]:
        if not (math.isfinite(a) and a > 0 and 0 < c < 1e-10):
            raise trim.TrimError(f"characterisation point {a!r} V at {c!r} F is not usable")

    # 1/A^2 = (G^2 + omega^2 (C0 + C)^2) / I^2 is a parabola in C
    (c1, a1), (c2, a2), (c3, a3) = points[low]
    ys = [1 / a1 ** 2, 1 / a2 ** 2, 1 / a3 ** 2]
    curvature = ((ys[2] - ys[0]) / (c3 - c1) - (ys[1] - ys[0]) / (c2 - c1)) / (c3 - c2)
    if curvature <= 0:
        raise trim.TrimError("the code-0000 sweep does not fall with capacitance as a pole does")
    slope = (ys[1] - ys[0]) / (c2 - c1) - curvature * (c1 + c2)
    capacitance = slope / (2 * curvature)
    current = omega / math.sqrt(curvature)
    g_pole = {low: math.sqrt(current ** 2 * (ys[0] - curvature * c1 ** 2 - slope * c1) - (omega * capacitance) ** 2)}

    # at 1111 the capacitance is known, and two points give the current and G
    (d1, e1), (d2, e2) = points[high]
    square = omega ** 2 * ((capacitance + d2) ** 2 - (capacitance + d1) ** 2) / (1 / e2 ** 2 - 1 / e1 ** 2)
    currents = {low: current, high: math.sqrt(square)}
    g_pole[high] = math.sqrt(square / e1 ** 2 - (omega * (capacitance + d1)) ** 2)

    # the same current at 1 MHz gives the low-frequency conductance
    b1 = 2 * math.pi * F_IF * (capacitance + APPLICATION_C)
    excess = []
    for code in (low, high):
        g_low = math.sqrt((currents[code] / low_if[code]) ** 2 - b1 ** 2)
        excess.append(g_pole[code] / g_low - 1)

    # boards: the application's current over the tester's, both at 1 MHz on code 0000
    g_low = g_pole[low] / (1 + excess[0])
    tester_current = tester_low_if * math.hypot(g_low, 2 * math.pi * F_IF * (capacitance + TESTER_C))
    boards_db = 20 * math.log10(currents[low] / tester_current)
    return Load(capacitance, tuple(excess), boards_db), {"g_pole": g_pole, "currents": currents}


def reading_name(code, f_if):
    return f"{code}@{f_if / 1e6:g}"


def _checked(readings):
    pairs = list(readings.items()) if isinstance(readings, Mapping) else list(readings)
    found = {}
    for key, amplitude in pairs:
        try:
            code, f_if = key
            code, f_if = operator.index(code), float(f_if)
        except (TypeError, ValueError):
            raise trim.TrimError(f"reading key {key!r} is not (code, IF)") from None
        if (code, f_if) in found:
            raise trim.TrimError(f"two readings at code {code}, {f_if / 1e6:g} MHz")
        if amplitude is None:
            raise trim.TrimError(f"no reading at code {code}, {f_if / 1e6:g} MHz")
        try:
            amplitude = float(amplitude)
        except (TypeError, ValueError):
            raise trim.TrimError(f"reading {amplitude!r} at code {code}, {f_if / 1e6:g} MHz is not a number") from None
        if not (math.isfinite(amplitude) and amplitude > 0):
            raise trim.TrimError(f"reading {amplitude!r} V at code {code}, {f_if / 1e6:g} MHz is not a positive number")
        found[code, f_if] = amplitude
    if sorted(found) != sorted(READINGS):
        wanted = ", ".join(f"{code} at {f / 1e6:g} MHz" for code, f in READINGS)
        raise trim.TrimError(f"the tester reads {wanted}; got {len(found)} readings")
    return found


def load_fit(readings, design=None):
    """The part's load from the tester's readings, as (current, G0, G15) in amperes and siemens.

    The IF current flows into the load's conductance G(code) and the node's own
    capacitance with the tester's probe and pad. Code 0000 at two IFs fixes G0,
    since the capacitance is known, and 1111 at 1 MHz then fixes G15.
    """
    design = design or load()
    found = _checked(readings)
    low, high = trim.READ_CODES
    r1, r2, r3 = found[low, F_IF], found[high, F_IF], found[low, F_IF_POLE]

    c_node = design.capacitance + TESTER_C
    b1 = 2 * math.pi * F_IF * c_node
    b2 = 2 * math.pi * F_IF_POLE * c_node
    rise = (1 + design.excess[0]) ** 2
    ratio = (r1 / r3) ** 2
    if not rise < ratio < (b2 / b1) ** 2:
        raise trim.TrimError(f"the {F_IF_POLE / 1e6:g} MHz reading is {10 * math.log10(ratio):.2f} dB below "
                             f"the {F_IF / 1e6:g} MHz one, which no load resistance gives")
    g0 = math.sqrt((b2 ** 2 - ratio * b1 ** 2) / (ratio - rise))
    current = r1 * math.hypot(g0, b1)
    if current / r2 <= b1:
        raise trim.TrimError(f"the reading at code {high} is too large for the load at code {low}")
    g15 = math.sqrt((current / r2) ** 2 - b1 ** 2)
    return current, g0, g15


def application_readings(readings, design=None):
    """The application's readings at codes 0000 and 1111 (20 MHz into 1 pF) from the tester's."""
    design = design or load()
    current, g0, g15 = load_fit(readings, design)
    susceptance = 2 * math.pi * APPLICATION_IF * (design.capacitance + APPLICATION_C)
    scale = current * 10 ** (design.boards_db / 20)
    low, high = trim.READ_CODES
    return {low: scale / abs(complex(g0 * (1 + design.excess[0]), susceptance)),
            high: scale / abs(complex(g15 * (1 + design.excess[1]), susceptance))}


def choose_code(readings, target_db=trim.TARGET_GAIN_DB, design=None):
    """Code for the application from the tester's readings, as (code, A0, k) of the application's law."""
    return trim.choose_code(application_readings(readings, design), TONE_V, target_db)


def _reading(text):
    name, _, volts = text.partition("=")
    code, _, mhz = name.partition("@")
    try:
        return (int(code), float(mhz) * 1e6), float(volts)
    except ValueError:
        raise trim.TrimError(f"reading {text!r} is not CODE@MHZ=VOLTS") from None


def main(argv=None):
    parser = trim._Parser(prog="python3 -m pitmix.tester",
                          description="Pick the load trim code from the tester's IF amplitudes.")
    parser.add_argument("--target-db", type=float, default=trim.TARGET_GAIN_DB,
                        help=f"target application gain (default {trim.TARGET_GAIN_DB} dB)")
    parser.add_argument("readings", nargs="+", metavar="CODE@MHZ=VOLTS",
                        help="IF amplitude read by the tester, peak volts differential: "
                             + ", ".join(reading_name(code, f) for code, f in READINGS))
    try:
        args = parser.parse_args(argv)
        readings = [_reading(text) for text in args.readings]
        code, _, _ = choose_code(readings, args.target_db)
    except ValueError as error:
        print(f"pitmix.tester: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
