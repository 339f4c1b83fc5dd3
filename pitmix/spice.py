import os
import subprocess
from pathlib import Path

from pitmix import netlist

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def environment():
    """What a command bench gets from signoff; a missing entry is an error, never a default."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))
    return {n[len("SIGNOFF_"):].lower(): os.environ[n] for n in names}


# A command bench gets only the drawn core from signoff, so the macro level, the
# LO routes and the LO buffer's schematic (the netlist make writes, which signoff
# lists as that cell's schematic) are taken from the project.
MACRO = [ROOT / "spice/pitmix.spice", ROOT / "spice/wires.spice", ROOT / "build/xschem/pitmix_lobuf.spice"]


def macro_netlists(env):
    missing = [str(path) for path in MACRO if not path.is_file()]
    if missing:
        raise SimulationError("missing: " + " ".join(missing))
    return MACRO + [Path(env["netlist"])]


# the fixture's nets on the macro's pins, in the order of its subcircuit
DUT_NETS = "rf_in rf_ls lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0".split()


def dut_devices(env):
    """Kit devices of the macro under the fixture's instance xdut."""
    return netlist.flatten(netlist.read(macro_netlists(env)), "pitmix", "xdut", DUT_NETS)


def preamble(env, title, iref=100e-6):
    includes = "\n".join(f".include {path}" for path in macro_netlists(env)[:-1])
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
{includes}
.param iref_nominal={iref:.6g} lg=8.5n
.include {ROOT / 'benches/fixture.spice'}
.option num_threads=1
"""


def run(deck, folder, name, outputs=(), timeout=None):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text((ROOT / "benches/spiceinit").read_text())
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env, timeout=timeout)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low:
            raise SimulationError(f"{path}: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{path} wrote no {output}")
    return text


def corner_header(process, res, cap, temp, vdd):
    """The kit's model includes and .temp and vdd for one corner, from benches/blocks/header.sh."""
    command = ["sh", str(ROOT / "benches/blocks/header.sh"), process, res, cap, f"{temp:g}", f"{vdd:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(result.stderr.strip() or "header.sh failed")
    return result.stdout
