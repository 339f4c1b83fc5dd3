import importlib.util
import sys
from pathlib import Path

from pitmix import model, spice, trim

HERE = Path(__file__).resolve().parent


def _load(name):
    spec = importlib.util.spec_from_file_location(name, HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


conversion = _load("conversion")
model_bench = _load("model")

CODE = conversion.DEFAULT_CODE


def transistor_deck(env):
    """One conversion transient of the drawn core at the corner, at the default code.

    The netlist holds the extracted core and the LO buffer beside the leaf cells,
    so the macro level is the only file added.
    """
    return f"""pitmix agreement: conversion on transistors at code {CODE}
.include {env['header']}
.include {env['netlist']}
.include {spice.ROOT / 'spice/pitmix.spice'}
.include {spice.ROOT / 'spice/wires.spice'}
.param iref_nominal=100e-6 lg=8.5n
.include {spice.ROOT / 'benches/fixture.spice'}
.option num_threads=1
.param code={CODE} rf_amp={2 * conversion.INCIDENT_V:.6g} rf_ac=0 lo_amp=0.4
vdd vdd 0 {{vdd}}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
tran 10p {conversion.STOP:.4g} 0 10p
wrdata transistors.txt v(if_p) v(if_n)
.endc
.end
"""


def main():
    env = spice.environment()
    folder = Path(env["dir"])
    (folder / "transistors.txt").unlink(missing_ok=True)
    spice.run(transistor_deck(env), folder, "transistors", outputs=["transistors.txt"])
    transistors = trim.gain_db(conversion.if_amplitude(folder / "transistors.txt"), conversion.INCIDENT_V)

    setup = model_bench.environment_setup("model", trim_point=False)
    text, devices = model_bench.prepare(setup)
    blocks = model_bench.blocks(setup, text, devices)
    load = model_bench.load(setup, CODE, blocks.m1["m1_id"] / 2)
    predicted = model_bench.incident_gain_db(blocks, load.z_if)

    print(f"transistor_gain_db = {transistors:.4f}")
    print(f"model_gain_db = {predicted:.4f}")
    print(f"code = {CODE}")
    print(f"gain_error_db = {abs(predicted - transistors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model_bench.BenchError, model.ModelError, spice.SimulationError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
