import argparse
import hashlib
import json
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import conversion
from pitmix import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/sweeps"
CORE = OUT / "extract/netlists/pitmix_core.spice"
SOURCE = "extracted core, schematic LO buffer"
LOBUF = ROOT / "build/xschem/pitmix_lobuf.spice"

# codes the conversion bench picked in the last whole signoff run
TRIMMED = {"tt": 8, "ss": 8, "ff": 6}
TRIM_SOURCE = "trimmed codes tt 8, ss 8, ff 6, as the conversion bench picked them on this design (signoff sim, conversion bench, at each corner)"
CORNERS = {"tt": ("nom", "nom"), "ss": ("high", "high"), "ff": ("low", "low")}

F_LO = 2.43e9
F_RF = 2.45e9
STEP = 10e-12
WINDOW = conversion.WINDOW_END - conversion.SETTLE

# two tones 1 MHz apart: IF tones at 20 and 21 MHz, products at 19 and 22 MHz
TONE_SPACING = 1e6
TWO_TONE_WINDOW = 1e-6
TWO_TONE_LEVELS = (-36.0, -33.0, -30.0)
TWO_TONE_ENDS = (("tt", 27, 1.8), ("ss", -20, 1.62), ("ss", 85, 1.62))
# at tt the lower product rose 2.4 and 2.8 dB a dB from -36 to -30 dBm, so two higher levels are added there
TWO_TONE_EXTRA = {"tt": (-27.0, -24.0)}
# bins of the 1 us window that no product below the eleventh order reaches
EMPTY_BINS = (12e6, 13e6, 14e6, 27e6, 28e6, 29e6)
# the third order alone acts where the products rise 3 dB a dB within this and stand this far above the floor
SLOPE_TOLERANCE = 0.1
FLOOR_MARGIN_DB = 15.0


@dataclass
class Point:
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    code: int
    iref: float = 100e-6
    lo_amp: float = 0.4
    f_lo: float = F_LO
    level_dbm: float = None     # per-tone incident power of a two-tone point
    window: float = WINDOW
    rf_dbm: float = -40.0       # incident power of a one-tone point
    reltol: float = 1e-4

    @property
    def f_if(self):
        return F_RF - self.f_lo

    @property
    def label(self):
        parts = [self.process, self.res, self.cap, f"{self.temp:g}C", f"{self.vdd:g}V", f"c{self.code}"]
        if self.iref != 100e-6:
            parts.append(f"iref{self.iref * 1e6:g}u")
        if self.lo_amp != 0.4:
            parts.append(f"lo{self.lo_amp:g}")
        if self.f_lo != F_LO:
            parts.append(f"if{self.f_if / 1e6:g}M")
        if self.level_dbm is not None:
            parts.append(f"{self.level_dbm:g}dBm")
        if self.rf_dbm != -40.0:
            parts.append(f"rf{self.rf_dbm:g}dBm")
        return "_".join(parts)


def incident_v(dbm):
    """Peak incident voltage of a sine of dbm into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def products(t, v, f1, f2, start, span):
    """Peak amplitudes of the two tones and of their third-order products.

    Returns (a1, a2, a_low, a_high) at f1, f2, 2 f1 - f2 and 2 f2 - f1, each
    read over span from start, which must hold whole periods of all four.
    """
    if not f2 > f1 > 0:
        raise ValueError(f"tones {f1!r} and {f2!r} Hz are not two rising positive frequencies")
    result = []
    for freq in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
        periods = freq * span
        if freq <= 0 or not math.isclose(periods, round(periods), abs_tol=1e-6):
            raise ValueError(f"{span!r} s holds no whole number of periods at {freq!r} Hz")
        result.append(abs(measure.tone(t, v, freq, start, round(periods))))
    return tuple(result)


def floor_v(t, v, start, span, bins=EMPTY_BINS):
    """RMS of the peak amplitudes in bins where no product falls: the run's own floor."""
    amplitudes = []
    for freq in bins:
        periods = freq * span
        if not math.isclose(periods, round(periods), abs_tol=1e-6):
            raise ValueError(f"{span!r} s holds no whole number of periods at {freq!r} Hz")
        amplitudes.append(abs(measure.tone(t, v, freq, start, round(periods))))
    return math.sqrt(sum(a * a for a in amplitudes) / len(amplitudes))


