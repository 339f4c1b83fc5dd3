import math
import sys
from pathlib import Path

from pitmix import measure, spice, trim

INCIDENT_V = math.sqrt(2 * 50 * 1e-7)      # -40 dBm into 50 ohm, peak
F_IF = 20e6
SETTLE = 10e-9       # 10 to 30 ns of settling move the tone by under 0.01 dB on the extracted core
PERIODS = 2
DEFAULT_CODE = 7
WINDOW_END = SETTLE + PERIODS / F_IF
STOP = WINDOW_END + 0.5e-9


def if_amplitude(path):
    data = measure.read_wrdata(path)
    diff = data["v(if_p)"] - data["v(if_n)"]
    return abs(measure.tone(data["time"], diff, F_IF, SETTLE, PERIODS))


def common_mode(path):
    data = measure.read_wrdata(path)
    return measure.mean(data["time"], (data["v(if_p)"] + data["v(if_n)"]) / 2, SETTLE, WINDOW_END)


def transient(name, temp=None):
    # reset restores the deck's temperature, so the corner's is set after it
    option = "" if temp is None else f"option temp={temp}\n"
    return f"""reset
{option}tran 10p {STOP:.4g} 0 10p
wrdata {name} v(if_p) v(if_n)
"""


def at_trim_point(env):
    """True where the corner's end is the trim point itself (1.8 V, 27 C), whose run is not repeated."""
    return math.isclose(float(env["vdd"]), 1.8) and math.isclose(float(env["temp"]), 27.0)


def deck(env):
    low, high = trim.READ_CODES
    if at_trim_point(env):
        end_trimmed = "* the corner's end is the trim point: its run stands for the trimmed end\n"
    else:
        end_trimmed = transient("end_trimmed.txt", env["temp"])
    return spice.preamble(env, "pitmix conversion gain after trim") + f"""
.param code={low} rf_amp={2 * INCIDENT_V:.6g} rf_ac=0 lo_amp=0.4
.temp 27
.param vdd=1.8
vdd vdd 0 {{vdd}}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)

* trim readings at 1.8 V and 27 C
alterparam code={low}
{transient(f"read_{low}.txt")}
alterparam code={high}
{transient(f"read_{high}.txt")}
shell python3 {Path(__file__).resolve()} trim read_{low}.txt read_{high}.txt

* the trim point at the chosen code, then the corner's end at that code and at the default code
source trim_code.cir
{transient("trim_point.txt")}
alterparam vdd={env['vdd']}
{end_trimmed}alterparam code={DEFAULT_CODE}
{transient("end_default.txt", env["temp"])}.endc
.end
"""


def trim_step(files):
    readings = {code: if_amplitude(path) for code, path in zip(trim.READ_CODES, files)}
    code, a0, k = trim.choose_code(readings, INCIDENT_V, trim.TARGET_GAIN_DB)
    Path("trim_code.txt").write_text(f"{code}\n")
    Path("trim_code.cir").write_text(f"*ng_script\nalterparam code={code}\n")
    for c, a in readings.items():
        print(f"trim reading at code {c}: {trim.gain_db(a, INCIDENT_V):.3f} dB")
    print(f"trim fit: A0 {a0:.5g} V, k {k:.5g}, code {code}")


def main():
    env = spice.environment()
    folder = Path(env["dir"])
    for stale in ("trim_code.txt", "trim_code.cir", "trim_point.txt", "end_trimmed.txt", "end_default.txt"):
        (folder / stale).unlink(missing_ok=True)
    end = "trim_point.txt" if at_trim_point(env) else "end_trimmed.txt"
    spice.run(deck(env), folder, "conversion",
              outputs=["trim_code.txt", "trim_point.txt", end, "end_default.txt"])
    code = int((folder / "trim_code.txt").read_text())
    low, high = trim.READ_CODES
    for c in (low, high):
        print(f"read_gain_c{c}_db = {trim.gain_db(if_amplitude(folder / f'read_{c}.txt'), INCIDENT_V):.4f}")
    trim_point_gain = trim.gain_db(if_amplitude(folder / 'trim_point.txt'), INCIDENT_V)
    gain = trim.gain_db(if_amplitude(folder / end), INCIDENT_V)
    print(f"trim_point_gain_db = {trim_point_gain:.4f}")
    print(f"gain_db = {gain:.4f}")
    # this end against its own corner's trim point, for the measure of finding P2
    print(f"trim_offset_db = {round(gain, 4) - round(trim_point_gain, 4):.4f}")
    print(f"gain_untrimmed_db = {trim.gain_db(if_amplitude(folder / 'end_default.txt'), INCIDENT_V):.4f}")
    print(f"trim_code = {code}")
    print(f"if_cm_v = {common_mode(folder / end):.4f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["trim"]:
        trim_step(sys.argv[2:])
    else:
        main()
