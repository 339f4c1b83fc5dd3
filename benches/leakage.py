import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pitmix import measure, spice

F_LO = 2.43e9
SETTLE = 10e-9      # the tones at RF_IN hold within 0.05 dB from 6.6 ns on at tt
PERIODS = 20
WINDOW = PERIODS / F_LO
STOP = SETTLE + WINDOW + 0.2e-9
STEP = 10e-12
RELTOL = 1e-6
SOURCE_OHMS = 50.0
CODE = 7

# the two halves of the window must agree, or the bias has not settled
SETTLED_DB = 0.5

# Lg and the pad and ESD capacitance at RF_IN
CONDITIONS = {"bare": ("8.5n", None), "pad": ("6.5n", "150f")}

# the circuit is periodic in the LO, so these bins hold only the simulator's floor and any drift
EMPTY_BINS = (PERIODS // 2, PERIODS - 1, PERIODS + 1, 3 * PERIODS // 2, 2 * PERIODS - 1, 2 * PERIODS + 1,
              5 * PERIODS // 2)

VECTORS = ["v(rf_src)", "v(rf_a)", "v(if_p)", "v(if_n)"]


def deck(env, condition, phase_error=0.0, reltol=RELTOL, step=STEP):
    lg, pad = CONDITIONS[condition]
    pad_line = "" if pad is None else f"cpad rf_in 0 {pad}\n"
    vectors = " ".join(VECTORS)
    return spice.preamble(env, f"pitmix LO leakage at the pins, {condition} RF pin") + f"""
.param code={CODE} rf_amp=0 rf_ac=0 lo_amp=0.4
.option reltol={reltol:g}
vdd vdd 0 {{vdd}}
{pad_line}
.control
set wr_singlescale
set wr_vecnames
save {vectors}
alterparam lg={lg}
alterparam lo_phase_error={phase_error:g}
reset
tran {step:.3g} {STOP:.6g} 0 {step:.3g}
wrdata {condition}.txt {vectors}
rusage tranpoints
.endc
.end
"""


def read(path):
    data = measure.read_wrdata(path)
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise ValueError(f"{path}: no vector {' '.join(missing)}")
    return data


def source_figures(data):
    """LO and 2 LO power into the RF source resistor in dBm, and the largest empty bin."""
    t = data["time"]
    v = data["v(rf_src)"] - data["v(rf_a)"]
    result = {}
    for name, harmonic in (("lo", 1), ("lo2", 2)):
        freq = harmonic * F_LO
        halves = [measure.tone_dbm(t, v, freq, SETTLE + k * WINDOW / 2, WINDOW / 2, SOURCE_OHMS) for k in (0, 1)]
        if abs(halves[1] - halves[0]) > SETTLED_DB:
            raise ValueError(f"{name} moves from {halves[0]:.2f} to {halves[1]:.2f} dBm across the window, "
                             f"not settled")
        result[name] = measure.tone_dbm(t, v, freq, SETTLE, WINDOW, SOURCE_OHMS)
    result["floor"] = max(measure.tone_dbm(t, v, k / WINDOW, SETTLE, WINDOW, SOURCE_OHMS) for k in EMPTY_BINS)
    return result


def if_figures(data):
    """Peak differential and common-mode amplitude at the IF pins at the LO and at 2 LO, in mV."""
    t = data["time"]
    ends = {"diff": data["v(if_p)"] - data["v(if_n)"], "cm": (data["v(if_p)"] + data["v(if_n)"]) / 2}
    result = {}
    for mode, v in ends.items():
        for name, harmonic in (("lo", 1), ("lo2", 2)):
            periods = measure.whole_periods(harmonic * F_LO, WINDOW)
            result[f"{name}_{mode}"] = 1e3 * abs(measure.tone(t, v, harmonic * F_LO, SETTLE, periods))
    return result


def simulate(env, folder, phase_error=0.0, reltol=RELTOL, step=STEP):
    """Both RF pin conditions, one after the other, as {condition: (data, time points)}."""
    folder = Path(folder)
    runs = {}
    for condition in CONDITIONS:
        output = f"{condition}.txt"
        (folder / output).unlink(missing_ok=True)
        log = spice.run(deck(env, condition, phase_error, reltol, step), folder, f"leakage_{condition}",
                        outputs=[output])
        runs[condition] = (read(folder / output), measure.transient_points(log))
    return runs


def main():
    env = spice.environment()
    runs = simulate(env, env["dir"])
    for condition, (data, _) in runs.items():
        figures = source_figures(data)
        print(f"lo_{condition}_dbm = {figures['lo']:.3f}")
        print(f"lo2_{condition}_dbm = {figures['lo2']:.3f}")
        print(f"floor_{condition}_dbm = {figures['floor']:.2f}")
    for name, value in if_figures(runs["bare"][0]).items():
        print(f"if_{name}_mv = {value:.4f}")


# recorded sweep of the LO phase error, outside CI

@dataclass
class Point:
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    phase_error: float
    reltol: float = RELTOL
    step: float = STEP

    @property
    def label(self):
        label = f"{self.process}_{self.phase_error:g}deg"
        if self.reltol != RELTOL or self.step != STEP:
            label += f"_reltol{self.reltol:g}_step{self.step * 1e12:g}p"
        return label


CORNER_ENDS = {"tt": ("nom", "nom", 27, 1.8), "ss": ("high", "high", -20, 1.62), "ff": ("low", "low", 85, 1.98)}
PHASE_ERRORS = (0, 5, 10)

# the floor check: reltol ten times tighter and half the step
TIGHT = {"reltol": 1e-7, "step": 5e-12}


def sweep_points():
    points = [Point(corner, *end, phase) for corner, end in CORNER_ENDS.items() for phase in PHASE_ERRORS]
    points.append(Point("tt", *CORNER_ENDS["tt"], 0, **TIGHT))
    return points


def run_point(point, folder):
    # imported here, so that the signoff bench does not depend on the sweep driver
    from benches import sweeps

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        if not sweeps.CORE.is_file():
            raise spice.SimulationError(f"missing: {sweeps.CORE}")
        (folder / "corner.spice").write_text(sweeps.header(point))
        env = {"header": "corner.spice", "netlist": str(sweeps.CORE)}
        netlists = {"lobuf": sweeps.fingerprint(sweeps.LOBUF), "core": sweeps.fingerprint(sweeps.CORE)}
        runs = simulate(env, folder, point.phase_error, point.reltol, point.step)
        result = {}
        for condition, (data, points) in runs.items():
            result.update({f"{name}_{condition}": value for name, value in source_figures(data).items()})
            result[f"points_{condition}"] = points
        result.update(netlists)
    except (spice.SimulationError, ValueError, OSError) as error:
        result = {"failed": "failed: " + str(error).replace(str(spice.ROOT) + "/", "")}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{point.label}: " + ", ".join(f"{k} = {v:.5g}" if isinstance(v, float) else f"{k} = {v}"
                                          for k, v in result.items()), flush=True)
    return result


