"""Flattening of the netlists that the benches simulate."""

import pytest

from kahu import netlist

NESTED = """\
.subckt probe_leaf A B
R1 A B 1k
X1 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends probe_leaf
.subckt probe_block IN OUT
XLEAF IN mid probe_leaf
XDEV mid OUT 0 0 sky130_fd_pr__pfet_01v8
+ w=2 l=1
.ends probe_block
XTOP in out probe_block
"""


def elements(text=NESTED, blocks=("probe_block",)):
    return {element.path: element for element in netlist.elements(*netlist.read_spice([text]), blocks=blocks)}


def test_nets_are_flattened_and_named_as_the_block_names_them():
    found = elements()
    assert found["xtop"].block == "probe_block" and not found["xtop"].leaf
    assert found["xtop.xleaf"].local == ("in", "mid") and not found["xtop.xleaf"].leaf
    leaf_mos = found["xtop.xleaf.x1"]
    assert leaf_mos.nets == ("in", "xtop.mid", "0", "0")
    assert leaf_mos.local == ("in", "mid", "0", "0")
    assert leaf_mos.block_path == "xtop" and leaf_mos.is_mos and leaf_mos.leaf
    assert found["xtop.xleaf.r1"].nets == ("in", "xtop.mid") and not found["xtop.xleaf.r1"].is_mos
    assert found["xtop.xdev"].local == ("mid", "out", "0", "0")


def test_elements_outside_the_blocks_have_no_local_nets():
    found = elements(blocks=())
    assert found["xtop.xdev"].block == "" and found["xtop.xdev"].local == ()
    assert found["xtop.xdev"].nets == ("xtop.mid", "out", "0", "0")


def test_inner_block_of_a_block_is_named_in_the_outer_one():
    found = elements(blocks=("probe_block", "probe_leaf"))
    assert found["xtop.xleaf.x1"].block == "probe_block"
    assert found["xtop.xleaf.x1"].local == ("in", "mid", "0", "0")


@pytest.mark.parametrize("text, message", [
    (".subckt probe_loop A\nX1 A probe_loop\n.ends\nXTOP a probe_loop\n", "instantiates itself"),
    (".subckt probe_pair A B\nR1 A B 1k\n.ends\nXTOP a probe_pair\n", "has 1 nodes, but probe_pair has 2 ports"),
    (".subckt probe_open A\nR1 A 0 1k\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    ("XTOP\n", "an instance without a subcircuit"),
])
def test_broken_netlists_are_refused(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.elements(*netlist.read_spice([text]))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="does not exist"):
        netlist.read_files([tmp_path / "absent.spice"])
