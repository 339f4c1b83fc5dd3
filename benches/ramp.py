import sys
from pathlib import Path

from pitmix import measure, netlist, spice

RAMP = 20e-6
HOLD = 5e-6
STEP = 20e-9
CURRENT_SHARE = 0.9

# VG counts as near its final value within 50 mV. The low-current state holds the IREF pin,
# and with it VG, a start-up threshold above VLO, 0.15 V or more over the final value, while
# on the intended branch VG comes within 40 mV as soon as the reference current flows (ff,
# where M1R's drain still follows VLO up the ramp).
GATE_TOLERANCE_V = 0.05

PIN_CURRENT = "i_iref"


def gate_net(env):
    """M1's gate, which takes VG through R_A with no DC current."""
    try:
        _, found = netlist.find_stack(spice.dut_devices(env), "rf_ls", "if_p", "if_n")
        return netlist.gate_net(found["m1"], "gate of m1")
    except ValueError as error:
        raise spice.SimulationError(f"{env['netlist']}: {error}") from None


def deck(env, gate):
    vectors = f"v(vdd) v(iref) v({gate})"
    return spice.preamble(env, "pitmix bias start-up on a slow VDD ramp with the LO off") + f"""
.param code=7 rf_amp=0 rf_ac=0 lo_amp=0 bottom=0
vdd vdd 0 pwl(0 {{bottom}} {RAMP:.4g} {{vdd}} {RAMP + HOLD:.4g} {{vdd}})

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(iref) v({gate}) @biref[i] @rref[i]
tran {STEP:.4g} {RAMP + HOLD:.4g} 0 {STEP:.4g}
let {PIN_CURRENT} = @biref[i] - @rref[i]
wrdata ramp.txt {vectors} {PIN_CURRENT}

* the intended state at the top supply, from an operating point with the supply already there
alterparam bottom={env['vdd']}
reset
op
let pin = @biref[i] - @rref[i]
echo "op_current = $&pin"
echo "op_gate = $&v({gate})"
echo "op_iref = $&v(iref)"
.endc
.end
"""


def operating_point(log):
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("op_current", "op_gate", "op_iref"):
            values[name] = float(value)
    if len(values) != 3:
        raise spice.SimulationError("the operating point did not print the current, VG and the IREF pin")
    return values


def main():
    env = spice.environment()
    folder = Path(env["dir"])
    gate = gate_net(env)
    log = spice.run(deck(env, gate), folder, "ramp", outputs=["ramp.txt"])
    final = operating_point(log)
    data = measure.read_wrdata(folder / "ramp.txt")

    try:
        start = measure.start_supply(data, "v(vdd)", PIN_CURRENT, f"v({gate})", final["op_current"],
                                     final["op_gate"], CURRENT_SHARE, GATE_TOLERANCE_V)
    except ValueError as error:
        raise spice.SimulationError(f"ramp: {error}") from None

    print(f"start_vdd_v = {start:.4f}")
    print(f"vg_final_v = {data[f'v({gate})'][-1]:.4f}")
    print(f"vg_op_v = {final['op_gate']:.4f}")
    print(f"iref_pin_final_v = {data['v(iref)'][-1]:.4f}")
    print(f"iref_pin_peak_v = {data['v(iref)'].max():.4f}")
    print(f"iref_current_final_ua = {data[PIN_CURRENT][-1] * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())
