from pathlib import Path

import pytest

from measure.netlist import cell_instances, flatten, subcircuits

TEXT = (Path(__file__).resolve().parent / "cases/two_levels.spice").read_text()


def test_subcircuits_join_continued_lines_and_skip_parameters():
    table = subcircuits(TEXT)
    assert set(table) == {"pair", "chain"}
    assert table["chain"].ports == ("in_p", "in_n", "out_p", "out_n", "ib", "vdd", "gnd")
    resistor = next(item for item in table["pair"].instances if item.name == "XR1")
    assert resistor.nodes == ("vdd", "out_n", "gnd") and resistor.model == "rppd"
    assert [item.name for item in table["chain"].instances] == ["Xfirst", "Xsecond", "XQT1", "XQT2", "XM1"]


def test_cell_instances_match_models_in_any_case():
    ports, devices = cell_instances(TEXT, "PAIR", ["NPN13G2"])
    assert ports[0] == "in_p"
    assert devices == {"XQ1": ("out_n", "in_p", "tail", "gnd"), "XQ2": ("out_p", "in_n", "tail", "gnd")}


def test_flatten_names_inner_nodes_through_the_path():
    devices = {device.path: device.nodes for device in flatten(subcircuits(TEXT), "chain", "xdiv", ["npn13G2"])}
    assert len(devices) == 6
    assert devices["xdiv.xfirst.xq1"] == ("xdiv.mid_n", "in_p", "xdiv.tail1", "gnd")
    assert devices["xdiv.xsecond.xq1"] == ("out_n", "xdiv.mid_p", "xdiv.tail2", "gnd")
    assert devices["xdiv.xqt2"] == ("xdiv.tail2", "ib", "gnd", "gnd")


def test_flatten_binds_the_top_ports_to_bench_nets():
    nets = ["a_p", "a_n", "y_p", "y_n", "bias", "vdd", "0"]
    devices = {device.path: device.nodes for device in flatten(subcircuits(TEXT), "chain", "x1", ["npn13g2"], nets)}
    assert devices["x1.xfirst.xq2"] == ("x1.mid_p", "a_n", "x1.tail1", "0")
    assert devices["x1.xsecond.xq2"] == ("y_p", "x1.mid_n", "x1.tail2", "0")


@pytest.mark.parametrize("text", [
    ".subckt open a b\nXQ a b a a npn13G2\n",
    ".ends\n",
    "+ a b\n.subckt c a\n.ends\n",
    ".subckt short a b\nXbad npn13G2 Nx=1\n.ends\n",
    ".subckt outer a\n.subckt inner b\n.ends\n",
])
def test_subcircuits_refuse_a_broken_netlist(text):
    with pytest.raises(ValueError):
        subcircuits(text)


def test_missing_cells_and_wrong_bindings_fail():
    table = subcircuits(TEXT)
    with pytest.raises(ValueError):
        cell_instances(TEXT, "absent", ["npn13G2"])
    with pytest.raises(ValueError):
        flatten(table, "absent", "x1", ["npn13G2"])
    with pytest.raises(ValueError):
        flatten(table, "chain", "x1", ["npn13G2"], ["a", "b"])
