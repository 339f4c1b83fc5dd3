import argparse
import math
import operator
import sys
from collections.abc import Mapping

TARGET_GAIN_DB = 23.0
READ_CODES = (0, 15)
MIN_SPAN_DB = 0.05


class TrimError(ValueError):
    pass


def gain_db(if_amplitude, tone_v):
    return 20 * math.log10(if_amplitude / tone_v)


def fit_law(readings):
    """A0 and k of A(code) = A0 / (1 + k code) through readings at two codes.

    readings is a mapping code -> IF amplitude in volts, or (code, amplitude)
    pairs, in any order.
    """
    pairs = list(readings.items()) if isinstance(readings, Mapping) else list(readings)
    if len(pairs) != 2:
        raise TrimError(f"the fit needs readings at exactly two codes, got {len(pairs)}")

    checked = []
    for code, amplitude in pairs:
        try:
            code = operator.index(code)
        except TypeError:
            raise TrimError(f"code {code!r} is not an integer") from None
        if amplitude is None:
            raise TrimError(f"no reading at code {code}")
        try:
            amplitude = float(amplitude)
        except (TypeError, ValueError):
            raise TrimError(f"reading {amplitude!r} at code {code} is not a number") from None
        if not (math.isfinite(amplitude) and amplitude > 0):
            raise TrimError(f"reading {amplitude!r} V at code {code} is not a positive number")
        checked.append((code, amplitude))

    (code_a, amp_a), (code_b, amp_b) = sorted(checked)
    if code_a == code_b:
        raise TrimError(f"both readings are at code {code_a}")
    span_db = abs(20 * math.log10(amp_a / amp_b))
    if span_db < MIN_SPAN_DB:
        raise TrimError(f"readings at codes {code_a} and {code_b} are {span_db:.3f} dB apart, too close to fit")

    # 1/A = 1/A0 + (k/A0) code is a straight line in the code
    slope = (1 / amp_b - 1 / amp_a) / (code_b - code_a)
    intercept = 1 / amp_a - slope * code_a
    if intercept <= 0:
        raise TrimError(f"fitted 1/A0 = {intercept:.4g} per volt is not physical")
    a0 = 1 / intercept
    k = slope * a0
    if k <= 0:
        raise TrimError(f"fitted k = {k:.4g} is not physical, the gain must fall with code")
    return a0, k


def choose_code(readings, tone_v, target_db, codes=range(16)):
    """Code whose predicted gain is nearest target_db, as (code, A0, k).

    tone_v is the incident tone amplitude at the input in peak volts. A tie
    goes to the lower code.
    """
    if not (math.isfinite(tone_v) and tone_v > 0):
        raise TrimError(f"tone amplitude {tone_v!r} V is not a positive number")
    if not math.isfinite(target_db):
        raise TrimError(f"target {target_db!r} dB is not a finite number")
    codes = sorted(codes)
    if not codes or codes[0] < 0:
        raise TrimError("the codes must be a non-empty set of integers from 0")

    a0, k = fit_law(readings)
    predicted = {code: gain_db(a0 / (1 + k * code), tone_v) for code in codes}

    # round the distance so that an exact tie is not settled by float noise
    code = min(codes, key=lambda c: (round(abs(predicted[c] - target_db), 9), c))
    return code, a0, k


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TrimError(message)


def _reading(text):
    code, _, volts = text.partition("=")
    try:
        return int(code), float(volts)
    except ValueError:
        raise TrimError(f"reading {text!r} is not CODE=VOLTS") from None


def main(argv=None):
    parser = _Parser(prog="python3 -m pitmix.trim", description="Pick the load trim code from IF amplitudes read at two codes.")
    parser.add_argument("--tone-v", type=float, required=True, help="incident RF tone amplitude, peak volts")
    parser.add_argument("--target-db", type=float, default=TARGET_GAIN_DB, help=f"target conversion gain (default {TARGET_GAIN_DB} dB)")
    parser.add_argument("readings", nargs="+", metavar="CODE=VOLTS", help="IF amplitude read at a code, peak volts")

    try:
        args = parser.parse_args(argv)
        readings = [_reading(text) for text in args.readings]
        code, _, _ = choose_code(readings, args.tone_v, args.target_db)
    except ValueError as error:
        print(f"pitmix.trim: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
