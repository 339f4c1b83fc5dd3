import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pitmix import measure, model, netlist, spice, trim

F_RF = 2.45e9
F_LO = 2.43e9
F_IF = 20e6
F_NOISE = 1e6
F_BUFFER_PROBE = 3e6
# noise spectra at five points a decade, 1 MHz among them
SPECTRUM = "dec 5 1e5 1e8"
LG = 8.5e-9
LS = 0.9e-9
Q_INDUCTOR = 10
LO_AMP = 0.4
IREF = 100e-6
TONE_SPACING = 1e6

# transients: the LO settles for SETTLE, then LO_PERIODS whole periods give the
# switch conductances; the noise transfer adds one whole period of F_NOISE
SETTLE = 10e-9
# the LO and the RF share a period of 100 ns, two IF periods
IF_PERIODS = 2
LO_PERIODS = 4
SHORT_STOP = SETTLE + IF_PERIODS / F_IF + 0.5e-9
LONG_STOP = SETTLE + 1 / F_NOISE + 0.5e-9
GATE_PROBE = 2e-3
TAIL_RF = 100e-6
BUFFER_PROBE = 5e-3
SAMPLES_PER_PERIOD = 2000

# sweep half-widths about the operating point
GATE_SWEEP = 0.05
PAIR_SWEEP = 1.2
STAGE_LEVELS = 9
# the pair's conversion of one tone at TAIL: 100 uA and M1's RF current at these incident
# levels, where the fit of the third and fifth order holds (doc/model.rst)
COMPRESSION_DBM = (-38, -32, -26)

R_LG = 2 * math.pi * F_RF * LG / Q_INDUCTOR
R_LS = 2 * math.pi * F_RF * LS / Q_INDUCTOR


class BenchError(RuntimeError):
    pass


# the drawn core's wiring

CORE_BLOCKS = ("pitmix_gm", "pitmix_pair", "pitmix_load", "pitmix_bias")
CORE_LEVEL = spice.ROOT / "spice/pitmix_core.spice"


@dataclass
class Wiring:
    inside: dict          # cell -> [(net, net, farads)] in the cell's own net names
    top: list             # [(net, net, farads)] between nets of the core level
    left_out: float       # farads between nets of two different blocks


def wiring(text):
    """The wiring capacitances of the extracted pitmix_core, placed on the leaf cells' nets.

    The extraction is flat, so a net inside block xNAME is xNAME_NET. A capacitor
    between a block's inner net and a net of its own ports goes inside that block,
    and one between two core-level nets goes on the bench's nets of those names.
    The rest (two blocks' inner nets, nets that the schematic does not have) is
    counted in left_out.
    """
    cells = netlist.parse(text)
    core = cells.get("pitmix_core")
    if core is None:
        raise BenchError("the netlist holds no pitmix_core, whose extraction gives the wiring")
    level = netlist.parse(CORE_LEVEL.read_text())["pitmix_core"]
    top_nets = set(level.ports) | {n for inst in level.instances for n in inst.nodes}
    owners = {}
    for inst in level.instances:
        if inst.cell not in cells:
            raise BenchError(f"no subcircuit {inst.cell} in the cell netlists")
        block = cells[inst.cell]
        inner = {n for i in block.instances for n in i.nodes} - set(block.ports)
        for net in inner:
            owners[f"{inst.name}_{net}"] = (inst, net)

    capacitors = []
    for line in _subckt_lines(text, "pitmix_core")[1:-1]:
        words = line.split()
        if words[0][0].lower() == "c":
            try:
                capacitors.append((words[1].lower(), words[2].lower(), float(words[3])))
            except (IndexError, ValueError):
                raise BenchError(f"unparsed capacitor line {line!r}") from None
    if not capacitors:
        raise BenchError("the pitmix_core netlist holds no wiring capacitance; it must be the extraction")

    result = Wiring(inside={inst.cell: [] for inst in level.instances}, top=[], left_out=0.0)
    for a, b, farads in capacitors:
        # nets that only the layout has, such as the joint of a resistor drawn in two pieces
        if any(n not in top_nets and n not in owners for n in (a, b)):
            result.left_out += farads
            continue
        if a in top_nets and b in top_nets:
            result.top.append((a, b, farads))
            continue
        inst = next(owners[n][0] for n in (a, b) if n in owners)
        local = []
        for net in (a, b):
            if net in owners and owners[net][0] is inst:
                local.append(owners[net][1])
            elif net in top_nets and net in inst.nodes:
                local.append(cells[inst.cell].ports[inst.nodes.index(net)])
        if len(local) == 2:
            result.inside[inst.cell].append((local[0], local[1], farads))
        else:
            result.left_out += farads
    return result


def _capacitors(caps, prefix, rename=lambda n: n):
    return [f"{prefix}{k} {rename(a)} {rename(b)} {farads:.6g}" for k, (a, b, farads) in enumerate(caps)]


def drawn_variants(text, wires):
    """The core's leaf cells with their share of the drawn wiring, named CELL_drawn."""
    out = []
    for cell in CORE_BLOCKS:
        lines = _subckt_lines(text, cell)
        head = lines[0].split()
        head[1] = f"{cell}_drawn"
        out += [" ".join(head)] + lines[1:-1] + _capacitors(wires.inside.get(cell, []), "cwire") + [lines[-1]]
    return "\n".join(out) + "\n"


def top_wiring(wires, nets):
    """Core-level wiring between the given bench nets, VSS on the bench's ground."""
    rename = {"vss": "0"}
    chosen = [(a, b, f) for a, b, f in wires.top if rename.get(a, a) in nets and rename.get(b, b) in nets]
    return "\n".join(_capacitors(chosen, "cwire_top", lambda n: rename.get(n, n))) + "\n"


# probe variants of the pair and the buffer

