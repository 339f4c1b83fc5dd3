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
