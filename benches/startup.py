import os
import sys
from pathlib import Path

import numpy as np

from pitmix import measure

T_LO = 1 / 2.43e9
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


def settling(data):
    t = data["time"]
    vdd = data["v(vdd)"]
    t90 = t[np.argmax(vdd >= 0.9 * vdd[-1])]
    gates = (data["v(xdut.xcore.xpair.gp)"] + data["v(xdut.xcore.xpair.gn)"]) / 2
    nodes = {"gate_m1": data["v(xdut.xcore.xgm.g1)"], "switch_gates": gates,
             "tail": data["v(xdut.xcore.tail)"]}
    times = {name: measure.settle_time(t, v, t90, TOLERANCE_V, period=T_LO, final=20 * T_LO)
             for name, v in nodes.items()}
    te, amplitude = envelope(t, data["v(xdut.lob_p)"], t90)
    times["lo_buffer"] = te[0] - t90 + measure.settle_time(te, amplitude, te[0], AMPLITUDE_SHARE * amplitude[-1],
                                             final=20 * T_LO)
    return times


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times = settling(measure.read_wrdata(folder / "startup.txt"))
    for name, seconds in times.items():
        print(f"settle_{name}_ns = {seconds * 1e9:.2f}")
    print(f"settle_ns = {max(times.values()) * 1e9:.2f}")


if __name__ == "__main__":
    sys.exit(main())
