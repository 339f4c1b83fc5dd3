import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Vectors of an ngspice wrdata file as a dict of name -> array.

    The file must be written with wr_singlescale and wr_vecnames set, so the
    first column is the scale. A row that repeats the scale value of the next
    one is dropped. ngspice writes a complex vector as two columns
    of one name (real, then imaginary), and it is returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise ValueError(f"{path}: the first line holds no vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        if not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        rows.append([float(field) for field in fields])
    # ngspice can write the last time point twice; the repeat holds the final values
    rows = [row for row, following in zip(rows, rows[1:] + [None]) if following is None or following[0] != row[0]]
    columns = np.array(rows).T

    vectors = {}
    i = 0
    while i < len(names):
        name = names[i]
        if name in vectors:
            raise ValueError(f"{path}: vector {name} appears twice (set wr_singlescale)")
        if i + 1 < len(names) and names[i + 1] == name:
            vectors[name] = columns[i] + 1j * columns[i + 1]
            i += 2
        else:
            vectors[name] = columns[i]
            i += 1
    return vectors


def tone(t, v, freq, start, periods):
    """Complex peak phasor a of the component at freq, so v ~ |a| cos(2 pi freq t + angle(a)).

    a = (2/T) * integral of v exp(-j 2 pi freq t) dt over T = periods / freq
    from start, by the trapezoid rule on the simulator's own time points.
    The phase is referred to t = 0, not to start.
    """
    t, v = _waveform(t, v)
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency {freq!r} is not positive")
    if periods != int(periods) or periods < 1:
        raise ValueError(f"periods {periods!r} is not a whole number of at least 1")

    span = periods / freq
    tw, vw = _window(t, v, start, start + span)
    y = vw * np.exp(-2j * np.pi * freq * tw)
    return 2 / span * _trapezoid(tw, y)


def whole_periods(freq, span):
    """Number of whole periods of freq in span seconds; an error where span holds no whole number."""
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency {freq!r} is not positive")
    if not (math.isfinite(span) and span > 0):
        raise ValueError(f"span {span!r} s is not positive")
    periods = freq * span
    if round(periods) < 1 or not math.isclose(periods, round(periods), rel_tol=0, abs_tol=1e-6):
        raise ValueError(f"{span:.6g} s holds {periods:.6g} periods at {freq:.6g} Hz, not a whole number")
    return round(periods)


def dbm(watts):
    if not (math.isfinite(watts) and watts > 0):
        raise ValueError(f"power {watts!r} W is not positive")
    return 10 * math.log10(watts / 1e-3)


def tone_dbm(t, v, freq, start, span, ohms):
    """Power in dBm of the component at freq of the voltage v across a resistance of ohms.

    The tone is read over span seconds from start, which must hold whole periods of freq.
    """
    if not (math.isfinite(ohms) and ohms > 0):
        raise ValueError(f"resistance {ohms!r} is not positive")
    a = tone(t, v, freq, start, whole_periods(freq, span))
    return dbm(abs(a) ** 2 / (2 * ohms))


def crossings(t, v, level=0.0):
    """Times where v crosses level, as (times, slopes, directions).

    Each crossing is linearly interpolated on its own segment, the slope is
    that segment's dv/dt, and the direction is +1 rising and -1 falling.
    A sample exactly at level counts as above it.
    """
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise ValueError(f"level {level!r} is not finite")

    above = v >= level
    i = np.flatnonzero(above[1:] != above[:-1])
    slopes = (v[i + 1] - v[i]) / (t[i + 1] - t[i])
    times = t[i] + (level - v[i]) / slopes
    directions = np.where(above[i + 1], 1, -1)
    return times, slopes, directions


def mean(t, v, start, stop):
    """Time-weighted mean of v from start to stop."""
    t, v = _waveform(t, v)
    tw, vw = _window(t, v, start, stop)
    return _trapezoid(tw, vw) / (stop - start)


def swing(t, v, start, stop):
    """Half the peak-to-peak of v from start to stop."""
    t, v = _waveform(t, v)
    _, vw = _window(t, v, start, stop)
    return (vw.max() - vw.min()) / 2


def settle_time(t, v, t_ref, tol, period=None, final=None):
    """Seconds after t_ref from which v stays within tol of its final value.

    With period given, v is first averaged over a centered window of one period
    to remove the LO ripple. The final value is the mean over the last `final`
    seconds, by default the last 5 percent of the record in whole periods.
    Note that a drift is caught only if it moves v by more than tol within
    the final window.
    """
    t, v = _waveform(t, v)
    if not (math.isfinite(tol) and tol > 0):
        raise ValueError(f"tolerance {tol!r} is not positive")
    if period is not None and not (math.isfinite(period) and 0 < period < t[-1] - t[0]):
        raise ValueError(f"period {period!r} does not fit the record")
    if final is None:
        final = 0.05 * (t[-1] - t[0])
        if period is not None:
            final = max(1, math.ceil(final / period)) * period
    if not (math.isfinite(final) and 0 < final < t[-1] - t[0]):
        raise ValueError(f"final window {final!r} s does not fit the record")
    final_start = t[-1] - final
    if not t[0] <= t_ref < final_start:
        raise ValueError(f"t_ref {t_ref!r} s is not inside the record before the final window")

    ends = _integral(t, v, np.array([final_start, t[-1]]))
    target = (ends[1] - ends[0]) / final

    # record after t_ref
    half = 0 if period is None else period / 2
    first, last = max(t_ref, t[0] + half), t[-1] - half
    if not first < last:
        raise ValueError("no averaged record is left after t_ref")
    times = np.concatenate(([first], t[(t > first) & (t < last)], [last]))
    if period is None:
        level = np.interp(times, t, v)
    else:
        level = (_integral(t, v, times + half) - _integral(t, v, times - half)) / period

    # last exit from the band
    excess = np.abs(level - target) - tol
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return first - t_ref
    k = outside[-1]
    if k == times.size - 1:
        raise ValueError("the waveform never settles")
    settled = times[k] + excess[k] / (excess[k] - excess[k + 1]) * (times[k + 1] - times[k])
    if settled >= final_start:
        raise ValueError(f"the waveform does not settle before the final window ({settled:.4g} s)")
    return settled - t_ref


def start_supply(data, supply, current, gate, final_current, final_gate, share=0.9, tolerance=0.05):
    """Supply from which the current stays at or above share of final_current and the gate
    stays within tolerance of final_gate, to the end of the record.

    data maps vector names to arrays on one time scale, as read_wrdata returns them. The
    final values are the intended state, given by the caller (an operating point at the top
    supply), so a record that ends elsewhere has never started and fails.
    """
    for name in (supply, current, gate):
        if name not in data:
            raise ValueError(f"no vector {name}")
    for what, value in (("final current", final_current), ("final gate voltage", final_gate)):
        if not _is_number(value):
            raise ValueError(f"{what} is not a finite number: {value!r}")
    if not (final_current > 0 and 0 < share <= 1 and tolerance > 0):
        raise ValueError(f"final current {final_current!r}, share {share!r} and tolerance {tolerance!r} "
                         "must be positive, the share at most 1")
    arrays = [np.asarray(data[name], dtype=float) for name in (supply, current, gate)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise ValueError("the supply, current and gate vectors are not of one length of at least two points")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a vector holds a value that is not finite")
    vdd, flowing, voltage = arrays

    held = (flowing >= share * final_current) & (np.abs(voltage - final_gate) <= tolerance)
    if not held[-1]:
        raise ValueError(f"never started: at the end {flowing[-1]:.4g} A against {final_current:.4g} A, "
                         f"gate {voltage[-1]:.4g} V against {final_gate:.4g} V")
    failed = np.flatnonzero(~held)
    first = failed[-1] + 1 if failed.size else 0
    return float(vdd[first])


def worst(values, names=None, sense="min"):
    """Worst value and its name, as (value, name).

    Worst is the least for sense "min" and the greatest for "max". A mapping
    gives its keys as names, otherwise names default to the indices.
    """
    if isinstance(values, Mapping):
        if names is not None:
            raise ValueError("names are given twice")
        names, values = list(values.keys()), list(values.values())
    values = list(values)
    names = list(range(len(values))) if names is None else list(names)
    if not values:
        raise ValueError("no values to pick from")
    if len(names) != len(values):
        raise ValueError(f"{len(names)} names for {len(values)} values")
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is neither 'min' nor 'max'")

    numbers = []
    for name, value in zip(names, values):
        if not _is_number(value):
            raise ValueError(f"value of {name} is not a finite number: {value!r}")
        numbers.append(float(value))

    pick = min if sense == "min" else max
    index = pick(range(len(numbers)), key=numbers.__getitem__)
    return numbers[index], names[index]


def _is_number(value):
    try:
        return math.isfinite(float(value))
    except (TypeError, ValueError):
        return False


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be 1-D and of one length, not {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _window(t, v, start, stop):
    # a window end computed as start + periods / freq can overshoot the last
    # point by a rounding error, so ends that close are pulled onto the data
    slack = 1e-9 * (t[-1] - t[0])
    if t[0] - slack <= start < t[0]:
        start = t[0]
    if t[-1] < stop <= t[-1] + slack:
        stop = t[-1]
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the data ({t[0]:.6g} to {t[-1]:.6g} s)")

    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return tw, vw


def _trapezoid(t, y):
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))


def _integral(t, v, x):
    # exact integral of the piecewise-linear v from t[0] to each x
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    h = x - t[i]
    slope = (v[i + 1] - v[i]) / (t[i + 1] - t[i])
    return cumulative[i] + v[i] * h + 0.5 * slope * h**2


def transient_points(log):
    """The count of accepted transient time points that an ngspice log prints."""
    for line in log.splitlines():
        if "transient timepoints" in line.lower():
            return int(line.split("=")[-1])
    raise ValueError("the log holds no count of transient time points")
