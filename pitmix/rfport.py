import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

from pitmix import measure

Z0 = 50.0
F_RF = 2.45e9
Q_INDUCTOR = 10

# the s11 benches' folders and the series inductance that each puts before the pin
CONDITIONS = {"bare": ("s11", 8.5e-9), "pad": ("s11_pad", 6.5e-9)}


class PortError(ValueError):
    pass


def pin_network(frequency, z_pin, name):
    """One-port of the pin from its impedance against frequency, in a 50 ohm system."""
    frequency = np.asarray(frequency, dtype=float)
    z_pin = np.asarray(z_pin, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != z_pin.shape:
        raise PortError("the pin's impedance needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z_pin))):
        raise PortError("the pin's impedance holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PortError("the frequencies must rise from above zero")
    if np.any(z_pin.real < 0):
        raise PortError("the pin's impedance has a negative real part")
    gamma = (z_pin - Z0) / (z_pin + Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=gamma, z0=Z0, name=name)


def series_inductor(frequency, inductance, q=Q_INDUCTOR, f_q=F_RF):
    """Two-port of a board inductor whose series resistance is omega L / Q at f_q, as the benches have it."""
    if not (inductance > 0 and q > 0):
        raise PortError(f"inductance {inductance!r} H and Q {q!r} must be positive")
    media = skrf.media.DefinedGammaZ0(frequency=frequency, z0=Z0)
    resistance = 2 * math.pi * f_q * inductance / q
    return media.resistor(resistance) ** media.inductor(inductance)


def source_s11(pin, inductance):
    """S11 that the 50 ohm source sees through the board inductor into the pin."""
    return series_inductor(pin.frequency, inductance) ** pin


def read_pin(path, name):
    data = measure.read_wrdata(path)
    if "z_pin" not in data:
        raise PortError(f"{path}: no z_pin vector")
    return pin_network(data["frequency"].real, data["z_pin"], name)


def write_all(run, out, corners):
    """Touchstone files of the pin at each corner and condition from the s11 benches' folders."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for condition, (bench, _) in CONDITIONS.items():
        for corner in corners:
            name = f"pitmix_rf_in_{condition}_{corner}"
            pin = read_pin(Path(run) / bench / corner / "pin_sweep.txt", name)
            pin.comments = (f"pitmix RF_IN, {condition} pin, corner {corner}, LO at its crossing bias, "
                            f"code 0111; written by pitmix/rfport.py from the {bench} bench")
            pin.write_touchstone(str(out / name))
            written.append(out / f"{name}.s1p")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitmix.rfport",
                                     description="Write the RF_IN one-port as Touchstone files from the s11 benches.")
    parser.add_argument("run", help="signoff's spec folder holding s11/ and s11_pad/")
    parser.add_argument("out", help="folder for the .s1p files")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    args = parser.parse_args(argv)
    try:
        for path in write_all(args.run, args.out, args.corners):
            print(path)
    except ValueError as error:
        print(f"pitmix.rfport: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