def write_sweep(points, results, path):
    from benches import sweeps

    heads = ["process", "res", "cap", "temp", "vdd", "phase_deg", "reltol", "step_ps", "lo_bare_dbm", "lo2_bare_dbm",
             "lo_pad_dbm", "lo2_pad_dbm", "floor_bare_dbm", "floor_pad_dbm", "lobuf", "points", "status"]
    rows = []
    for point, result in zip(points, results):
        base = [point.process, point.res, point.cap, f"{point.temp:g}", f"{point.vdd:g}", f"{point.phase_error:g}",
                f"{point.reltol:g}", f"{point.step * 1e12:g}"]
        if "failed" in result:
            rows.append(base + [""] * (len(heads) - len(base) - 1) + [result["failed"]])
            continue
        figures = [f"{result[key]:.2f}" for key in ("lo_bare", "lo2_bare", "lo_pad", "lo2_pad", "floor_bare",
                                                   "floor_pad")]
        rows.append(base + figures + [result.get("lobuf", "unrecorded"),
                                      f"{result['points_bare']}/{result['points_pad']}", "ok"])
    missing = sum(r.get("failed", "").startswith("failed: not run") for r in results)
    failed = sum("failed" in r for r in results) - missing
    current = sweeps.fingerprint(sweeps.LOBUF) if sweeps.LOBUF.is_file() else "missing"
    lines = [
        f"# written by make sweep-lophase (benches/leakage.py sweep), {sweeps.SOURCE}",
        "# LO and 2 LO power into the 50 ohm RF source against the phase error of LO_N, no RF tone",
        "# bare: Lg 8.5 nH; pad: 150 fF at RF_IN, Lg 6.5 nH; LO 2.43 GHz, 0.4 V a source, trim code 0111",
        f"# window {PERIODS} LO periods after {SETTLE * 1e9:g} ns; floor: largest empty bin of the window",
        "# points: accepted transient time points, bare/pad",
    ]
    lines += sweeps.table(rows, heads)
    tight = next((r for p, r in zip(points, results) if p.reltol != RELTOL and "failed" not in r), None)
    plain = next((r for p, r in zip(points, results)
                  if (p.process, p.phase_error, p.reltol) == ("tt", 0, RELTOL) and "failed" not in r), None)
    if tight and plain:
        moves = ", ".join(f"{key} {plain[key] - tight[key]:+.3f} dB" for key in ("lo_bare", "lo2_bare", "lo_pad",
                                                                                "lo2_pad"))
        lines.append(f"# floor check at tt, reltol {RELTOL:g} less reltol {TIGHT['reltol']:g}: {moves}")
    else:
        lines.append("# floor check at tt: no figure, a run is missing")
    lines.append(f"# lobuf: first 8 hex digits of the SHA-256 of the LO buffer netlist a run read, "
                 f"{current} in the tree that wrote this table")
    lines.append(f"# {len(points) - failed - missing} of {len(points)} points ran, {failed} failed, {missing} not run")
    Path(path).write_text("\n".join(lines) + "\n")
    return failed + missing


def sweep(argv):
    parser = argparse.ArgumentParser(prog="benches/leakage.py sweep",
                                     description="Run the LO phase error sweep and write its table.")
    parser.add_argument("table", help="table to write")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, 1 or 2")
    parser.add_argument("--collect", action="store_true", help="write the table from the finished runs")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")

    out = spice.ROOT / "build/sweeps/lophase"
    points = sweep_points()
    if args.collect:
        results = []
        for point in points:
            path = out / point.label / "result.json"
            results.append(json.loads(path.read_text()) if path.is_file() else {"failed": "failed: not run"})
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda p: run_point(p, out / p.label), points))
    if write_sweep(points, results, args.table):
        print(f"points failed or not run, see {args.table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["sweep"]:
        sys.exit(sweep(sys.argv[2:]))
    sys.exit(main())
