import argparse
from pathlib import Path

import numpy as np

from pitmix import measure, netlist, spice

T_LO = 1 / 2.43e9
STOP = 20e-9
WINDOW = 5 * T_LO
MARGIN_V = 0.05
DRIFT_V = 3e-3
THETA = 0.9           # 1/V, series resistance and mobility term of eq. 3.20


def find_devices(env):
    """The macro's devices from its own level and the netlist that signoff gives."""
    devices = spice.dut_devices(env)
    try:
        _, found = netlist.find_stack(devices, "rf_ls", "if_p", "if_n")
    except ValueError as error:
        raise spice.SimulationError(f"{env['netlist']}: {error}") from None
    return devices, found


def trim_switches(devices):
    try:
        return netlist.trim_switches(devices, "0")
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None


def vector(data, name):
    key = name.lower()
    if key not in data:
        raise spice.SimulationError(f"the simulation wrote no {name}")
    return data[key]


def margins(data, found, times):
    """Worst Vds less Vdsat of each transistor over its fingers, at the given times."""
    t = data["time"]
    worst = {}
    for name, fingers in found.items():
        values = []
        for finger in fingers:
            d, _, s, _ = finger.nets
            vds = np.abs(vector(data, f"v({d})") - vector(data, f"v({s})"))
            vdsat = np.abs(vector(data, finger.probe("vdsat")))
            values.append(np.interp(times, t, vds - vdsat).min())
        worst[name] = measure.worst(values)[0]
    return worst


def deck(env, found, switches, iref):
    nets = sorted({n for fingers in found.values() for f in fingers for n in (f.nets[0], f.nets[1], f.nets[2])})
    saves = [f"v({n})" for n in nets] + [f.probe("vdsat") for fingers in found.values() for f in fingers]
    text = spice.preamble(env, "pitmix headroom at the LO crossings", iref) + """
.param code=7 rf_amp=0 rf_ac=0 lo_amp=0.4
vdd vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
"""
    if switches:
        text += budget_probes(found, switches)
    text += f"""save {' '.join(saves)}
tran 5p {STOP:.4g} 0 5p
wrdata headroom.txt {' '.join(saves)}
.endc
.end
"""
    return text


def budget_probes(found, switches):
    """Operating point with the LO held at its crossing bias, for the budget figures."""
    gm = " + ".join(f.probe("gm") for f in found["m2"])
    ib = " + ".join(f.probe("id") for f in found["m1"])
    return f"""alterparam lo_amp=0
reset
op
let gm_switch = {gm}
let ib = {ib}
let k3 = gm_switch^2 / (2 * ib)
let lo_min = {THETA} * ib / (2 * k3) + sqrt(({THETA} * ib / (2 * k3))^2 + ib / k3)
echo "lo_min_v = $&lo_min"
alterparam code=15
reset
op
""" + "".join(f"let drive = v({s.nets[1]}) - v({s.nets[2]})\necho \"trim_vgs = $&drive\"\n"
              for s in switches) + """alterparam code=7
alterparam lo_amp=0.4
reset
"""


def lo_crossings(data, found):
    t = data["time"]
    gate_p, gate_n = found["m2"][0].nets[1], found["m3"][0].nets[1]
    diff = vector(data, f"v({gate_p})") - vector(data, f"v({gate_n})")
    times, slopes, _ = measure.crossings(t, diff)
    last = times >= t[-1] - WINDOW
    if last.sum() < 4:
        raise spice.SimulationError(f"only {last.sum()} LO crossings in the last {WINDOW * 1e9:.2f} ns")
    return t, diff, times[last], slopes[last]


def drift(data, found):
    """Change of the period means of the gates and TAIL over the last two LO periods."""
    t = data["time"]
    nets = {found["m2"][0].nets[1], found["m3"][0].nets[1], found["m2"][0].nets[2]}
    change = []
    for net in nets:
        v = vector(data, f"v({net})")
        means = [measure.mean(t, v, t[-1] - (k + 1) * T_LO, t[-1] - k * T_LO) for k in (0, 1)]
        change.append(abs(means[0] - means[1]))
    return max(change)


def main(budgets=False, iref=100e-6):
    env = spice.environment()
    folder = Path(env["dir"])
    devices, found = find_devices(env)
    switches = trim_switches(devices) if budgets else []
    log = spice.run(deck(env, found, switches, iref), folder, "headroom", outputs=["headroom.txt"])
    data = measure.read_wrdata(folder / "headroom.txt")

    t, diff, times, slopes = lo_crossings(data, found)
    settle = drift(data, found)
    if settle > DRIFT_V:
        raise spice.SimulationError(f"bias still moves {settle * 1e3:.1f} mV per LO period at {STOP * 1e9:.0f} ns")
    worst = margins(data, found, times)

    print(f"drift_mv = {settle * 1e3:.3f}")
    for name, value in worst.items():
        print(f"{name}_margin_v = {value:.4f}")
    common = (vector(data, "v(if_p)") + vector(data, "v(if_n)")) / 2
    print(f"if_cm_v = {measure.mean(t, common, t[-1] - WINDOW, t[-1]):.4f}")
    print(f"saturated = {int(min(worst.values()) >= MARGIN_V)}")
    if budgets:
        figures = dict(line.split(" = ") for line in log.splitlines() if line.startswith("lo_min_v = "))
        drives = [float(line.split(" = ")[1]) for line in log.splitlines() if line.startswith("trim_vgs = ")]
        if len(figures) != 1 or len(drives) != len(switches):
            raise spice.SimulationError("the operating point did not print every budget figure")
        amplitude = measure.swing(t, diff, t[-1] - WINDOW, t[-1])
        print(f"lo_amp_v = {amplitude:.4f}")
        print(f"lo_amp_ratio = {amplitude / float(figures['lo_min_v']):.3f}")
        print(f"lo_slope_v_per_ns = {np.min(np.abs(slopes)) * 1e-9:.2f}")
        print(f"tail_margin_v = {worst['m1']:.4f}")
        print(f"drop_v = {float(env['vdd']) - measure.mean(t, common, t[-1] - WINDOW, t[-1]):.4f}")
        print(f"trim_drive_v = {measure.worst(drives)[0]:.4f}")


if __name__ == "__main__":
    arguments = argparse.ArgumentParser(description="headroom of M1 and the switches at the LO crossings")
    arguments.add_argument("--budgets", action="store_true", help="also print the budget figures at typical")
    arguments.add_argument("--iref", type=float, default=100e-6, help="reference current, A")
    options = arguments.parse_args()
    main(budgets=options.budgets, iref=options.iref)
