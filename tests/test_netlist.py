import pytest

from aucro import MeasurementError
from aucro.netlist import (channel_chains, copy_subckt, mos_devices, mos_size, step_threshold, subckt_text,
                           use_subckt)

NETLIST = """** cells
.subckt inv vdd vss a y
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ mult=1 m=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ mult=1 m=1
XR y vss vss sky130_fd_pr__res_high_po_0p35 L=10
.ends

.subckt other a y
XMN y a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""

TOP = """xa vdd vss n0 n1 inv
xb vdd vss n1 n0 inv
"""


def test_devices_of_one_subckt():
    assert mos_devices(NETLIST, "inv") == ["XMP", "XMN"]
    assert mos_devices(NETLIST, "OTHER") == ["XMN"]


@pytest.mark.parametrize("device, gate_line", [
    ("XMN", "VXMN_step XMN_stepped_gate a -0.01"),
    ("XMP", "VXMP_step XMP_stepped_gate a 0.01"),
])
def test_threshold_step_sign_by_type(device, gate_line):
    stepped = step_threshold(NETLIST, "inv", device, 0.01)
    body = subckt_text(stepped, "inv")
    assert gate_line in body
    assert f"{device} y {device}_stepped_gate" in body
    # the other subckt and the other device keep their gates
    assert subckt_text(stepped, "other") == subckt_text(NETLIST, "other")
    assert body.count("_stepped_gate") == 2


def test_device_sizes():
    assert mos_size(NETLIST, "inv", "xmp") == ("sky130_fd_pr__pfet_01v8", 2.0, 0.15, 1)
    assert mos_size(NETLIST, "other", "XMN") == ("sky130_fd_pr__nfet_01v8", 1.0, 1.0, 1)
    with pytest.raises(MeasurementError, match="no device XMQ"):
        mos_size(NETLIST, "inv", "XMQ")
    with pytest.raises(MeasurementError, match="no model, W and L"):
        mos_size(NETLIST.replace("L=0.15 W=1 ", ""), "inv", "XMN")


def test_copy_and_use_of_a_subckt():
    netlist = copy_subckt(NETLIST, "inv", "inv_stepped")
    assert subckt_text(netlist, "inv_stepped").startswith(".subckt inv_stepped vdd vss a y\n")
    assert subckt_text(netlist, "inv") == subckt_text(NETLIST, "inv")
    top = use_subckt(TOP, "xb", "inv_stepped")
    assert top.splitlines() == ["xa vdd vss n0 n1 inv", "xb vdd vss n1 n0 inv_stepped"]


@pytest.mark.parametrize("call, message", [
    (lambda: subckt_text(NETLIST, "missing"), "no subcircuit missing"),
    (lambda: step_threshold(NETLIST, "inv", "XMQ", 0.01), "0 devices named XMQ"),
    (lambda: step_threshold(NETLIST, "inv", "XR", 0.01), "not a MOS device"),
    (lambda: use_subckt(TOP, "xc", "inv"), "0 instances named xc"),
    (lambda: use_subckt("xa vdd vss\n+ n0 n1 inv\n", "xa", "inv2"), "continues"),
    (lambda: mos_devices(".subckt empty a\nR1 a 0 1k\n.ends\n", "empty"), "no MOS device"),
])
def test_netlist_faults(call, message):
    with pytest.raises(MeasurementError, match=message):
        call()


STAGES = """.subckt ring vdd vss bn bp run runb n0 n1 n5
XMPW head0 runb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
XMPS n1 bp head0 vdd sky130_fd_pr__pfet_01v8 L=1 W=30
XMNS n1 bn foot0 vss sky130_fd_pr__nfet_01v8 L=1 W=8
XMNI foot0 n0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
XMPL n1 n5 latch1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMPLC latch1 bp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8
XMNL n1 n5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMNP n1 runb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMNX n0 bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_chains_of_a_node():
    chains = [[device[0] for device in chain] for chain in channel_chains(STAGES, "ring", "n1")]
    assert sorted(map(sorted, chains)) == [["XMNI", "XMNS"], ["XMNL"], ["XMNP"], ["XMPL", "XMPLC"],
                                           ["XMPS", "XMPW"]]


def test_chains_of_a_node_nobody_drives():
    with pytest.raises(MeasurementError, match="reaches n9"):
        channel_chains(STAGES, "ring", "n9")
