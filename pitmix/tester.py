import math
import operator
import sys
from collections.abc import Mapping

from pitmix import trim

# test conditions
TONE_DBM = -40.0
F_RF = 2.450e9
F_LO = 2.449e9
F_IF = F_RF - F_LO
VDD = 1.8
TEMP = 27.0
TONE_V = math.sqrt(2 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))

# Application gain less tester gain at each read code, from transistors on the extracted
# core at tt (make tester-trim, tt row of doc/sweeps/tester_trim.txt). The pad path costs
# the same at every code, while the 20 MHz IF pole costs more where the shunt is off.
# The load's R and C move the offsets by up to 0.25 dB at ss and ff (same table), about
# one code step, so the tester can land one code from the application's own choice.
OFFSET_DB = {0: 0.147, 15: 0.403}


def application_readings(readings):
    """Tester readings (code -> IF amplitude in volts, or pairs) as the application would read them."""
    pairs = list(readings.items()) if isinstance(readings, Mapping) else list(readings)

    # the raw readings must already fit the shunt law
    trim.fit_law(pairs)

    codes = sorted(operator.index(code) for code, _ in pairs)
    if codes != sorted(OFFSET_DB):
        raise trim.TrimError(f"the tester reads codes {sorted(OFFSET_DB)}, got {codes}")
    return {operator.index(code): float(amplitude) * 10 ** (OFFSET_DB[operator.index(code)] / 20)
            for code, amplitude in pairs}


def choose_code(readings, target_db=trim.TARGET_GAIN_DB):
    """Code for the application from the tester's two readings, as (code, A0, k) of the application's law."""
    return trim.choose_code(application_readings(readings), TONE_V, target_db)


def main(argv=None):
    parser = trim._Parser(prog="python3 -m pitmix.tester",
                          description="Pick the load trim code from the tester's IF amplitudes at codes 0 and 15.")
    parser.add_argument("--target-db", type=float, default=trim.TARGET_GAIN_DB,
                        help=f"target application gain (default {trim.TARGET_GAIN_DB} dB)")
    parser.add_argument("readings", nargs="+", metavar="CODE=VOLTS",
                        help=f"IF amplitude read by the tester at a code, peak volts differential at {F_IF / 1e6:g} MHz")

    try:
        args = parser.parse_args(argv)
        readings = [trim._reading(text) for text in args.readings]
        code, _, _ = choose_code(readings, args.target_db)
    except ValueError as error:
        print(f"pitmix.tester: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
