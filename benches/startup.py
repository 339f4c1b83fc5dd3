import sys
from pathlib import Path

import numpy as np

from pitmix import measure, netlist, spice

T_LO = 1 / 2.43e9
BUFFER_OUT = "xdut.lob_p"
TOLERANCE_V = 10e-3
AMPLITUDE_SHARE = 0.10


def envelope(t, v, start):
    """Half peak-to-peak of each whole LO period from start, at the period's middle."""
    periods = int((t[-1] - start) / T_LO)
    times, swings = [], []
    for k in range(periods):
        begin = start + k * T_LO
        times.append(begin + T_LO / 2)
        swings.append(measure.swing(t, v, begin, begin + T_LO))
    return np.array(times), np.array(swings)


def probe_nets(env):
    """M1's gate, the two switch gates and TAIL, found by their connections."""
    try:
        tail, found = netlist.find_stack(spice.dut_devices(env), "rf_ls", "if_p", "if_n")
        nets = {name: netlist.gate_net(found[key], f"gate of {key}")
                for name, key in (("gate_m1", "m1"), ("gate_p", "m2"), ("gate_n", "m3"))}
    except ValueError as error:
        raise spice.SimulationError(f"{env['netlist']}: {error}") from None
    nets["tail"] = tail
    nets["lo_buffer"] = BUFFER_OUT
    return nets


def deck(env, nets):
    vectors = " ".join(["v(vdd)"] + [f"v({n})" for n in nets.values()])
    return spice.preamble(env, "pitmix start-up from a VDD ramp with the LO running") + f"""
.param code=7 rf_amp=0 rf_ac=0 lo_amp=0.4
vdd vdd 0 pwl(0 0 10n 0 60n {{vdd}})
* settling is judged to 10 mV, so reltol 1e-3 serves: against the configuration's 1e-4 it moved
* the settling times by at most 0.2 ns at tt (268.49 against 268.68 ns) and 2 ns at ss, with 40 % of the time points
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran 20p 0.8u 0 20p
wrdata startup.txt {vectors}
.endc
.end
"""


def settling(data, nets):
    t = data["time"]
    vdd = data["v(vdd)"]
    t90 = t[np.argmax(vdd >= 0.9 * vdd[-1])]
    gates = (data[f"v({nets['gate_p']})"] + data[f"v({nets['gate_n']})"]) / 2
    nodes = {"gate_m1": data[f"v({nets['gate_m1']})"], "switch_gates": gates,
             "tail": data[f"v({nets['tail']})"]}
    times = {name: measure.settle_time(t, v, t90, TOLERANCE_V, period=T_LO, final=20 * T_LO)
             for name, v in nodes.items()}
    te, amplitude = envelope(t, data[f"v({nets['lo_buffer']})"], t90)
    times["lo_buffer"] = te[0] - t90 + measure.settle_time(te, amplitude, te[0], AMPLITUDE_SHARE * amplitude[-1],
                                                           final=20 * T_LO)
    return times


def main():
    env = spice.environment()
    folder = Path(env["dir"])
    nets = probe_nets(env)
    spice.run(deck(env, nets), folder, "startup", outputs=["startup.txt"])
    data = measure.read_wrdata(folder / "startup.txt")
    for name in ["v(vdd)"] + [f"v({n})" for n in nets.values()]:
        if name not in data:
            raise spice.SimulationError(f"the simulation wrote no {name}")
    times = settling(data, nets)
    for name, seconds in times.items():
        print(f"settle_{name}_ns = {seconds * 1e9:.2f}")
    print(f"settle_ns = {max(times.values()) * 1e9:.2f}")


if __name__ == "__main__":
    sys.exit(main())
