import pytest

from pitmix import netlist

HIERARCHY = """
.subckt top A B VSS
xgm A T VSS gm
xpair T B VSS pair
.ends top
.subckt gm IN OUT VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24
+ ad='int((nf+1)/2) * W/nf * 0.29' as=1
XC1 IN VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends gm
.subckt pair T OUT VSS
XM2 OUT G T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=432 nf=96
.ends pair
"""

# an extracted cell: one flat level, fingers renumbered, drain and source swapped on one
FLAT = """
.subckt top A B VSS
X0 T A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 VSS A T VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 B xpair_G T VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
.ends
"""


def devices(text):
    return netlist.flatten(netlist.parse(text), "top", "xdut", ["a", "b", "0"])


def test_hierarchy_paths_and_nets():
    found = devices(HIERARCHY)
    m1 = netlist.mosfets(found, "xdut.t", "0")
    assert [d.path for d in m1] == ["xdut.xgm.xm1"]
    assert m1[0].nets == ["xdut.t", "a", "0", "0"]
    assert m1[0].probe("vdsat") == "@m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]"
    m2 = netlist.mosfets(found, "b", "xdut.t")
    assert m2[0].nets[1] == "xdut.xpair.g"


def test_every_finger_of_a_flat_netlist():
    found = devices(FLAT)
    assert [d.path for d in netlist.mosfets(found, "xdut.t", "0")] == ["xdut.x0", "xdut.x1"]
    assert [d.path for d in netlist.mosfets(found, "b", "xdut.t")] == ["xdut.x2"]


def test_no_match_is_empty():
    assert netlist.mosfets(devices(HIERARCHY), "b", "0") == []


@pytest.mark.parametrize("text", [
    HIERARCHY.replace(".ends pair", ""),
    HIERARCHY.replace("xpair T B VSS pair", "xpair T B VSS nosuchcell"),
    HIERARCHY.replace("xgm A T VSS gm", "xgm A T gm"),
    "+ ad=1\n" + HIERARCHY,
])
def test_garbled_netlist_fails(text):
    with pytest.raises((ValueError, KeyError)):
        devices(text)


# the macro level over a flat extracted core: renumbered fingers, one swapped,
# the trim switch's body on an inner net of the load
MACRO = """
.subckt pitmix RF_IN RF_LS LO_P LO_N IF_P IF_N VDD VSS
xcore RF_IN RF_LS LOB_P LOB_N IF_P IF_N VDD VSS pitmix_core
xlobuf LO_P LO_N LOB_P LOB_N VDD VSS pitmix_lobuf
.ends pitmix
.subckt pitmix_lobuf LO_P LO_N LOB_P LOB_N VDD VSS
X1 LOB_P LO_P VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X2 LOB_P LO_P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
.ends pitmix_lobuf
"""
CORE = """
.subckt pitmix_core RF_IN RF_LS LOB_P LOB_N IF_P IF_N VDD VSS
X0 tail xgm_g1 RF_LS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 RF_LS xgm_g1 tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 tail xpair_gp IF_P VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.2
X3 IF_N xpair_gn tail VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.2
X4 xload_seg_p0 xload_gate0 xload_seg_n0 xload_vcm sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 IF_P VDD VSS sky130_fd_pr__res_high_po_5p73 l=11
.ends
"""
MACRO_NETS = ["rf_in", "rf_ls", "lo_p", "lo_n", "if_p", "if_n", "vdd", "0"]


def macro_devices(core=CORE):
    cells = netlist.parse(MACRO + core)
    return netlist.flatten(cells, "pitmix", "xdut", MACRO_NETS)


def test_stack_of_a_flat_core_under_the_macro():
    tail, found = netlist.find_stack(macro_devices(), "rf_ls", "if_p", "if_n")
    assert tail == "xdut.xcore.tail"
    assert [d.path for d in found["m1"]] == ["xdut.xcore.x0", "xdut.xcore.x1"]
    assert [d.path for d in found["m2"]] == ["xdut.xcore.x2"]
    assert [d.path for d in found["m3"]] == ["xdut.xcore.x3"]
    assert found["m2"][0].probe("vdsat") == "@m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[vdsat]"
    assert netlist.gate_net(found["m1"], "gate") == "xdut.xcore.xgm_g1"


def test_trim_switch_is_the_nfet_with_its_body_off_ground():
    switches = netlist.trim_switches(macro_devices(), "0")
    assert [d.path for d in switches] == ["xdut.xcore.x4"]


def test_missing_m1_fails():
    with pytest.raises(ValueError, match="m1"):
        netlist.find_stack(macro_devices(CORE.replace("RF_LS", "VSS")), "rf_ls", "if_p", "if_n")


def test_two_tails_fail():
    core = CORE.replace("X2 tail xpair_gp IF_P", "X2 other xpair_gp IF_P") + CORE.replace(
        ".subckt pitmix_core", ".subckt unused")
    with pytest.raises(ValueError, match="TAIL"):
        netlist.find_stack(macro_devices(core.replace("X3 IF_N xpair_gn tail", "X3 IF_P xpair_gn tail")),
                           "rf_ls", "if_p", "if_n")


def test_no_trim_switch_fails():
    with pytest.raises(ValueError, match="trim switch"):
        netlist.trim_switches(macro_devices(CORE.replace("xload_vcm", "VSS")), "0")


def found_split_gate():
    _, found = netlist.find_stack(macro_devices(CORE.replace("X1 RF_LS xgm_g1", "X1 RF_LS other")),
                                  "rf_ls", "if_p", "if_n")
    return found["m1"]


def test_split_gate_fails():
    with pytest.raises(ValueError, match="not one"):
        netlist.gate_net(found_split_gate(), "gate")
