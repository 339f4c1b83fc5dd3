import argparse
import hashlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import conversion  # noqa: E402
from pitmix import measure, netlist, spice, tester, trim  # noqa: E402

WORKERS = 2
CASE_FILES = ROOT / "tests/cases"
STEP = 10e-12


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    res: str
    cap: str
    iref: float = 100e-6

    @property
    def about(self):
        text = f"process {self.process}, resistors {self.res}, capacitors {self.cap}"
        return text + f", IREF {self.iref * 1e6:g} uA"


CASES = [
    Case("tt", "tt", "nom", "nom"),
    Case("ss", "ss", "high", "high"),
    Case("ff", "ff", "low", "low"),
    Case("tt_rc_high", "tt", "high", "high"),
    Case("tt_rc_low", "tt", "low", "low"),
    Case("tt_iref_90", "tt", "nom", "nom", 90e-6),
    Case("tt_iref_110", "tt", "nom", "nom", 110e-6),
]


@dataclass(frozen=True)
class Run:
    case: Case
    board: str
    code: int
    f_if: float
    c_load: float = tester.APPLICATION_C

    @property
    def label(self):
        load = "" if self.c_load == tester.APPLICATION_C else f"_{self.c_load * 1e12:g}p"
        return f"{self.board}_c{self.code}_{self.f_if / 1e6:g}M{load}"

    @property
    def settle(self):
        if self.board == "application" and self.f_if == conversion.F_IF and self.c_load == tester.APPLICATION_C:
            return conversion.SETTLE
        # 10 pF and the load make a time constant near 8 ns
        return 60e-9

    @property
    def periods(self):
        return 1 if self.f_if < 5e6 else 2

    @property
    def stop(self):
        return self.settle + self.periods / self.f_if + 0.5e-9


# decks

def tester_deck(run, env):
    includes = "\n".join(f".include {path}" for path in spice.macro_netlists(env))
    f_lo = tester.F_RF - run.f_if
    return f"""pitmix on the tester's load board, {run.f_if / 1e6:g} MHz IF, code {run.code}
.include {env['header']}
{includes}
.param code={run.code} rf_amp={2 * tester.TONE_V:.6g} lo_amp=0.4 iref_nominal={run.case.iref:.6g}
.param f_rf={tester.F_RF:.10g} f_lo={f_lo:.10g}
.include {ROOT / 'benches/tester_fixture.spice'}
.option num_threads=1 reltol=1e-4
vdd vdd 0 {{vdd}}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
tran {STEP:.3g} {run.stop:.6g} 0 {STEP:.3g}
wrdata if.txt v(if_p) v(if_n)
rusage tranpoints
.endc
.end
"""


def application_deck(run, env):
    # the conversion bench's board, with more capacitance on the IF pins for the characterisation
    title = f"pitmix on the application's board, {run.f_if / 1e6:g} MHz IF into {run.c_load * 1e12:g} pF, code {run.code}"
    extra = run.c_load - tester.APPLICATION_C
    load = "" if extra == 0 else f"cextra_p if_p 0 {extra:.6g}\ncextra_n if_n 0 {extra:.6g}\n"
    lo = "" if run.f_if == conversion.F_IF else f"alterparam f_lo={tester.F_RF - run.f_if:.10g}\n"
    return spice.preamble(env, title, iref=run.case.iref) + f"""
.param code={run.code} rf_amp={2 * conversion.INCIDENT_V:.6g} rf_ac=0 lo_amp=0.4
.option reltol=1e-4
vdd vdd 0 {{vdd}}
{load}
.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
{lo}reset
tran {STEP:.3g} {run.stop:.6g} 0 {STEP:.3g}
wrdata if.txt v(if_p) v(if_n)
rusage tranpoints
.endc
.end
"""


def ac_fixture():
    # the tester's fixture with an AC drive on its RF source
    text = (ROOT / "benches/tester_fixture.spice").read_text()
    source = "vrf rf_src 0 dc 0 sin("
    if text.count(source) != 1:
        raise spice.SimulationError(f"benches/tester_fixture.spice holds no single '{source}'")
    return text.replace(source, "vrf rf_src 0 dc 0 ac 1 sin(")