def clean_intercept(readings):
    """IIP3 where the third order alone acts, from readings at several tone levels.

    readings holds (level_dbm, product_db, floor_db, iip3_dbm) a level, in any order.
    Two neighbouring levels qualify when the product rises 3 dB a dB within
    SLOPE_TOLERANCE between them and stands FLOOR_MARGIN_DB above the floor at
    both. Returns (low level, high level, slope, IIP3 at the low level) of the
    lowest pair that qualifies, or None.
    """
    rows = sorted(readings)
    if len(rows) < 2:
        raise ValueError("a slope needs readings at two or more levels")
    for row in rows:
        if len(row) != 4 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in row):
            raise ValueError(f"reading {row!r} is not four finite numbers")
    if any(a[0] == b[0] for a, b in zip(rows, rows[1:])):
        raise ValueError("two readings at one level")
    for (level_a, product_a, floor_a, iip3_a), (level_b, product_b, floor_b, _) in zip(rows, rows[1:]):
        slope = (product_b - product_a) / (level_b - level_a)
        above = min(product_a - floor_a, product_b - floor_b)
        if abs(slope - 3) <= SLOPE_TOLERANCE and above >= FLOOR_MARGIN_DB:
            return level_a, level_b, slope, iip3_a
    return None


def iip3_dbm(level_dbm, fundamentals, products):
    """Input third-order intercept in dBm of incident power a tone.

    The fundamental is the mean of the two tones' output powers in dB, and the
    product the larger of the two.
    """
    amplitudes = list(fundamentals) + list(products)
    if len(fundamentals) != 2 or len(products) != 2:
        raise ValueError("two fundamentals and two products are needed")
    if not all(isinstance(a, (int, float)) and math.isfinite(a) and a > 0 for a in amplitudes):
        raise ValueError(f"amplitudes {amplitudes!r} are not all positive numbers")
    if not math.isfinite(level_dbm):
        raise ValueError(f"input level {level_dbm!r} dBm is not finite")
    fundamental_db = sum(20 * math.log10(a) for a in fundamentals) / 2
    product_db = 20 * math.log10(max(products))
    return level_dbm + (fundamental_db - product_db) / 2


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level in dBm where the gain has fallen drop_db below that of the lowest level.

    The levels may come in any order. Between two levels the gain is taken as linear
    in the level. Returns None when the gain stays within drop_db up to the highest level.
    """
    pairs = list(zip(levels_dbm, gains_db))
    if len(pairs) < 2 or len(pairs) != len(levels_dbm) or len(pairs) != len(gains_db):
        raise ValueError("the compression point needs a gain at each of two or more levels")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for pair in pairs for x in pair):
        raise ValueError(f"levels and gains {pairs!r} are not all finite numbers")
    pairs.sort()
    if any(a[0] == b[0] for a, b in zip(pairs, pairs[1:])):
        raise ValueError("two gains at one level")
    target = pairs[0][1] - drop_db
    for (level_a, gain_a), (level_b, gain_b) in zip(pairs, pairs[1:]):
        if gain_a > target >= gain_b:
            return level_a + (gain_a - target) / (gain_a - gain_b) * (level_b - level_a)
    return None


# decks

def header(point):
    return spice.corner_header(point.process, point.res, point.cap, point.temp, point.vdd)


def two_tone_fixture():
    # the fixture's RF source gets a second sine in series, of the same amplitude
    text = (ROOT / "benches/fixture.spice").read_text()
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.startswith("vrf rf_src 0 ")]
    if len(found) != 1:
        raise spice.SimulationError("benches/fixture.spice holds no single 'vrf rf_src 0' line")
    source = lines[found[0]].replace("vrf rf_src 0 ", "vrf rf_src rf_tone2 ", 1)
    lines[found[0]:found[0] + 1] = [source, "vrf2 rf_tone2 0 sin(0 {rf_amp} {f_rf2})"]
    return "\n".join(lines) + "\n"


def deck(point, folder):
    env = {"header": "corner.spice", "netlist": str(CORE)}
    if point.level_dbm is None:
        rf_amp = 2 * incident_v(point.rf_dbm)
        fixture = ROOT / "benches/fixture.spice"
        # signoff runs the conversion deck at this tolerance
        extra = f".option reltol={point.reltol:g}\n"
    else:
        rf_amp = 2 * incident_v(point.level_dbm)
        fixture = "fixture.spice"
        (folder / fixture).write_text(two_tone_fixture())
        extra = f".param f_rf2={F_RF + TONE_SPACING:.10g}\n"
        # the products sit near the simulator's own floor at reltol 1e-4
        extra += f".option reltol={point.reltol:g}\n"
    includes = "\n".join(f".include {path}" for path in spice.macro_netlists(env))
    stop = conversion.SETTLE + point.window + 0.5e-9
    alter = "" if point.f_lo == F_LO else f"alterparam f_lo={point.f_lo:.10g}\nreset\n"
    nets = "v(if_p) v(if_n) v(xdut.lob_p) v(xdut.lob_n)"
    return f"""pitmix recorded sweep point {point.label}
