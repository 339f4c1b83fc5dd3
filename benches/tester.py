import argparse
import importlib.util
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pitmix import measure, spice, tester, trim

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("conversion", ROOT / "benches/conversion.py")
conversion = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conversion)

# process, resistor and capacitor models of each corner
CORNERS = {"tt": ("tt", "nom", "nom"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}

# codes of the conversion bench on the extracted core in the last whole signoff run (README)
CONVERSION_CODES = {"tt": 8, "ss": 9, "ff": 5}

WORKERS = 2
SETTLE = 50e-9       # 30 to 50 ns of settling move the tester's reading by 0.001 dB at tt
PERIODS = 1
STOP = SETTLE + PERIODS / tester.F_IF + 0.5e-9


def tester_deck(env, code):
    includes = "\n".join(f".include {path}" for path in spice.macro_netlists(env))
    return f"""pitmix on the tester's load board, {tester.F_IF / 1e6:g} MHz IF
.include {env['header']}
{includes}
.param code={code} rf_amp={2 * tester.TONE_V:.6g} lo_amp=0.4 iref_nominal=100u
.param f_rf={tester.F_RF:.6g} f_lo={tester.F_LO:.6g}
.include {ROOT / 'benches/tester_fixture.spice'}
.option num_threads=1 reltol=1e-4
vdd vdd 0 {{vdd}}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
tran 10p {STOP:.6g} 0 10p
wrdata if.txt v(if_p) v(if_n)
.endc
.end
"""


def application_deck(env, code):
    # the conversion bench's own board and transient at its trim point
    return spice.preamble(env, "pitmix in the application, 20 MHz IF into 1 pF") + f"""
.param code={code} rf_amp={2 * conversion.INCIDENT_V:.6g} rf_ac=0 lo_amp=0.4
.option reltol=1e-4
vdd vdd 0 {{vdd}}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
{conversion.transient("if.txt")}.endc
.end
"""


def tester_amplitude(path):
    data = measure.read_wrdata(path)
    diff = data["v(if_p)"] - data["v(if_n)"]
    return abs(measure.tone(data["time"], diff, tester.F_IF, SETTLE, PERIODS))


def header(folder, corner):
    process, res, cap = CORNERS[corner]
    path = folder / "corner.spice"
    folder.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as out:
        subprocess.run(["sh", str(ROOT / "benches/blocks/header.sh"), process, res, cap,
                        f"{tester.TEMP:g}", f"{tester.VDD:g}"], stdout=out, check=True)
    return path


def simulate(job):
    folder, deck, measure_amplitude = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "if.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "run", outputs=["if.txt"])
    return measure_amplitude(folder / "if.txt")


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(jobs, pool.map(simulate, jobs.values())))


def main():
    parser = argparse.ArgumentParser(description="The tester's trim procedure at each corner on the extracted core.")
    parser.add_argument("netlist", help="the extracted core, pitmix_core.spice")
    parser.add_argument("output", help="table to write")
    parser.add_argument("--out", default="build/tester/run", help="run folders")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args()

    out = Path(args.out).resolve()
    envs = {corner: {"header": header(out / corner, corner), "netlist": str(Path(args.netlist).resolve())}
            for corner in args.corners}

    # the tester's readings and the application's at the same codes
    jobs = {}
    for corner, env in envs.items():
        for code in trim.READ_CODES:
            jobs[corner, "tester", code] = (out / corner / f"tester_{code}", tester_deck(env, code), tester_amplitude)
            jobs[corner, "application", code] = (out / corner / f"application_{code}", application_deck(env, code),
                                                 conversion.if_amplitude)
    amplitudes = run_all(jobs)

    picked = {}
    for corner in envs:
        readings = {code: amplitudes[corner, "tester", code] for code in trim.READ_CODES}
        picked[corner] = tester.choose_code(readings)[0]

    # the application at the tester's code
    jobs = {(corner, "check"): (out / corner / f"application_at_{picked[corner]}",
                                application_deck(envs[corner], picked[corner]), conversion.if_amplitude)
            for corner in envs}
    amplitudes.update(run_all(jobs))

    low, high = trim.READ_CODES
    lines = [
        f"# made by make tester-trim (python3 benches/tester.py), extracted core with the schematic LO buffer, "
        f"{tester.VDD:g} V, {tester.TEMP:g} C",
        f"# tester: {tester.TONE_DBM:g} dBm at {tester.F_RF / 1e9:.3f} GHz, LO {tester.F_LO / 1e9:.3f} GHz, Lg 6.5 nH behind "
        f"150 fF, IF pins into 150 fF and 10 pF, {tester.F_IF / 1e6:g} MHz; application: the conversion bench, "
        f"Lg 8.5 nH, 1 pF, {conversion.F_IF / 1e6:g} MHz",
        f"# gains in dB against the incident tone; offset = application less tester at one code; "
        f"shipped offsets {tester.OFFSET_DB[low]:+.3f} dB at {low} and {tester.OFFSET_DB[high]:+.3f} dB at {high}",
        f"# conversion_code: the conversion bench in the last whole signoff run; "
        f"application_code: the trim procedure on this run's application readings",
    ]
    columns = ["corner", f"tester_c{low}", f"tester_c{high}", f"application_c{low}", f"application_c{high}",
               f"offset_c{low}", f"offset_c{high}", "tester_code", "application_code", "conversion_code",
               "gain_at_tester_code"]
    rows = []
    for corner in envs:
        gains = {(kind, code): trim.gain_db(amplitudes[corner, kind, code],
                                            tester.TONE_V if kind == "tester" else conversion.INCIDENT_V)
                 for kind in ("tester", "application") for code in trim.READ_CODES}
        application = {code: amplitudes[corner, "application", code] for code in trim.READ_CODES}
        own = trim.choose_code(application, conversion.INCIDENT_V, trim.TARGET_GAIN_DB)[0]
        check = trim.gain_db(amplitudes[corner, "check"], conversion.INCIDENT_V)
        rows.append([corner]
                    + [f"{gains[kind, code]:.3f}" for kind in ("tester", "application") for code in trim.READ_CODES]
                    + [f"{gains['application', code] - gains['tester', code]:+.3f}" for code in trim.READ_CODES]
                    + [f"{picked[corner]:04b}", f"{own:04b}", f"{CONVERSION_CODES[corner]:04b}", f"{check:.3f}"])
    widths = [max(len(column), *(len(row[i]) for row in rows)) for i, column in enumerate(columns)]
    for row in [columns] + rows:
        lines.append("  ".join(field.ljust(width) for field, width in zip(row, widths)).rstrip())

    text = "\n".join(lines) + "\n"
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"tester: {error}", file=sys.stderr)
        sys.exit(1)
