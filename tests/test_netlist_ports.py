import pytest

from measure.netlist import subcircuits, with_ports

CELL = """* two cells
.subckt inner a b
R1 a b 1k
.ends
.subckt core vdd gnd
+ out
XQ1 out vdd mid gnd npn13G2 Nx=10
XR1 mid gnd gnd rppd w=2u l=1u m=1 b=0
.ends core
"""


def test_inner_node_becomes_a_port_under_the_new_name():
    text = with_ports(CELL, "core", "core_probe", ["mid"])
    table = subcircuits(text)
    assert list(table) == ["core_probe"]
    assert table["core_probe"].ports == ("vdd", "gnd", "out", "mid")
    assert len(table["core_probe"].instances) == 2


@pytest.mark.parametrize("cell, extra", [("core", ["nowhere"]), ("core", ["out"]), ("missing", ["mid"])])
def test_wrong_nodes_or_cells_fail(cell, extra):
    with pytest.raises(ValueError):
        with_ports(CELL, cell, "probe", extra)