def _subckt_lines(text, name):
    lines = netlist.logical_lines(text)
    start = next((i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {name} ")), None)
    if start is None:
        raise BenchError(f"no subcircuit {name} in the cell netlists")
    stop = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:stop + 1]


def _is_mos(words):
    return any(w.lower().startswith("sky130_fd_pr__") and "fet" in w.lower() for w in words)


def probe_variants(text, pair_name="pitmix_pair"):
    """pitmix_pair_probe and pitmix_lobuf_probe: the cells with a series source point.

    The pair's switch gates and the buffer's first-stage gates come out as extra
    ports, so that a bench can put a source in series with them.
    """
    pair = _subckt_lines(text, pair_name)
    ports = [w.lower() for w in pair[0].split()[2:]]
    gates = {}
    body = []
    for line in pair[1:]:
        words = line.split()
        if _is_mos(words) and words[3].lower() == "tail" and words[1].lower() in ("if_p", "if_n"):
            side = "p" if words[1].lower() == "if_p" else "n"
            gates[side] = words[2].lower()
            words[2] = f"gate_{side}_device"
        body.append(" ".join(words))
    if set(gates) != {"p", "n"}:
        raise BenchError("the pair's switches were not found by their drains and source")
    out = [f".subckt pitmix_pair_probe {' '.join(ports)} {gates['p']} gate_p_device {gates['n']} gate_n_device"] + body

    buffer = _subckt_lines(text, "pitmix_lobuf")
    ports = [w.lower() for w in buffer[0].split()[2:]]
    found = {"p": 0, "n": 0}
    body = []
    for line in buffer[1:]:
        words = line.split()
        if _is_mos(words) and words[2].lower() in ("in1_p", "in1_n"):
            side = words[2][-1].lower()
            found[side] += 1
            words[2] = f"stage1_{side}"
        body.append(" ".join(words))
    if not all(found.values()):
        raise BenchError("the buffer's first stages (gates on IN1_P and IN1_N) were not found")
    out += [f".subckt pitmix_lobuf_probe {' '.join(ports)} in1_p stage1_p in1_n stage1_n"] + body
    return "\n".join(out) + "\n", gates


def device_names(text):
    """M1 in pitmix_gm and the two switches in pitmix_pair, by their nets."""
    cells = netlist.parse(text)
    def find(cell, drain, source):
        for inst in cells[cell].instances:
            if inst.cell.endswith("nfet_01v8") and inst.nodes[0] == drain and inst.nodes[2] == source:
                return inst.name, inst.cell
        raise BenchError(f"no nfet from {drain} to {source} in {cell}")
    return {"m1": ("xgm",) + find("pitmix_gm", "tail", "rf_ls"),
            "m2": ("xpair",) + find("pitmix_pair", "if_p", "tail"),
            "m3": ("xpair",) + find("pitmix_pair", "if_n", "tail")}


def device_line(text, cell, name):
    for line in _subckt_lines(text, cell):
        if line.split()[0].lower() == name:
            return line
    raise BenchError(f"no device {name} in {cell}")


def probe(devices, key, quantity):
    instance, name, model_name = devices[key]
    return f"@m.{instance}.{name}.m{model_name}[{quantity}]"


# decks

@dataclass
class Setup:
    header: str
    netlist: str
    folder: Path
    temp: float
    vdd: float
    trim_point: bool = False
    wires: Wiring = None


def _bits():
    return """.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
vt0 t0 0 {bit0*vdd}
vt1 t1 0 {bit1*vdd}
vt2 t2 0 {bit2*vdd}
vt3 t3 0 {bit3*vdd}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
"""


def _preamble(setup, title, sparse=False):
    text = f"""pitmix model: {title}
.include {setup.header}
.include {setup.netlist}
.include {setup.folder / 'variants.spice'}
.include {spice.ROOT / 'spice/wires.spice'}
.option num_threads=1
"""
    if sparse:
        text += "* KLU breaks .noise\n.option sparse\n"
    if setup.trim_point:
        text += ".temp 27\n.param vdd=1.8\n"
    return text


CELL_NETS = {"rf_in", "rf_ls", "tail", "vg", "vlo", "lob_p", "lob_n", "if_p", "if_n", "iref", "vdd", "0",
             "trim0", "trim1", "trim2", "trim3"}


def cell(wires, code, lo_amp=0.0, gate_probe=0.0, buffer_probe=0.0, gate_ac=0, buffer_ac=0, tail_rf=0.0):
    """The leaf cells joined as the macro with the core's wiring, on the board: source, Lg and Ls, LO, IREF, 1 pF loads."""
    return f""".param code={code}
vdd vdd 0 {{vdd}}
vrf rf_src 0 dc 0
rrf rf_src rf_a 50
llg rf_a rf_b {LG}
rlg rf_b rf_in {R_LG:.6g}
lls rf_ls ls_b {LS}
rls ls_b 0 {R_LS:.6g}
vlop lo_p_src 0 dc 0 sin(0 {lo_amp} {F_LO} 0 0 0)
vlon lo_n_src 0 dc 0 sin(0 {lo_amp} {F_LO} 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
iref 0 iref {IREF}
rref iref 0 1meg
{_bits()}cifp if_p 0 1p
cifn if_n 0 1p
itail 0 tail dc 0 sin(0 {tail_rf:.6g} {F_RF})

xbias iref vg vlo vdd 0 pitmix_bias_drawn
xgm rf_in rf_ls tail vg 0 pitmix_gm_drawn
xpair tail lob_p lob_n vlo pair_p pair_n 0 gp gp_device gn gn_device pitmix_pair_probe
vgatep gp_device gp dc 0 ac {gate_ac} sin(0 {gate_probe} {F_NOISE})
vgaten gn_device gn dc 0
vmeterp pair_p if_p 0
vmetern pair_n if_n 0
xload if_p if_n trim0 trim1 trim2 trim3 vdd 0 pitmix_load_drawn
xlobuf lo_p lo_n lob_p lob_n vdd 0 in1_p stage1_p in1_n stage1_n pitmix_lobuf_probe
vbufp stage1_p in1_p dc 0 ac {buffer_ac} sin(0 {buffer_probe} {F_BUFFER_PROBE})
vbufn stage1_n in1_n dc 0
xwires lob_p lob_n 0 pitmix_wires
""" + top_wiring(wires, CELL_NETS)


def rest_deck(setup, devices):
    """Operating point at the LO crossing (LO sources at rest) and the TAIL admittance at the RF."""
    lets = []
    for key in ("m1", "m2", "m3"):
        for q in ("id", "gm", "gmbs", "gds", "vgs", "vds", "vbs", "vdsat", "cgs", "cgso", "cgd", "cgdo"):
            lets.append(f"let {key}_{q} = {probe(devices, key, q)}")
    echoes = [l.split()[1] for l in lets] + ["v_tail", "v_vg", "v_vlo", "v_if_p", "v_if_n", "v_gp", "v_gn"]
    deck = _preamble(setup, "operating point at the LO crossing") + cell(setup.wires, 7) + f"""
.control
op
{chr(10).join(lets)}
let v_tail = v(tail)
let v_vg = v(vg)
let v_vlo = v(vlo)
let v_if_p = v(if_p)
let v_if_n = v(if_n)
let v_gp = v(gp)
let v_gn = v(gn)
{chr(10).join(f'echo "{name} = $&{name}"' for name in echoes)}
.endc
.end
"""
    return deck, echoes


def gm_deck(setup, devices, vg, vtail):
    """The gm block alone at the mean TAIL of the running LO: M1, Ct, C1 and R_A, M1's curvature."""
    lets = [f"let m1_{q} = {probe(devices, 'm1', q)}"
            for q in ("id", "gm", "gmbs", "gds", "cgs", "cgso", "cgd", "cgdo", "cgb", "cgbo", "vdsat", "vgs", "vds", "vbs")]
    echoes = "\n".join(f'echo "{l.split()[1]} = $&{l.split()[1]}"' for l in lets)
    return _preamble(setup, "gm block") + f"""
vvg vg 0 dc {vg:.6f}
vtl tail 0 dc {vtail:.6f}
vls rf_ls 0 dc 0
vin rf_in 0 dc 0 ac 1
xgm rf_in rf_ls tail vg 0 pitmix_gm_drawn

.control
set wr_singlescale
set wr_vecnames
op
{chr(10).join(lets)}
{echoes}
ac lin 1 {F_RF} {F_RF}
let current = -i(vin)
let y_gate = current / v(xgm.g1)
let z_c1 = (1 - v(xgm.g1)) / current
let y_gate_re = real(y_gate)
let y_gate_im = imag(y_gate)
let z_c1_re = real(z_c1)
let z_c1_im = imag(z_c1)
echo "y_gate_re = $&y_gate_re"
echo "y_gate_im = $&y_gate_im"
echo "z_c1_re = $&z_c1_re"
echo "z_c1_im = $&z_c1_im"
dc vvg {vg - GATE_SWEEP:.6f} {vg + GATE_SWEEP:.6f} 0.001
let drain = -i(vtl)
wrdata gate_sweep.txt drain
.endc
.end
"""


def load_deck(setup, code, side_current):
    """The load block at a code with its DC current: IF impedance and noise."""
    return _preamble(setup, f"load block at code {code}") + f""".param code={code}
vdd vdd 0 {{vdd}}
{_bits()}cifp if_p 0 1p
cifn if_n 0 1p
isinkp if_p 0 dc {side_current:.6g}
isinkn if_n 0 dc {side_current:.6g}
idiff if_n if_p dc 0 ac 1
xload if_p if_n trim0 trim1 trim2 trim3 vdd 0 pitmix_load_drawn
{top_wiring(setup.wires, {"if_p", "if_n", "vdd", "0"})}
.control
set wr_singlescale
set wr_vecnames
op
let cm = (v(if_p) + v(if_n)) / 2
echo "if_cm_v = $&cm"
ac lin 1 {F_IF} {F_IF}
let z = v(if_p) - v(if_n)
let z_re = real(z)
let z_im = imag(z)
echo "z_if_re = $&z_re"
echo "z_if_im = $&z_im"
ac {SPECTRUM}
let z = v(if_p) - v(if_n)
wrdata load_ac.txt z
noise v(if_p, if_n) idiff {SPECTRUM}
setplot previous
wrdata load_noise.txt onoise_spectrum
.endc
.end
"""


def compression_deck(setup, tail_rf):
    """The pair, load and buffer with the LO running, converting an RF current at TAIL.

    Four of these, from 100 uA to M1's current at -26 dBm, give the third order of the
    pair and its output. At reltol 1e-5 the simulator's error stays well below the
    0.01 dB that the pair compresses at the lowest of the three large levels.
    """
    return _preamble(setup, "pair compression") + cell(setup.wires, 7, lo_amp=LO_AMP, tail_rf=tail_rf) + f"""
.option reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
save i(vmeterp) i(vmetern)
tran 10p {SHORT_STOP:.6g} 0 10p
wrdata compression.txt i(vmeterp) i(vmetern)
.endc
.end
"""


def lo_deck(setup, devices, long):
    """The cell with the LO running and no RF: switch conductances, gate waveform, noise transfers."""
    saves = ["v(gp_device)", "v(gn_device)", "v(if_p)", "v(if_n)", "v(tail)", "i(vmeterp)", "i(vmetern)"]
    saves += [probe(devices, key, q) for key in ("m2", "m3") for q in ("gm", "gmbs", "gds")]
    stop = LONG_STOP if long else SHORT_STOP
    probes = dict(gate_probe=GATE_PROBE, buffer_probe=BUFFER_PROBE) if long else {}
    return _preamble(setup, "LO running") + cell(setup.wires, 7, lo_amp=LO_AMP, tail_rf=TAIL_RF, **probes) + f"""
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
tran 10p {stop:.6g} 0 10p
wrdata lo.txt {' '.join(saves)}
.endc
.end
"""


def pair_deck(setup, devices, op, tail_current):
    """The pair alone, its gates set apart by a swept voltage about VLO, M1's current in TAIL."""
    saves = [probe(devices, key, q) for key in ("m2", "m3") for q in ("gm", "gmbs", "gds")]
    vlo, vif = op["v_vlo"], (op["v_if_p"] + op["v_if_n"]) / 2
    return _preamble(setup, "switch pair against its gate voltage") + f"""
vsweep sweep 0 dc 0
bgatep gp_device 0 v={vlo:.6f} + v(sweep) / 2
bgaten gn_device 0 v={vlo:.6f} - v(sweep) / 2
vlo vlo 0 dc {vlo:.6f}
vlobp lob_p 0 dc 0.9
vlobn lob_n 0 dc 0.9
itail tail 0 dc {tail_current:.6g}
vdrainp if_p 0 dc {vif:.6f}
vdrainn if_n 0 dc {vif:.6f}
xpair tail lob_p lob_n vlo if_p if_n 0 gp gp_device gn gn_device pitmix_pair_probe

.control
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
dc vsweep -{PAIR_SWEEP} {PAIR_SWEEP} 0.002
wrdata pair_sweep.txt {' '.join(saves)}
.endc
.end
"""


def stage_deck(setup, devices, op, vg, levels):
    """M1 under the pair, its gate swept, at several differential switch-gate voltages.

    M1's drain sits on TAIL, whose voltage follows the LO, so its curvature is taken
    with the real pair above it at each gate level, the IF held at its common mode.
    """
    vlo, vif = op["v_vlo"], (op["v_if_p"] + op["v_if_n"]) / 2
    runs = "".join(f"""alterparam gate_level={level:.6f}
reset
dc vvg {vg - GATE_SWEEP:.6f} {vg + GATE_SWEEP:.6f} 0.001
let drain = -(i(vdrainp) + i(vdrainn))
wrdata stage_{k}.txt drain
""" for k, level in enumerate(levels))
    return _preamble(setup, "M1 under the pair against the gate level") + f"""
.param gate_level=0
vvg vg 0 dc {vg:.6f}
vls rf_ls 0 dc 0
vin rf_in 0 dc 0
xgm rf_in rf_ls tail vg 0 pitmix_gm_drawn
vgatep gp_device 0 dc {{{vlo:.6f} + gate_level / 2}}
vgaten gn_device 0 dc {{{vlo:.6f} - gate_level / 2}}
vlo vlo 0 dc {vlo:.6f}
vlobp lob_p 0 dc 0.9
vlobn lob_n 0 dc 0.9
vdrainp if_p 0 dc {vif:.6f}
vdrainn if_n 0 dc {vif:.6f}
xpair tail lob_p lob_n vlo if_p if_n 0 gp gp_device gn gn_device pitmix_pair_probe

.control
set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""


def noise_deck(setup, output, source, title, name):
    """.noise at the IF of the noise figure with every stage at its LO crossing bias."""
    ac = dict(gate_ac=1) if source == "vgatep" else dict(buffer_ac=1)
    text = _preamble(setup, title, sparse=True) + cell(setup.wires, 7, **ac)
    if source == "vgatep":
        # the buffer's own noise reaches the gates as timing, counted through its probe,
        # so here its outputs rest on quiet sources and only Rb and VLO remain
        text = text.replace("xlobuf lo_p", "vlobp lob_p 0 dc 0.9\nvlobn lob_n 0 dc 0.9\n* xlobuf lo_p")
        text = text.replace("vbufp stage1_p", "* vbufp stage1_p").replace("vbufn stage1_n", "* vbufn stage1_n")
    return text + f"""
.control
set wr_singlescale
set wr_vecnames
op
noise {output} {source} {SPECTRUM}
setplot previous
wrdata {name}.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def devices_deck(setup, text, devices, op):
    """M1 and one switch alone at their operating points, each drain current sensed without noise."""
    lines = []
    for key in ("m1", "m2"):
        instance, name, _ = devices[key]
        cell_name = "pitmix_gm" if key == "m1" else "pitmix_pair"
        words = device_line(text, cell_name, name).split()
        vgs, vds, vbs = op[f"{key}_vgs"], op[f"{key}_vds"], op[f"{key}_vbs"]
        # source at 0.5 V keeps every bias positive
        vs = 0.5
        words[0] = f"x{key}"
        words[1:5] = [f"{key}_d", f"{key}_g", f"{key}_s", f"{key}_b"]
        lines += [
            f"vs_{key} {key}_s 0 {vs}",
            f"vb_{key} {key}_b 0 {vs + vbs:.6f}",
            f"vg_{key} {key}_g 0 dc {vs + vgs:.6f} ac 1",
            f"vd_{key} {key}_supply 0 {vs + vds:.6f}",
            f"vsense_{key} {key}_supply {key}_d 0",
            f"hsense_{key} {key}_out 0 vsense_{key} 1",
            " ".join(words),
        ]
    runs = []
    for key in ("m1", "m2"):
        runs.append(f"""noise v({key}_out) vg_{key} lin 2 {F_RF} {2 * F_RF}
setplot previous
let density = onoise_spectrum[0]
echo "{key}_noise_rf = $&density"
""")
    runs.append(f"""noise v(m2_out) vg_m2 {SPECTRUM}
setplot previous
wrdata switch_noise.txt onoise_spectrum
""")
    return _preamble(setup, "device noise", sparse=True) + "\n".join(lines) + f"""

.control
set wr_singlescale
set wr_vecnames
op
{''.join(runs)}.endc
.end
"""


def front_noise_deck(setup, op):
    """The gm block behind its source and inductors, noise of the current into TAIL at the RF."""
    return _preamble(setup, "front-end noise", sparse=True) + f"""
vvg vg 0 dc {op['v_vg']:.6f}
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_a 50
llg rf_a rf_b {LG}
rlg rf_b rf_in {R_LG:.6g}
lls rf_ls ls_b {LS}
rls ls_b 0 {R_LS:.6g}
vtl supply 0 dc {op['v_tail']:.6f}
vsense supply tail 0
hsense out 0 vsense 1
xgm rf_in rf_ls tail vg 0 pitmix_gm_drawn

.control
op
noise v(out) vrf lin 2 {F_RF} {2 * F_RF} 1
setplot previous
let total = onoise_spectrum[0]
let source = onoise_rrf
let f_front = (total / source[0])^2
echo "f_front = $&f_front"
.endc
.end
"""


# reading the runs

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


def figures(log, names):
    """The last value printed under each name; a missing or garbled one fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure line {line.strip()!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError("the run printed no " + " ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} = {value}")
    return found


def run(setup, deck, name, names, outputs=()):
    log = spice.run(deck, setup.folder, name, outputs=outputs)
    return figures(log, names)


def polynomial(x, y, degree, about):
    """Taylor coefficients about x = about, from a least-squares fit."""
    coefficients = np.polynomial.polynomial.polyfit(np.asarray(x) - about, y, degree)
    return coefficients


def uniform(t, v, start, periods, period):
    """v resampled at SAMPLES_PER_PERIOD even points a period over whole periods from start."""
    count = SAMPLES_PER_PERIOD * periods
    grid = start + np.arange(count) * period / SAMPLES_PER_PERIOD
    if grid[-1] > t[-1] or start < t[0]:
        raise BenchError("the transient is shorter than its window")
    return np.interp(grid, t, v)


# the model at one supply and temperature

@dataclass
class Blocks:
    op: dict
    m1: dict
    network: model.InputNetwork
    device: model.Nonlinearity
    cgs: float
    gds0: float
    g_pair: float
    g_split: float
    output_conductance: float
    lo_amplitude: float
    lo_slope: float
    lo_min: float
    mean_g: float
    lo: dict
    wave: np.ndarray
    split: np.ndarray


def blocks(setup, text, devices):
    deck, names = rest_deck(setup, devices)
    op = run(setup, deck, "rest", names)

    # the pair with the LO running converts a small RF current at TAIL, over two IF periods
    run(setup, lo_deck(setup, devices, long=False), "lo", [], outputs=["lo.txt"])
    data = measure.read_wrdata(setup.folder / "lo.txt")
    t = data["time"]
    carried = data["i(vmeterp)"] - data["i(vmetern)"]
    g_pair = abs(measure.tone(t, carried, F_IF, SETTLE, IF_PERIODS)) / TAIL_RF
    mean_tail = measure.mean(t, data["v(tail)"], SETTLE, SETTLE + IF_PERIODS / F_IF)

    # M1 at the mean TAIL of the running LO
    m1 = run(setup, gm_deck(setup, devices, op["v_vg"], mean_tail), "gm",
             ["m1_id", "m1_gm", "m1_gmbs", "m1_gds", "m1_cgs", "m1_cgso", "m1_cgd", "m1_cgdo", "m1_cgb",
              "m1_cgbo", "m1_vdsat", "m1_vgs", "m1_vds", "m1_vbs", "y_gate_re", "y_gate_im", "z_c1_re", "z_c1_im"],
             outputs=["gate_sweep.txt"])
    m1["v_tail"] = mean_tail
    omega = 2 * math.pi * F_RF
    # the AC run grounds RF_LS, so its gate capacitance holds the gate-drain and
    # gate-bulk parts too; in the stage these go to AC ground, not to the source
    c_gg = -m1["m1_cgd"] + m1["m1_cgdo"] - m1["m1_cgb"] + m1["m1_cgbo"]
    network = model.InputNetwork(rs=model.RS, lg=LG, r_lg=R_LG, c1=-1 / (omega * m1["z_c1_im"]),
                                 r_c1=m1["z_c1_re"], ra=1 / m1["y_gate_re"], ct=m1["y_gate_im"] / omega - c_gg,
                                 ls=LS, r_ls=R_LS, c_gg=c_gg)
    sweep = measure.read_wrdata(setup.folder / "gate_sweep.txt")
    coefficients = polynomial(sweep["v-sweep"], sweep["drain"], 5, op["v_vg"])
    device = model.Nonlinearity(g1=coefficients[1], g2=coefficients[2], g3=coefficients[3])


    # the pair's conductances against its gate voltage, on the simulated gate waveform
    period = 1 / F_LO
    run(setup, pair_deck(setup, devices, op, m1["m1_id"]), "pair", [], outputs=["pair_sweep.txt"])
    table = measure.read_wrdata(setup.folder / "pair_sweep.txt")
    gate = data["v(gp_device)"] - data["v(gn_device)"]
    wave = uniform(t, gate, SETTLE, LO_PERIODS, period)
    if wave.max() > PAIR_SWEEP or wave.min() < -PAIR_SWEEP:
        raise BenchError(f"the gate swing {wave.max():.3f} V runs past the pair sweep")
    g = {(key, q): np.interp(wave, table["v-sweep"], table[probe(devices, key, q).lower()])
         for key in ("m2", "m3") for q in ("gm", "gmbs", "gds")}
    source_p = g["m2", "gm"] + g["m2", "gmbs"]
    source_n = g["m3", "gm"] + g["m3", "gmbs"]
    g_split = model.commutation_gain(source_p + g["m2", "gds"], source_n + g["m3", "gds"], 0.0, LO_PERIODS)
    mean_g = float(np.mean(model.pair_transconductance_eq_3_6(g["m2", "gm"], g["m3", "gm"])))

    window = (t >= SETTLE) & (t <= SETTLE + LO_PERIODS * period)
    lo_amplitude = (gate[window].max() - gate[window].min()) / 2
    _, slopes, _ = measure.crossings(t[window], gate[window])
    if len(slopes) < 2 * LO_PERIODS - 1:
        raise BenchError(f"the switch gates cross {len(slopes)} times in {LO_PERIODS} LO periods")
    lo_slope = float(np.min(np.abs(slopes)))

    output_conductance = float(np.mean(model.pair_output_conductance(
        source_p, g["m2", "gds"], source_n, g["m3", "gds"], m1["m1_gds"])))
    i_b = m1["m1_id"]
    k3 = op["m2_gm"] ** 2 / (2 * op["m1_id"])
    return Blocks(op=op, m1=m1, network=network, device=device,
                  cgs=-m1["m1_cgs"] + m1["m1_cgso"], gds0=m1["m1_gm"] + m1["m1_gmbs"] + m1["m1_gds"],
                  g_pair=g_pair, g_split=g_split, output_conductance=output_conductance,
                  lo_amplitude=lo_amplitude, lo_slope=lo_slope, lo_min=model.v_lo_min_eq_3_20(i_b, k3),
                  mean_g=mean_g, lo=data, wave=wave,
                  split=(source_p + g["m2", "gds"] - source_n - g["m3", "gds"])
                  / (source_p + g["m2", "gds"] + source_n + g["m3", "gds"]))


@dataclass
class Load:
    z_if: complex
    frequency: np.ndarray
    z: np.ndarray
    noise: np.ndarray
    cm: float


def load(setup, code, side_current):
    name = f"load_{code}"
    folder = setup.folder
    values = run(setup, load_deck(setup, code, side_current), name, ["z_if_re", "z_if_im", "if_cm_v"],
                 outputs=["load_ac.txt", "load_noise.txt"])
    ac = measure.read_wrdata(folder / "load_ac.txt")
    noise = measure.read_wrdata(folder / "load_noise.txt")
    if not np.allclose(ac["frequency"].real, noise["frequency"]):
        raise BenchError("the load's AC and noise runs are on different frequencies")
    return Load(z_if=complex(values["z_if_re"], values["z_if_im"]) / 2, frequency=noise["frequency"],
                z=ac["z"] / 2, noise=noise["onoise_spectrum"] ** 2,
                cm=values["if_cm_v"])


def side_impedance(z_load, output_conductance):
    """Load per side with the switches' mean output conductance across it, as the IF noise sources see it."""
    return 1 / (1 / z_load + output_conductance)


def open_circuit_gain(b, z_load):
    """Eq. 3.2 with the load alone: G_Par is read with the load in place, so it
    already holds the current that the pair's output conductance takes back."""
    g_m1 = model.transconductance_eq_2_4(b.network, b.device.g1, 2 * math.pi * F_RF)
    return model.conversion_gain_eq_3_2(g_m1, b.g_pair, z_load)


def incident_gain_db(b, z_load):
    return model.db20(model.incident_gain(open_circuit_gain(b, z_load)))


def model_trim_code(setup, text, devices):
    """The trim procedure on the model's gains at the two read codes, at 1.8 V and 27 C."""
    b = blocks(setup, text, devices)
    side = b.m1["m1_id"] / 2
    readings = {}
    for code in trim.READ_CODES:
        z = load(setup, code, side).z_if
        readings[code] = model.incident_gain(open_circuit_gain(b, z)) * INCIDENT_V
    code, _, _ = trim.choose_code(readings, INCIDENT_V, trim.TARGET_GAIN_DB)
    return code, readings


INCIDENT_V = math.sqrt(2 * 50 * 1e-7)


def transfer(lo, frequency, amplitude):
    t = lo["time"]
    diff = lo["v(if_p)"] - lo["v(if_n)"]
    return abs(measure.tone(t, diff, frequency, SETTLE, round(frequency / F_NOISE))) / amplitude


def run_apart(setup, deck, name, outputs):
    """One run in a folder of its own, so that runs of one bench can go side by side."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(deck, folder, name, outputs=outputs)
    return folder


def noise_transfers(setup, devices):
    """The long LO transient with the two probe sources: the transfers from a switch
    gate and from the buffer's first stage to the IF, over one period of 1 MHz."""
    folder = run_apart(setup, lo_deck(setup, devices, long=True), "lo_long", ["lo.txt"])
    lo = measure.read_wrdata(folder / "lo.txt")
    return transfer(lo, F_NOISE, GATE_PROBE), transfer(lo, F_BUFFER_PROBE, BUFFER_PROBE)


def compression_tone(setup, k, current):
    """The pair's conversion of one tone of this current at TAIL, as a phasor at the IF."""
    folder = run_apart(setup, compression_deck(setup, current), f"compression_{k}", ["compression.txt"])
    data = measure.read_wrdata(folder / "compression.txt")
    carried = data["i(vmeterp)"] - data["i(vmetern)"]
    return measure.tone(data["time"], carried, F_IF, SETTLE, IF_PERIODS)


def environment_setup(folder_name, trim_point):
    env = spice.environment()
    folder = Path(env["dir"]) / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(header=env["header"], netlist=env["netlist"], folder=folder,
                 temp=27.0 if trim_point else float(env["temp"]),
                 vdd=1.8 if trim_point else float(env["vdd"]), trim_point=trim_point)


def prepare(setup):
    text = Path(setup.netlist).read_text()
    setup.wires = wiring(text)
    drawn = drawn_variants(text, setup.wires)
    probes, _ = probe_variants(text + drawn, "pitmix_pair_drawn")
    (setup.folder / "variants.spice").write_text(drawn + probes)
    return text, device_names(text)


def main():
    # trim at 1.8 V and 27 C on the model, as the tester would on the part
    trim_setup = environment_setup("trim_point", trim_point=True)
    text, devices = prepare(trim_setup)
    code, readings = model_trim_code(trim_setup, text, devices)
    for c, a in readings.items():
        print(f"trim_reading_c{c}_db = {trim.gain_db(a, INCIDENT_V):.4f}")
    print(f"trim_code = {code}")

    setup = environment_setup("corner", trim_point=False)
    prepare(setup)
    b = blocks(setup, text, devices)
    # the 1 us transient for the noise transfers runs beside the rest of the corner
    with ThreadPoolExecutor(max_workers=1) as background:
        corner_figures(setup, text, devices, b, code, background.submit(noise_transfers, setup, devices))


def corner_figures(setup, text, devices, b, code, transfers):
    temp_k = 273.15 + setup.temp
    temp_ratio = temp_k / model.T0
    side = b.m1["m1_id"] / 2
    loads = {c: load(setup, c, side) for c in sorted({code, 7})}
    gain_oc_if = open_circuit_gain(b, loads[code].z_if)

    # device noise
    noise = run(setup, devices_deck(setup, text, devices, {**b.op, **b.m1}), "devices",
                ["m1_noise_rf", "m2_noise_rf"], outputs=["switch_noise.txt"])
    gamma_m1 = model.thermal_gamma(noise["m1_noise_rf"] ** 2, b.gds0, temp_k)
    g0_switch = b.op["m2_gm"] + b.op["m2_gmbs"] + b.op["m2_gds"]
    gamma_switch = model.thermal_gamma(noise["m2_noise_rf"] ** 2, g0_switch, temp_k)
    switch = measure.read_wrdata(setup.folder / "switch_noise.txt")
    flicker_gate = np.maximum(switch["onoise_spectrum"] ** 2 - noise["m2_noise_rf"] ** 2, 0.0) / b.op["m2_gm"] ** 2

    # front end
    omega = 2 * math.pi * F_RF
    n = b.network
    f_m1 = model.f_m1_eq_2_20(omega, b.cgs, b.m1["m1_gm"], b.gds0, n.ct, n.rs, R_LG + R_LS, n.rg, LG + LS,
                              gamma_m1, 2 * gamma_m1, temp_ratio)
    f_r = model.f_r_eq_2_33(R_LG + R_LS, n.rg, n.rs, temp_ratio)
    f_ra = model.gate_shunt_noise_factor(n.ra, n.source_branch(omega), n.rs, temp_ratio)
    front = run(setup, front_noise_deck(setup, {**b.op, **b.m1}), "front", ["f_front"])

    # linearity first, while the noise transfers' transient runs
    levels = np.linspace(0, 1.05 * float(np.max(np.abs(b.wave))), STAGE_LEVELS)
    run(setup, stage_deck(setup, devices, b.op, b.op["v_vg"], levels), "stage", [],
        outputs=[f"stage_{k}.txt" for k in range(len(levels))])
    coefficients = []
    for k in range(len(levels)):
        sweep = measure.read_wrdata(setup.folder / f"stage_{k}.txt")
        coefficients.append(polynomial(sweep["v-sweep"], sweep["drain"], 5, b.op["v_vg"])[1:4])
    coefficients = np.array(coefficients)
    at_wave = [np.interp(np.abs(b.wave), levels, coefficients[:, j]) for j in range(3)]
    stage = model.Nonlinearity(*(model.commutated_coefficient(b.split, g, LO_PERIODS) for g in at_wave))
    a_m1 = model.iip3_source_amplitude(n, stage, omega, 2 * math.pi * TONE_SPACING)
    a_m1_alone = model.iip3_source_amplitude(n, b.device, omega, 2 * math.pi * TONE_SPACING)

    # M1's products below and above the tones, 2 f1 - f2 and 2 f2 - f1
    upper = omega + 2 * math.pi * TONE_SPACING
    products = {"low": model.volterra_kernels(n, stage, omega, omega, -upper),
                "high": model.volterra_kernels(n, stage, upper, upper, -omega)}

    # the pair and its output, from its conversion of one tone at TAIL at several levels
    g_m1 = abs(products["low"][0])
    # to six digits, as the decks print them, so that the last bits of g_m1 cannot move
    # the transients' time steps: a change of 1e-16 moved IIP3 by 0.05 dB
    currents = [TAIL_RF] + [float(f"{g_m1 * 2 * math.sqrt(2 * model.RS * 1e-3 * 10 ** (dbm / 10)):.6g}")
                            for dbm in COMPRESSION_DBM]
    with ThreadPoolExecutor(max_workers=len(currents)) as pool:
        responses = list(pool.map(lambda item: compression_tone(setup, *item), enumerate(currents)))
    _, kappa, mu = model.cubic_response(currents, responses)
    a_pair = 1 / math.sqrt(abs(kappa)) / g_m1
    fifth_share = abs(mu) * currents[-1] ** 2 / abs(kappa)
    intercepts = {side: model.cascade_intercept(i1, i3, kappa) for side, (i1, i3) in products.items()}
    a_total = min(intercepts.values())
    i1, i3 = products["low"]
    phase = math.degrees(np.angle(kappa * abs(i1) ** 2 / (0.75 * i3 / i1)))

    # IF terms, differential densities at the IF output against the IF; the two
    # transfers are taken as flat below 20 MHz, where the IF pole is far above
    h_gate, h_buffer = transfers.result()
    run(setup, noise_deck(setup, "v(gp_device, gn_device)", "vgatep", "switch gate noise", "gate_noise"),
        "gate_noise", [], outputs=["gate_noise.txt"])
    run(setup, noise_deck(setup, "v(lob_p, lob_n)", "vbufp", "LO buffer noise", "buffer_noise"),
        "buffer_noise", [], outputs=["buffer_noise.txt"])
    gate = measure.read_wrdata(setup.folder / "gate_noise.txt")
    buffer = measure.read_wrdata(setup.folder / "buffer_noise.txt")
    frequency = loads[code].frequency
    for spectrum in (switch, gate, buffer):
        if not np.allclose(spectrum["frequency"], frequency):
            raise BenchError("the noise runs are on different frequencies")
    z_side = side_impedance(loads[code].z, b.output_conductance)
    gate_psd = gate["onoise_spectrum"] ** 2
    buffer_psd = buffer["inoise_spectrum"] ** 2
    flicker_psd = np.array([model.differential_psd(x, x, 0.0) for x in flicker_gate])
    terms = {
        "switch_thermal": model.switch_noise_eq_3_7(b.mean_g, gamma_switch, temp_k) * np.abs(z_side) ** 2,
        "load": loads[code].noise * np.abs(z_side / loads[code].z) ** 2,
        "switch_flicker": flicker_psd * h_gate ** 2,
        "gate_resistors": gate_psd * h_gate ** 2,
        "lo_buffer": buffer_psd * h_buffer ** 2,
    }
    gain_oc = np.array([open_circuit_gain(b, z) for z in loads[code].z])
    source = 2 * 4 * model.BOLTZMANN * model.T0 * model.RS * gain_oc ** 2
    f_dsb = np.array([model.f_dsb_eq_3_16(f_m1, f_r, f_ra, sum(t[i] for t in terms.values()), gain_oc[i])
                      for i in range(len(frequency))])
    at = int(np.argmin(np.abs(frequency - F_NOISE)))
    if not math.isclose(frequency[at], F_NOISE, rel_tol=1e-6):
        raise BenchError(f"the noise runs hold no point at {F_NOISE:g} Hz")
    with open(setup.folder / "nf_if.txt", "w") as table:
        table.write("# model DSB noise figure against the IF, written by benches/model.py\n")
        table.write("frequency_hz nf_dsb_db " + " ".join(f"f_{k}" for k in terms) + "\n")
        for i, f in enumerate(frequency):
            shares = " ".join(f"{terms[k][i] / source[i]:.4f}" for k in terms)
            table.write(f"{f:.6g} {model.db10(f_dsb[i]):.4f} {shares}\n")
    gain_oc_noise = gain_oc[at]

    print(f"gain_db = {model.db20(model.incident_gain(gain_oc_if)):.4f}")
    print(f"gain_1mhz_db = {model.db20(model.incident_gain(gain_oc_noise)):.4f}")
    print(f"gain_default_db = {incident_gain_db(b, loads[7].z_if):.4f}")
    print(f"nf_dsb_db = {model.db10(f_dsb[at]):.4f}")
    print(f"nf_front_db = {model.db10(f_m1 + f_r - 1 + f_ra):.4f}")
    print(f"f_m1 = {f_m1:.4f}")
    print(f"f_r = {f_r:.4f}")
    print(f"f_gate_resistor = {1 + f_ra:.4f}")
    print(f"f_front_noise = {front['f_front']:.4f}")
    for name, value in terms.items():
        print(f"f_{name} = {value[at] / source[at]:.4f}")
    print(f"gamma_m1 = {gamma_m1:.4f}")
    print(f"gamma_switch = {gamma_switch:.4f}")
    print(f"switch_flicker_gate_nv = {math.sqrt(flicker_gate[at]) * 1e9:.3f}")
    print(f"gate_noise_nv = {math.sqrt(gate_psd[at]) * 1e9:.3f}")
    print(f"buffer_noise_nv = {math.sqrt(buffer_psd[at]) * 1e9:.3f}")
    print(f"gate_transfer = {h_gate:.4f}")
    print(f"buffer_transfer = {h_buffer:.4f}")
    print(f"iip3_dbm = {model.dbm_of_open_circuit_amplitude(a_total):.4f}")
    for side, amplitude in intercepts.items():
        print(f"iip3_{side}_dbm = {model.dbm_of_open_circuit_amplitude(amplitude):.4f}")
    print(f"iip3_m1_dbm = {model.dbm_of_open_circuit_amplitude(a_m1):.4f}")
    print(f"iip3_m1_fixed_drain_dbm = {model.dbm_of_open_circuit_amplitude(a_m1_alone):.4f}")
    print(f"m1_g3_commutated = {stage.g3:.5g}")
    print(f"m1_g3_fixed_drain = {b.device.g3:.5g}")
    print(f"iip3_pair_dbm = {model.dbm_of_open_circuit_amplitude(a_pair):.4f}")
    print(f"pair_fifth_share = {fifth_share:.4f}")
    print(f"pair_against_m1_deg = {phase:.1f}")
    print(f"ct_ff = {n.ct * 1e15:.2f}")
    print(f"cgs_ff = {b.cgs * 1e15:.2f}")
    print(f"m1_gm_ms = {b.device.g1 * 1e3:.3f}")
    print(f"m1_current_ma = {b.m1['m1_id'] * 1e3:.4f}")
    print(f"m1_current_crossing_ma = {b.op['m1_id'] * 1e3:.4f}")
    print(f"pair_conversion = {b.g_pair:.4f}")
    print(f"commutation_gain_split = {b.g_split:.4f}")
    print(f"output_conductance_ms = {b.output_conductance * 1e3:.4f}")
    print(f"lo_amp_v = {b.lo_amplitude:.4f}")
    print(f"lo_min_v = {b.lo_min:.4f}")
    print(f"lo_slope_v_per_ns = {b.lo_slope * 1e-9:.3f}")
    print(f"load_side_ohm = {abs(loads[code].z_if):.2f}")
    print(f"gate_to_ground_ff = {n.c_gg * 1e15:.2f}")
    print(f"if_cm_v = {loads[code].cm:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
