from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nets: list

    def probe(self, quantity):
        return f"@m.{self.path}.m{self.model}[{quantity}]"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if raw.lstrip().startswith(".") else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} inside {current.name}")
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = Subckt(words[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is not None and keyword[0] == "x":
            first_parameter = next((i for i, w in enumerate(words) if "=" in w), len(words))
            positional = words[:first_parameter]
            if len(positional) < 3:
                raise ValueError(f"instance with no nodes: {line!r}")
            current.instances.append(
                Instance(positional[0].lower(), [n.lower() for n in positional[1:-1]], positional[-1].lower()))
    if current is not None:
        raise ValueError(f".subckt {current.name} has no .ends")
    return cells


def read(paths):
    cells = {}
    for path in paths:
        cells.update(parse(Path(path).read_text()))
    return cells


def flatten(cells, top, path, nets):
    """Kit devices under instance `path` of cell `top`, whose ports are on `nets`."""
    cell = cells[top.lower()]
    if len(nets) != len(cell.ports):
        raise ValueError(f"{path}: {top} has {len(cell.ports)} ports, given {len(nets)}")
    local = dict(zip(cell.ports, nets))
    devices = []
    for inst in cell.instances:
        inst_path = f"{path}.{inst.name}"
        inst_nets = [local.get(n, f"{path}.{n}") for n in inst.nodes]
        if inst.cell.startswith(KIT_PREFIX):
            devices.append(Device(inst_path, inst.cell, inst_nets))
        elif inst.cell in cells:
            devices += flatten(cells, inst.cell, inst_path, inst_nets)
        else:
            raise ValueError(f"{inst_path}: no subcircuit {inst.cell}")
    return devices


def mosfets(devices, drain, source, model="sky130_fd_pr__nfet_01v8"):
    """Every finger whose drain and source nets match, the worst-case probe set of a transistor."""
    drains = {drain} if isinstance(drain, str) else set(drain)
    found = []
    for device in devices:
        if device.model != model or len(device.nets) != 4:
            continue
        d, _, s, _ = device.nets
        if s == source and d in drains or d == source and s in drains:
            found.append(device)
    return found


def gate_nets(devices):
    return sorted({device.nets[1] for device in devices})


NFET = KIT_PREFIX + "nfet_01v8"


def _other(device, net):
    d, _, s, _ = device.nets
    return s if d == net else d


def find_stack(devices, rf_ls, if_p, if_n):
    """TAIL and every finger of M1, M2 and M3, found by their connections.

    M2 and M3 are the n-channel devices with a drain on IF_P or IF_N whose other
    side is one common net, TAIL; M1 runs from TAIL to RF_LS.
    """
    switches = [d for d in devices if d.model == NFET and len(d.nets) == 4 and if_p in (d.nets[0], d.nets[2])]
    tails = {_other(d, if_p) for d in switches}
    if len(tails) != 1:
        raise ValueError(f"the devices on {if_p} reach {len(tails)} nets, not one TAIL: {sorted(tails)}")
    tail = tails.pop()
    found = {"m1": mosfets(devices, tail, rf_ls), "m2": mosfets(devices, if_p, tail),
             "m3": mosfets(devices, if_n, tail)}
    for name, fingers in found.items():
        if not fingers:
            raise ValueError(f"no {name} finger found by its nets")
    return tail, found


def trim_switches(devices, ground):
    """The load's shunt switches: n-channel devices whose body is not on ground."""
    found = [d for d in devices if d.model == NFET and len(d.nets) == 4 and d.nets[3] != ground]
    if not found:
        raise ValueError("no n-channel device with its body off ground, so no trim switch")
    return found


def gate_net(devices, what):
    """The one gate net of a transistor's fingers."""
    nets = gate_nets(devices)
    if len(nets) != 1:
        raise ValueError(f"{what}: {len(nets)} nets, not one: {nets}")
    return nets[0]