.include {env['header']}
{includes}
.param iref_nominal={point.iref:.6g} lg=8.5n
.include {fixture}
.option num_threads=1
.param code={point.code} rf_amp={rf_amp:.6g} rf_ac=0 lo_amp={point.lo_amp:g}
{extra}vdd vdd 0 {{vdd}}

.control
set wr_singlescale
set wr_vecnames
save {nets}
{alter}tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}
wrdata wave.txt {nets}
rusage tranpoints traniter
.endc
.end
"""


# measurement

def figures(point, folder):
    data = measure.read_wrdata(folder / "wave.txt")
    t = data["time"]
    diff = data["v(if_p)"] - data["v(if_n)"]
    start, stop = conversion.SETTLE, conversion.SETTLE + point.window
    result = {
        "if_cm_v": measure.mean(t, (data["v(if_p)"] + data["v(if_n)"]) / 2, start, stop),
        "lob_swing_v": measure.swing(t, data["v(xdut.lob_p)"] - data["v(xdut.lob_n)"], start, stop),
    }
    if point.level_dbm is not None:
        f1 = point.f_if
        a1, a2, low, high = products(t, diff, f1, f1 + TONE_SPACING, start, point.window)
        tone_v = incident_v(point.level_dbm)
        result.update(fund_1_v=a1, fund_2_v=a2, im3_low_v=low, im3_high_v=high,
                      floor_v=floor_v(t, diff, start, point.window),
                      gain_db=trim.gain_db((a1 + a2) / 2, tone_v),
                      iip3_dbm=iip3_dbm(point.level_dbm, (a1, a2), (low, high)))
    else:
        periods = point.f_if * point.window
        if not math.isclose(periods, round(periods), abs_tol=1e-6):
            raise ValueError(f"the window holds no whole number of IF periods at {point.f_if:g} Hz")
        amplitude = abs(measure.tone(t, diff, point.f_if, start, round(periods)))
        result["if_v"] = amplitude
        result["gain_db"] = trim.gain_db(amplitude, incident_v(point.rf_dbm))
    return result


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:8]


def run_point(point, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        if not CORE.is_file():
            raise spice.SimulationError(f"missing: {CORE}")
        (folder / "corner.spice").write_text(header(point))
        # the LO buffer netlist is rebuilt by make, so each run records the one it read
        netlists = {"lobuf": fingerprint(LOBUF), "core": fingerprint(CORE)}
        log = spice.run(deck(point, folder), folder, "point", outputs=["wave.txt"], timeout=None)
        result = figures(point, folder)
        result["points"] = measure.transient_points(log)
        result.update(netlists)
    except (spice.SimulationError, ValueError, OSError) as error:
        result = {"failed": "failed: " + str(error).replace(str(ROOT) + "/", "")}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{point.label}: " + ", ".join(f"{k} = {v:.5g}" if isinstance(v, float) else f"{k} = {v}"
                                          for k, v in result.items()), flush=True)
    return result


# the sweeps

def end(corner, temp, vdd, **options):
    res, cap = CORNERS[corner]
    return Point(corner, res, cap, temp, vdd, options.pop("code", TRIMMED[corner]), **options)


def twotone_points():
    return [end(corner, temp, vdd, level_dbm=level, window=TWO_TONE_WINDOW, reltol=1e-6)
            for corner, temp, vdd in TWO_TONE_ENDS
            for level in TWO_TONE_LEVELS + TWO_TONE_EXTRA.get(corner, ())]


def codes_points():
    return [end(corner, temp, vdd, code=code)
            for corner, temp, vdd in (("ff", -20, 1.98), ("ss", 85, 1.62)) for code in range(16)]


def iref_points():
    return [end(corner, temp, vdd, iref=iref)
            for corner, temp, vdd in (("tt", 27, 1.8), ("ss", -20, 1.62), ("ff", 85, 1.98))
            for iref in (90e-6, 100e-6, 110e-6)]


def crossings_points():
    return [Point("ss", "low", "low", -20, 1.62, TRIMMED["ss"]),
            Point("ff", "high", "high", 85, 1.62, TRIMMED["ff"]),
            end("ss", 85, 1.62),
            end("ff", -20, 1.98)]


COMPRESSION_LEVELS = (-40.0, -30.0, -26.0, -23.0, -20.0, -17.0, -14.0, -11.0)
COMPRESSION_ENDS = (("tt", 27, 1.8), ("ss", -20, 1.62), ("ss", 85, 1.62), ("ff", 85, 1.98), ("ff", 85, 1.62))


def compression_points():
    return [end(corner, temp, vdd, rf_dbm=level) for corner, temp, vdd in COMPRESSION_ENDS for level in COMPRESSION_LEVELS]


LO_LEVELS = (0.1, 0.15, 0.2, 0.3, 0.4, 0.6)


def lo_points():
    return [end(corner, temp, vdd, lo_amp=level)
            for corner in CORNERS for vdd in (1.62, 1.98) for temp in (-20, 85) for level in LO_LEVELS]


IF_FREQUENCIES = (1e6, 2e6, 5e6, 10e6, 20e6, 40e6)


def if_points():
    # at least the conversion deck's 100 ns, in whole IF periods
    return [end("tt", 27, 1.8, f_lo=F_RF - f_if, window=max(1, math.ceil(round(WINDOW * f_if, 6))) / f_if)
            for f_if in IF_FREQUENCIES]


# tables

def corner_columns(point):
    return [point.process, point.res, point.cap, f"{point.temp:g}", f"{point.vdd:g}"]


def number(result, key, digits):
    return f"{result[key]:.{digits}f}"


def table(rows, heads):
    widths = [max(len(str(row[i])) for row in [heads] + rows) for i in range(len(heads))]
    lines = []
    for row in [heads] + rows:
        cells = [str(cell).ljust(width) for cell, width in zip(row, widths)]
        lines.append("  ".join(cells).rstrip())
    return lines


def write_twotone(points, results):
    heads = ["process", "res", "cap", "temp", "vdd", "code", "tone_dbm", "gain_db", "fund_20M_v", "fund_21M_v",
             "im3_19M_v", "im3_22M_v", "floor_v", "iip3_dbm", "if_cm_v", "lobuf", "points", "status"]

    def figures_of(point, result):
        return ([number(result, "gain_db", 3)]
                + [f"{result[k]:.4e}" for k in ("fund_1_v", "fund_2_v", "im3_low_v", "im3_high_v", "floor_v")]
                + [number(result, "iip3_dbm", 2), number(result, "if_cm_v", 4)])

    rows = gain_rows(points, results, heads, lambda p: [p.code, f"{p.level_dbm:g}"], figures_of)
    notes = [
        "# IIP3 a point: tone level + (mean fundamental - larger product) / 2, output powers in dB,",
        "# incident power a tone into 50 ohm; tones 2.450 and 2.451 GHz, LO 2.430 GHz, amplitudes peak differential",
        f"# window {TWO_TONE_WINDOW * 1e6:g} us after {conversion.SETTLE * 1e9:g} ns of settling, 10 ps maximum step, "
        f"reltol {points[0].reltol:g}",
        "# floor_v: RMS of the bins at 12, 13, 14, 27, 28 and 29 MHz, which no product below the eleventh order reaches",
        f"# {TRIM_SOURCE}",
        "# points: accepted transient time points of the run",
    ]
    summary = []
    for corner, temp, vdd in TWO_TONE_ENDS:
        name = f"# {corner} {temp:g} C {vdd:g} V"
        ran = [(p, r) for p, r in zip(points, results)
               if (p.process, p.temp, p.vdd) == (corner, temp, vdd) and "failed" not in r]
        if len({r.get("lobuf") for _, r in ran}) > 1:
            summary.append(f"{name}: no slope, the levels ran on different LO buffer netlists")
            continue
        readings = [(p.level_dbm, 20 * math.log10(max(r["im3_low_v"], r["im3_high_v"])),
                     20 * math.log10(r["floor_v"]), r["iip3_dbm"]) for p, r in ran]
        for (la, pa, _, _), (lb, pb, _, _) in zip(sorted(readings), sorted(readings)[1:]):
            summary.append(f"{name}: the larger product rises {(pb - pa) / (lb - la):.2f} dB a dB from {la:g} to {lb:g} dBm")
        clean = clean_intercept(readings) if len(readings) >= 2 else None
        if clean is None:
            summary.append(f"{name}: no two levels where the third order alone acts")
        else:
            summary.append(f"{name}: third order alone from {clean[0]:g} to {clean[1]:g} dBm "
                           f"({clean[2]:.2f} dB a dB), IIP3 {clean[3]:.2f} dBm")
    return notes, heads, rows, summary


def gain_rows(points, results, heads, extra_columns, figures_of):
    # a failed point keeps its row, with blank figures and the reason last
    rows = []
    for point, result in zip(points, results):
        base = corner_columns(point) + extra_columns(point)
        if "failed" in result:
            rows.append(base + [""] * (len(heads) - len(base) - 1) + [result["failed"]])
        else:
            rows.append(base + figures_of(point, result) + [result.get("lobuf", "unrecorded"), result["points"], "ok"])
    return rows


def write_codes(points, results):
    heads = ["process", "res", "cap", "temp", "vdd", "code", "gain_db", "step_db", "if_cm_v", "lobuf", "points", "status"]
    gains = {(p.process, p.temp, p.vdd, p.code): r["gain_db"] for p, r in zip(points, results) if "failed" not in r}

    def figures_of(point, result):
        before = gains.get((point.process, point.temp, point.vdd, point.code - 1))
        step = "" if before is None else f"{result['gain_db'] - before:+.3f}"
        return [number(result, "gain_db", 3), step, number(result, "if_cm_v", 4)]

    rows = gain_rows(points, results, heads, lambda p: [p.code], figures_of)
    notes = ["# conversion gain against the incident voltage, -40 dBm, IF 20 MHz, LO 0.4 V, IREF 100 uA",
             "# step_db: gain less that of the code before it at the same end",
             "# points: accepted transient time points of the run"]
    summary = []
    for corner, temp, vdd in dict.fromkeys((p.process, p.temp, p.vdd) for p in points):
        gains = [r["gain_db"] for p, r in zip(points, results)
                 if (p.process, p.temp, p.vdd) == (corner, temp, vdd) and "failed" not in r]
        if len(gains) == 16:
            steps = np.diff(gains)
            summary.append(f"# {corner} {temp:g} C {vdd:g} V: code 0 to 15 spans {gains[0] - gains[-1]:.2f} dB, "
                           f"steps {-steps.max():.3f} to {-steps.min():.3f} dB down, "
                           f"{'monotonic' if np.all(steps < 0) else 'not monotonic'}")
        else:
            summary.append(f"# {corner} {temp:g} C {vdd:g} V: {16 - len(gains)} codes without a figure, no summary")
    return notes, heads, rows, summary


def write_iref(points, results):
    heads = ["process", "res", "cap", "temp", "vdd", "code", "iref_ua", "gain_db", "change_db", "if_cm_v", "lobuf", "points", "status"]
    nominal = {(p.process, p.temp, p.vdd): r.get("gain_db") for p, r in zip(points, results) if p.iref == 100e-6}

    def figures_of(point, result):
        base = nominal.get((point.process, point.temp, point.vdd))
        change = "" if base is None else f"{result['gain_db'] - base:+.3f}"
        return [number(result, "gain_db", 3), change, number(result, "if_cm_v", 4)]

    rows = gain_rows(points, results, heads, lambda p: [p.code, f"{p.iref * 1e6:g}"], figures_of)
    notes = ["# conversion gain against the incident voltage, -40 dBm, IF 20 MHz, LO 0.4 V",
             "# change_db: gain less that at the nominal 100 uA of the same corner",
             f"# {TRIM_SOURCE}",
             "# points: accepted transient time points of the run"]
    return notes, heads, rows, []


def write_compression(points, results):
    heads = ["process", "res", "cap", "temp", "vdd", "code", "rf_dbm", "gain_db", "change_db", "if_cm_v", "lobuf",
             "points", "status"]
    reference = {(p.process, p.temp, p.vdd): r.get("gain_db") for p, r in zip(points, results)
                 if p.rf_dbm == COMPRESSION_LEVELS[0]}

    def figures_of(point, result):
        base = reference.get((point.process, point.temp, point.vdd))
        change = "" if base is None else f"{result['gain_db'] - base:+.3f}"
        return [number(result, "gain_db", 3), change, number(result, "if_cm_v", 4)]

    rows = gain_rows(points, results, heads, lambda p: [p.code, f"{p.rf_dbm:g}"], figures_of)
    notes = ["# conversion gain of one tone against its incident power, IF 20 MHz, LO 0.4 V, IREF 100 uA",
             f"# change_db: gain less that at {COMPRESSION_LEVELS[0]:g} dBm at the same end",
             f"# {TRIM_SOURCE}",
             "# points: accepted transient time points of the run"]
    summary = []
    for corner, temp, vdd in COMPRESSION_ENDS:
        ran = [(p.rf_dbm, r["gain_db"]) for p, r in zip(points, results)
               if (p.process, p.temp, p.vdd) == (corner, temp, vdd) and "failed" not in r]
        name = f"# {corner} {temp:g} C {vdd:g} V"
        if len(ran) != len(COMPRESSION_LEVELS):
            summary.append(f"{name}: {len(COMPRESSION_LEVELS) - len(ran)} levels without a figure, no compression point")
            continue
        level = compression_point(*zip(*ran))
        if level is None:
            summary.append(f"{name}: the gain stays within 1 dB up to {COMPRESSION_LEVELS[-1]:g} dBm")
        else:
            summary.append(f"{name}: input 1 dB compression point {level:.1f} dBm")
    return notes, heads, rows, summary


def write_crossings(points, results):
    heads = ["process", "res", "cap", "temp", "vdd", "code", "gain_db", "if_cm_v", "lobuf", "points", "status"]
    rows = gain_rows(points, results, heads, lambda p: [p.code],
                     lambda p, r: [number(r, "gain_db", 3), number(r, "if_cm_v", 4)])
    notes = ["# conversion gain against the incident voltage, -40 dBm, IF 20 MHz, LO 0.4 V, IREF 100 uA,",
             "# at the trimmed code of the transistor corner; the last two rows are the matched corners for comparison",
             f"# {TRIM_SOURCE}",
             "# points: accepted transient time points of the run"]
    return notes, heads, rows, []


def write_lo(points, results):
    heads = ["process", "res", "cap", "temp", "vdd", "code", "lo_amp_v", "gain_db", "drop_db", "lob_swing_v",
             "if_cm_v", "lobuf", "points", "status"]
    reference = {(p.process, p.temp, p.vdd): r.get("gain_db") for p, r in zip(points, results) if p.lo_amp == 0.4}

    def figures_of(point, result):
        base = reference.get((point.process, point.temp, point.vdd))
        drop = "" if base is None else f"{base - result['gain_db']:.3f}"
        return [number(result, "gain_db", 3), drop, number(result, "lob_swing_v", 3), number(result, "if_cm_v", 4)]

    rows = gain_rows(points, results, heads, lambda p: [p.code, f"{p.lo_amp:g}"], figures_of)
    notes = ["# conversion gain against the incident voltage, -40 dBm, IF 20 MHz, IREF 100 uA, against the LO level",
             "# lo_amp_v: peak open-circuit volts of each LO source behind its 50 ohm",
             "# drop_db: gain at 0.4 V less gain at this level, same corner end",
             "# lob_swing_v: half the peak-to-peak of the buffer's differential output LOB_P - LOB_N",
             f"# {TRIM_SOURCE}",
             "# points: accepted transient time points of the run"]
    return notes, heads, rows, []


def write_if(points, results):
    heads = ["process", "res", "cap", "temp", "vdd", "code", "if_mhz", "f_lo_ghz", "window_ns", "gain_db",
             "change_db", "if_cm_v", "lobuf", "points", "status"]
    reference = next((r.get("gain_db") for p, r in zip(points, results) if math.isclose(p.f_if, 20e6)), None)

    def figures_of(point, result):
        change = "" if reference is None else f"{result['gain_db'] - reference:+.3f}"
        return [number(result, "gain_db", 3), change, number(result, "if_cm_v", 4)]

    rows = gain_rows(points, results, heads,
                     lambda p: [p.code, f"{p.f_if / 1e6:g}", f"{p.f_lo / 1e9:.3f}", f"{p.window * 1e9:g}"],
                     figures_of)
    notes = ["# conversion gain against the incident voltage, -40 dBm, RF 2.45 GHz, LO at 2.45 GHz less the IF",
             f"# window: whole IF periods after {conversion.SETTLE * 1e9:g} ns of settling; change_db against 20 MHz",
             f"# {TRIM_SOURCE}",
             "# points: accepted transient time points of the run"]
    return notes, heads, rows, []


SWEEPS = {
    "twotone": (twotone_points, write_twotone, "IIP3 of two tones 1 MHz apart"),
    "compression": (compression_points, write_compression, "gain against the input level, input 1 dB compression point"),
    "codes": (codes_points, write_codes, "every trim code at the two ends where the trim range and the headroom are tightest"),
    "iref": (iref_points, write_iref, "IREF 10 percent low and high at each corner"),
    "crossings": (crossings_points, write_crossings, "resistors and capacitors against transistors"),
    "lo": (lo_points, write_lo, "LO level at every corner end"),
    "if": (if_points, write_if, "gain against the IF at typical"),
}


def write_table(name, points, results, path):
    _, writer, title = SWEEPS[name]
    notes, heads, rows, summary = writer(points, results)
    missing = sum(r.get("failed", "").startswith("not run") for r in results)
    failed = sum("failed" in r for r in results) - missing
    lines = [f"# written by make sweep-{name} (benches/sweeps.py {name}), {SOURCE}",
             f"# {title}"] + notes
    lines += table(rows, heads)
    lines += summary
    current = fingerprint(LOBUF) if LOBUF.is_file() else "missing"
    lines.append(f"# lobuf: first 8 hex digits of the SHA-256 of the LO buffer netlist a run read, "
                 f"{current} in the tree that wrote this table")
    lines.append(f"# {len(points) - failed - missing} of {len(points)} points ran, {failed} failed, {missing} not run")
    Path(path).write_text("\n".join(lines) + "\n")


def collect(name, points, reason):
    results = []
    for point in points:
        path = OUT / name / point.label / "result.json"
        results.append(json.loads(path.read_text()) if path.is_file() else {"failed": f"not run: {reason}"})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sweeps.py", description="Run one recorded sweep and write its table.")
    parser.add_argument("sweep", choices=SWEEPS)
    parser.add_argument("table", help="table to write")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time, at most 4")
    parser.add_argument("--collect", action="store_true", help="write the table from the finished runs, without running")
    parser.add_argument("--only", nargs="+", default=[], metavar="LABEL", help="run only these points")
    parser.add_argument("--reason", default="no finished run", help="why a point without a finished run did not run")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")

    points = SWEEPS[args.sweep][0]()
    unknown = set(args.only) - {p.label for p in points}
    if unknown:
        parser.error("no such point: " + " ".join(sorted(unknown)))
    if args.collect:
        results = collect(args.sweep, points, args.reason)
    else:
        # with --only, the other points keep their finished runs
        chosen = [p for p in points if not args.only or p.label in args.only]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            fresh = dict(zip((p.label for p in chosen),
                             pool.map(lambda p: run_point(p, OUT / args.sweep / p.label), chosen)))
        kept = collect(args.sweep, points, args.reason)
        results = [fresh.get(p.label, old) for p, old in zip(points, kept)]
    write_table(args.sweep, points, results, args.table)
    failed = [p.label for p, r in zip(points, results) if "failed" in r]
    if failed:
        print(f"{len(failed)} of {len(points)} points failed: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