def rf_path_deck(board, case, env, gate):
    measure_gate = f"""ac lin 1 {tester.F_RF:.6g} {tester.F_RF:.6g}
let vgs = mag(v({gate}) - v(rf_ls))
"""
    if board == "application":
        return spice.preamble(env, "pitmix input on the application's board", iref=case.iref) + f"""
.param code=0 rf_amp=0 rf_ac=1 lo_amp=0
vdd vdd 0 {{vdd}}

.control
{measure_gate}echo "application = $&vgs"
.endc
.end
"""
    includes = "\n".join(f".include {path}" for path in spice.macro_netlists(env))
    # the second run is the bare pad path of release 0.3, Lg 6.5 nH with no match
    return f"""pitmix input on the tester's board
.include {env['header']}
{includes}
.param code=0 rf_amp=0 lo_amp=0 iref_nominal={case.iref:.6g} f_rf={tester.F_RF:.6g} f_lo={tester.F_RF - tester.F_IF:.6g}
.include tester_fixture.spice
.option num_threads=1
vdd vdd 0 {{vdd}}

.control
{measure_gate}echo "tester = $&vgs"
alterparam lg=6.5n
alterparam cs=1e-18
reset
{measure_gate}echo "pad_only = $&vgs"
.endc
.end
"""


def rf_paths(case, out, netlist):
    """Gain of the application's RF path over the tester's, and over the bare pad path, in dB."""
    folder = out / case.name / "rf_path"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(case))
    (folder / "tester_fixture.spice").write_text(ac_fixture())
    env = {"header": "corner.spice", "netlist": str(netlist)}
    try:
        _, found = netlist_stack(env)
        gate = netlist_gate(found)
    except ValueError as error:
        raise spice.SimulationError(f"{netlist}: {error}") from None
    values = {}
    for board in ("application", "tester"):
        log = spice.run(rf_path_deck(board, case, env, gate), folder, board)
        for line in log.splitlines():
            name, _, value = line.partition(" = ")
            if name.strip() in ("application", "tester", "pad_only"):
                values[name.strip()] = float(value)
    if sorted(values) != ["application", "pad_only", "tester"]:
        raise spice.SimulationError(f"{folder}: the AC runs printed {sorted(values)}")
    return {name: 20 * math.log10(values["application"] / values[name]) for name in ("tester", "pad_only")}


def netlist_stack(env):
    return netlist.find_stack(spice.dut_devices(env), "rf_ls", "if_p", "if_n")


def netlist_gate(found):
    return netlist.gate_net(found["m1"], "gate of M1")


def header(case):
    return spice.corner_header(case.process, case.res, case.cap, tester.TEMP, tester.VDD)


def fingerprint(paths, text):
    digest = hashlib.sha256(text.encode())
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


# runs

def simulate(run, out, netlist, reuse):
    folder = out / run.case.name / run.label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(run.case))
    env = {"header": "corner.spice", "netlist": str(netlist)}
    deck = tester_deck(run, env) if run.board == "tester" else application_deck(run, env)
    fixtures = [ROOT / "benches/tester_fixture.spice", ROOT / "benches/fixture.spice", ROOT / "benches/spiceinit"]
    stamp = fingerprint([folder / "corner.spice", *spice.macro_netlists(env), *fixtures], deck)
    done = folder / "result.json"
    if reuse and done.is_file():
        result = json.loads(done.read_text())
        if result.get("fingerprint") == stamp:
            return result
    done.unlink(missing_ok=True)
    (folder / "if.txt").unlink(missing_ok=True)

    start = time.monotonic()
    log = spice.run(deck, folder, "run", outputs=["if.txt"])
    seconds = time.monotonic() - start
    data = measure.read_wrdata(folder / "if.txt")
    diff = data["v(if_p)"] - data["v(if_n)"]
    amplitude = abs(measure.tone(data["time"], diff, run.f_if, run.settle, run.periods))
    result = {"amplitude": amplitude, "seconds": round(seconds, 1), "points": measure.transient_points(log),
              "fingerprint": stamp}
    done.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{run.case.name} {run.label}: {amplitude:.6g} V, {seconds:.0f} s", flush=True)
    return result


def run_all(runs, out, netlist, reuse):
    # the long 1 MHz runs first, so that no long run is left alone at the end
    order = sorted(runs, key=lambda run: run.stop, reverse=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda run: simulate(run, out, netlist, reuse), order))
    return dict(zip(order, results))


def reading_runs(case):
    runs = [Run(case, "tester", code, f_if) for code, f_if in tester.READINGS]
    runs += [Run(case, "application", code, conversion.F_IF) for code in trim.READ_CODES]
    return runs


