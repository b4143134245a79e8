from pathlib import Path

import numpy as np
import pytest

from measure.terminals import (HBT_MODELS, cell_devices, cell_nodes, mos_devices, mos_overstress, peak_across, peak_hbt,
                                top_instances)

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* two cells
.subckt other a b
XM1 a b a a sg13_lv_nmos w=1u l=0.13u
.ends
.subckt buffer in out vdd gnd
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN out in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR out gnd gnd rppd w=1u l=1u
.ends
"""


def test_mos_devices_reads_only_the_named_cell():
    ports, devices = mos_devices(NETLIST, "buffer")
    assert ports == ["in", "out", "vdd", "gnd"]
    assert devices == {"XMP": ("out", "in", "vdd", "vdd"), "XMN": ("out", "in", "gnd", "gnd")}


def test_mos_devices_rejects_missing_cell():
    with pytest.raises(ValueError):
        mos_devices(NETLIST, "absent")


@pytest.mark.parametrize("high, low", [(1.7, 1.5), (1.5, 1.7)])
def test_peak_across_picks_the_worst_device_either_way(high, low):
    time = np.linspace(0, 1, 9)
    swing = np.sin(2 * np.pi * time)
    voltages = {"a": high / 2 * (1 + swing), "b": low / 2 * (1 + swing), "gnd": 0.0, "top": 1.0}
    devices = {"first": ("a", "top", "gnd", "gnd"), "second": ("b", "top", "gnd", "gnd")}
    name, peak = peak_across(devices, voltages)
    assert name == ("first" if high > low else "second")
    assert peak == pytest.approx(max(high, low), rel=1e-3)


def test_peak_across_counts_undershoot_against_the_supply():
    voltages = {"out": np.array([0.0, -0.1, 0.5]), "vdd": 1.55, "gnd": 0.0}
    name, peak = peak_across({"XMP": ("out", "vdd", "vdd", "vdd")}, voltages)
    assert peak == pytest.approx(1.65)


def test_peak_across_rejects_missing_or_garbled_nodes():
    with pytest.raises(KeyError):
        peak_across({"XM": ("a", "b", "gnd", "gnd")}, {"a": np.zeros(3), "gnd": 0.0})
    with pytest.raises(ValueError):
        peak_across({"XM": ("a", "gnd", "gnd", "gnd")}, {"a": np.array([0.0, np.nan, 1.0]), "gnd": 0.0})


def test_cell_devices_reads_hbts():
    text = ".subckt pair a b e vdd gnd\nXQ1 a b e gnd npn13G2 Nx=6\nXM a b gnd gnd sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    ports, devices = cell_devices(text, "pair", HBT_MODELS)
    assert devices == {"XQ1": ("a", "b", "e", "gnd")}


@pytest.mark.parametrize("first, second", [(1.55, 1.65), (1.65, 1.55)])
def test_peak_hbt_picks_the_worst_vce_either_way(first, second):
    voltages = {"c1": np.array([1.0, first]), "c2": np.array([second, 1.0]), "b": 0.9, "e": 0.0, "gnd": 0.0}
    devices = {"Q1": ("c1", "b", "e", "gnd"), "Q2": ("c2", "b", "e", "gnd")}
    name, peak = peak_hbt(devices, voltages)
    assert name == ("Q2" if second > first else "Q1")
    assert peak == pytest.approx(1.65)


def test_peak_hbt_ignores_the_substrate_and_rejects_gaps():
    voltages = {"c": 2.0, "b": 1.4, "e": 0.6, "s": -1.0}
    assert peak_hbt({"Q": ("c", "b", "e", "s")}, voltages)[1] == pytest.approx(1.4)
    with pytest.raises(KeyError):
        peak_hbt({"Q": ("c", "b", "x", "s")}, voltages)
    with pytest.raises(ValueError):
        peak_hbt({}, voltages)


def test_cell_nodes_maps_ports_and_inner_nodes():
    mos, hbt, vectors = cell_nodes(NETLIST, "buffer", {"in": "a", "out": "y", "vdd": "vdd_buf", "gnd": "0"}, "xdut")
    assert set(mos) == {"XMP", "XMN"} and hbt == {}
    assert vectors == {"in": "v(a)", "out": "v(y)", "vdd": "v(vdd_buf)"}


def test_cell_nodes_refuses_ports_in_another_order():
    with pytest.raises(ValueError):
        cell_nodes(NETLIST, "buffer", {"out": "y", "in": "a", "vdd": "vdd_buf", "gnd": "0"}, "xdut")


@pytest.mark.parametrize("vbe, vce", [(1.7, 1.0), (1.0, 1.7)])
def test_peak_hbt_counts_vbe_and_vce(vbe, vce):
    voltages = {"c": np.array([vce, 0.5]), "b": np.array([0.8, -vbe + 0.5]), "e": np.array([0.0, 0.5]), "s": 0.0}
    assert peak_hbt({"Q": ("c", "b", "e", "s")}, voltages) == ("Q", pytest.approx(max(vbe, vce)))


def test_peak_hbt_and_peak_across_refuse_a_nan_beside_a_good_device():
    voltages = {"good": np.array([0.0, 0.5]), "bad": np.array([0.0, np.nan]), "gnd": 0.0}
    with pytest.raises(ValueError, match="NaN"):
        peak_across({"XM1": ("good", "gnd", "gnd", "gnd"), "XM2": ("bad", "gnd", "gnd", "gnd")}, voltages)
    with pytest.raises(ValueError, match="NaN"):
        peak_across({"XM2": ("bad", "gnd", "gnd", "gnd"), "XM1": ("good", "gnd", "gnd", "gnd")}, voltages)
    with pytest.raises(ValueError, match="NaN"):
        peak_hbt({"Q1": ("good", "gnd", "gnd", "gnd"), "Q2": ("bad", "gnd", "gnd", "gnd")}, voltages)


def test_cell_devices_read_a_continued_port_list():
    text = (ROOT / "tests/cases/two_levels.spice").read_text()
    ports, devices = cell_devices(text, "chain", HBT_MODELS)
    assert ports == ["in_p", "in_n", "out_p", "out_n", "ib", "vdd", "gnd"]
    assert devices == {"XQT1": ("tail1", "ib", "gnd", "gnd"), "XQT2": ("tail2", "ib", "gnd", "gnd")}
    _, devices = cell_devices(text, "pair", HBT_MODELS)
    assert set(devices) == {"XQ1", "XQ2"}
    with pytest.raises(ValueError):
        mos_devices(text, "pair")


def test_mos_overstress_holds_thin_oxide_to_1v6_on_every_pair():
    voltages = {"d": np.array([0.2, 1.7]), "g": 1.2, "s": 0.0, "b": 0.0}
    found = mos_overstress([("XM", "sg13_lv_nmos", ("d", "g", "s", "b"))], voltages)
    assert sorted(pair for _, pair, _, _ in found) == ["db", "ds"]
    assert all(peak == pytest.approx(1.7) and limit == 1.6 for _, _, peak, limit in found)


def test_mos_overstress_gives_thick_oxide_3v_but_its_junctions_1v6():
    device = [("XH", "sg13_hv_nmos", ("d", "g", "s", "b"))]
    assert mos_overstress(device, {"d": 2.5, "g": 2.5, "s": 1.0, "b": 1.0}) == []
    found = mos_overstress(device, {"d": 2.7, "g": 0.0, "s": 0.0, "b": 0.0})
    assert [(pair, limit) for _, pair, _, limit in found] == [("db", 1.6)]


@pytest.mark.parametrize("first, second", [(1.65, 1.55), (1.55, 1.65)])
def test_mos_overstress_counts_each_device_on_its_own_either_order(first, second):
    voltages = {"a": np.array([0.0, first]), "b": np.array([second, 0.0]), "gnd": 0.0}
    devices = [("XM1", "sg13_lv_pmos", ("a", "gnd", "gnd", "gnd")), ("XM2", "sg13_lv_pmos", ("b", "gnd", "gnd", "gnd"))]
    names = {name for name, *_ in mos_overstress(devices, voltages)}
    assert names == ({"XM1"} if first > second else {"XM2"})


def test_mos_overstress_refuses_unknown_models_and_missing_or_garbled_nodes():
    with pytest.raises(ValueError):
        mos_overstress([("XM", "nokit_nmos", ("a", "a", "a", "a"))], {"a": 0.0})
    with pytest.raises(KeyError):
        mos_overstress([("XM", "sg13_lv_nmos", ("a", "x", "a", "a"))], {"a": 0.0})
    with pytest.raises(ValueError):
        mos_overstress([("XM", "sg13_lv_nmos", ("a", "a", "a", "a"))], {"a": np.array([0.0, np.nan])})


def test_top_instances_reads_the_deck_and_skips_subcircuit_bodies():
    deck = ("* bench\n.subckt inner a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u\n.ends inner\n"
            "vdd vdd 0 1.5\nxdut in out\n+ vdd gnd buffer\nr1 out gnd 1k\nxtie t vdd gnd sg13g2_tiehi\n")
    found = top_instances(deck)
    assert [(item.name, item.nodes, item.model) for item in found] == [
        ("xdut", ("in", "out", "vdd", "gnd"), "buffer"), ("xtie", ("t", "vdd", "gnd"), "sg13g2_tiehi")]
    with pytest.raises(ValueError):
        top_instances("* nothing placed\nr1 a 0 1k\n")