# the design's load from the application's board at tt, with the tester's 10.15 pF and 4 pF
SWEEP = {0: (tester.APPLICATION_C, 4e-12, tester.TESTER_C), 15: (tester.APPLICATION_C, tester.TESTER_C)}


def characterisation_runs(case):
    runs = [Run(case, "application", code, conversion.F_IF, c) for code, loads in SWEEP.items() for c in loads]
    runs += [Run(case, "application", code, tester.F_IF) for code in trim.READ_CODES]
    return runs + [Run(case, "tester", trim.READ_CODES[0], tester.F_IF)]


def characterise(case, results):
    amplitude = {run: result["amplitude"] for run, result in results.items()}
    sweep = {(code, c): amplitude[Run(case, "application", code, conversion.F_IF, c)]
             for code, loads in SWEEP.items() for c in loads}
    low_if = {code: amplitude[Run(case, "application", code, tester.F_IF)] for code in trim.READ_CODES}
    design, _ = tester.characterise(sweep, low_if, amplitude[Run(case, "tester", trim.READ_CODES[0], tester.F_IF)])
    return design


def write_load(design, case, path):
    record = {
        "written_by": f"make tester-trim (benches/tester.py), application board at {case.name}, "
                      "extracted core with the schematic LO buffer, 1.8 V, 27 C; regenerate, do not edit",
        "capacitance_f": float(f"{design.capacitance:.5g}"),
        "excess": {str(code): round(value, 5) for code, value in zip(trim.READ_CODES, design.excess)},
        "boards_db": round(design.boards_db, 4),
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


# case files and table

def case_file(case):
    return CASE_FILES / f"tester_trim_{case.name}.json"


def write_case(case, results, application_code, tester_code, gains, netlist):
    readings = {tester.reading_name(code, f_if): results[Run(case, "tester", code, f_if)]["amplitude"]
                for code, f_if in tester.READINGS}
    application = {str(code): results[Run(case, "application", code, conversion.F_IF)]["amplitude"]
                   for code in trim.READ_CODES}
    record = {
        "written_by": "make tester-trim (benches/tester.py); do not edit, regenerate",
        "source": "extracted core with the schematic LO buffer, 1.8 V, 27 C",
        "case": case.about,
        "tester_volts": readings,
        "application_volts": application,
        "application_code": application_code,
        "tester_code": tester_code,
        "application_gain_db": {str(code): round(gain, 4) for code, gain in sorted(gains.items())},
        "netlists": {"core": fingerprint([netlist], "")[:8],
                     "lobuf": fingerprint([ROOT / "build/xschem/pitmix_lobuf.spice"], "")[:8]},
    }
    path = case_file(case)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def table(rows, heads):
    widths = [max(len(str(row[i])) for row in [heads] + rows) for i in range(len(heads))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in [heads] + rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/tester.py",
                                     description="The tester's trim procedure against the application on the extracted core.")
    parser.add_argument("netlist", help="the extracted core, pitmix_core.spice")
    parser.add_argument("output", help="table to write")
    parser.add_argument("--out", default="build/tester/run", help="run folders")
    parser.add_argument("--cases", nargs="+", default=[case.name for case in CASES],
                        choices=[case.name for case in CASES])
    parser.add_argument("--reuse", action="store_true",
                        help="keep a finished run whose deck, corner and netlists are unchanged")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise spice.SimulationError(f"missing: {netlist}")
    out = Path(args.out).resolve()
    cases = [case for case in CASES if case.name in args.cases]

    # the tester's readings, the application's at codes 0000 and 1111, and the characterisation at tt
    nominal = CASES[0]
    runs = {run for case in cases for run in reading_runs(case)} | set(characterisation_runs(nominal))
    results = run_all(sorted(runs, key=lambda run: (run.case.name, run.label)), out, netlist, args.reuse)
    design = characterise(nominal, results)
    write_load(design, nominal, tester.LOAD_FILE)

    picked, own = {}, {}
    for case in cases:
        readings = {(code, f_if): results[Run(case, "tester", code, f_if)]["amplitude"] for code, f_if in tester.READINGS}
        picked[case] = tester.choose_code(readings, design=design)[0]
        application = {code: results[Run(case, "application", code, conversion.F_IF)]["amplitude"]
                       for code in trim.READ_CODES}
        own[case] = trim.choose_code(application, conversion.INCIDENT_V, trim.TARGET_GAIN_DB)[0]

    # the application at the tester's code and at its own
    checks = {Run(case, "application", code, conversion.F_IF)
              for case in cases for code in (picked[case], own[case])}
    results.update(run_all(sorted(checks - set(results), key=lambda run: (run.case.name, run.code)),
                           out, netlist, args.reuse))

    # the two RF paths by AC analysis, a few seconds each
    with ThreadPoolExecutor(WORKERS) as pool:
        paths = dict(zip(cases, pool.map(lambda case: rf_paths(case, out, netlist), cases)))

    rows = []
    for case in cases:
        gains = {run.code: trim.gain_db(result["amplitude"], conversion.INCIDENT_V)
                 for run, result in results.items()
                 if run.case == case and run.board == "application" and run.f_if == conversion.F_IF
                 and run.c_load == tester.APPLICATION_C}
        write_case(case, results, own[case], picked[case], gains, netlist)
        tester_gains = [trim.gain_db(results[Run(case, "tester", code, f_if)]["amplitude"], tester.TONE_V)
                        for code, f_if in tester.READINGS]
        hit = "hit" if picked[case] == own[case] else "miss"
        rows.append([case.name, case.process, case.res, case.cap, f"{case.iref * 1e6:g}"]
                    + [f"{gain:.3f}" for gain in tester_gains]
                    + [f"{gains[code]:.3f}" for code in trim.READ_CODES]
                    + [f"{own[case]:04b}", f"{gains[own[case]]:.3f}", f"{picked[case]:04b}",
                       f"{gains[picked[case]]:.3f}", hit,
                       f"{paths[case]['tester']:.3f}", f"{paths[case]['pad_only']:.3f}"])

    heads = ["case", "process", "res", "cap", "iref_ua"]
    heads += [f"tester_{tester.reading_name(code, f_if).replace('@', '_at_')}M" for code, f_if in tester.READINGS]
    heads += [f"application_c{code}" for code in trim.READ_CODES]
    heads += ["application_code", "gain_at_application_code", "tester_code", "gain_at_tester_code", "result",
              "rf_path_db", "rf_path_pad_only_db"]

    simulated = sum(result["seconds"] for result in results.values())
    lines = [
        "# written by make tester-trim (benches/tester.py), extracted core with the schematic LO buffer, "
        f"{tester.VDD:g} V, {tester.TEMP:g} C",
        f"# tester: {tester.TONE_DBM:g} dBm at {tester.F_RF / 1e9:.3f} GHz through 1.36 pF across the source, Lg 8.42 nH "
        "and 150 fF of pad; IF pins into 150 fF and 10 pF; reading CODE_at_MHZ with the LO at the tone less the IF",
        f"# application: the conversion bench, Lg 8.5 nH, 1 pF, {conversion.F_IF / 1e6:g} MHz; "
        "application_code is the trim procedure on its readings at 0000 and 1111",
        "# gains in dB against the incident tone; tester_code from pitmix/tester.py on the tester's three readings",
        f"# load characterisation (pitmix/tester_load.json, application board at tt): own capacitance "
        f"{design.capacitance * 1e12:.3f} pF a pin, conductance rise to 20 MHz {design.excess[0] * 100:.2f} percent "
        f"at 0000 and {design.excess[1] * 100:.2f} at 1111, boards {design.boards_db:+.3f} dB",
        "# rf_path_db: M1's gate-source voltage on the application's board over the tester's at 2.45 GHz, AC with "
        "the LO at rest; rf_path_pad_only_db: the same over the bare pad path of release 0.3 (Lg 6.5 nH, no match)",
    ]
    lines += table(rows, heads)
    per_run = {}
    for run, result in results.items():
        kind = f"{run.board} {run.f_if / 1e6:g} MHz into {(run.c_load if run.board == 'application' else tester.TESTER_C) * 1e12:g} pF"
        per_run.setdefault(kind, []).append(result["seconds"])
    lines.append("# seconds a run: " + ", ".join(f"{name} {min(values):.0f} to {max(values):.0f}"
                                                for name, values in sorted(per_run.items())))
    lines.append(f"# {len(results)} transient runs, {simulated / 60:.0f} minutes of simulation, about "
                 f"{simulated / 60 / WORKERS:.0f} minutes on {WORKERS} ngspice processes")
    text = "\n".join(lines) + "\n"
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, ValueError, OSError) as error:
        print(f"tester: {error}", file=sys.stderr)
        sys.exit(1)
