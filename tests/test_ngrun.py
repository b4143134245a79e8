import numpy as np
import pytest

from benches import ngrun

LOG = """\
Initial Transient Solution
OSDI(debug) n.xm1.nsg13_lv_nmos: PSP103VA: Vds=2.2 has exceeded Vds_max=1.6
Instance: q.xq1.qnpn13g2 Model: xq1:npn13g2_nx_vbic Time: 7.328e-10 |Vce|=1.61216 has exceeded Vce_max=1.6
Instance: q.xq1.qnpn13g2 Model: xq1:npn13g2_nx_vbic Time: 7.428e-10 |Vce|=1.63416 has exceeded Vce_max=1.6
Instance: q.xq2.qnpn13g2 Model: xq2:npn13g2_nx_vbic Time: 7.428e-10 |Vbe|=1.7 has exceeded Vbe_max=1.6
"""


def test_soa_counts_each_device_and_quantity_once():
    assert ngrun.soa_violations(LOG) == [("q.xq1.qnpn13g2", "Vce"), ("q.xq2.qnpn13g2", "Vbe")]


def test_soa_leaves_out_model_reports_from_newton_iterates():
    assert ngrun.soa_violations(LOG.splitlines()[1]) == []


def test_read_columns_splits_wrdata_pairs(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, [[0.0, 1.0, 0.0, 2.0], [1.0, 3.0, 1.0, 4.0]])
    wave = ngrun.read_columns(path, ["a", "b"])
    assert list(wave["a"]) == [1.0, 3.0]
    assert list(wave["b"]) == [2.0, 4.0]


def test_read_columns_refuses_a_wrong_column_count(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, [[0.0, 1.0, 0.0], [1.0, 3.0, 1.0]])
    with pytest.raises(ngrun.SimulationError):
        ngrun.read_columns(path, ["a", "b"])
    with pytest.raises(OSError):
        ngrun.read_columns(tmp_path / "missing.txt", ["a"])


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(ngrun.SimulationError):
        ngrun.run("* broken\nr1 a 0\n.end\n", tmp_path, "broken")


def test_cell_netlist_prefers_signoff_netlist(tmp_path, monkeypatch):
    path = tmp_path / "all.spice"
    path.write_text(".subckt only a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert ngrun.cell_netlist("anything") == ".subckt only a\n.ends\n"
    assert ngrun.cells(["a", "b"]) == f'.include "{path}"\n'
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert ngrun.cells(["a", "b"]).count(".include") == 2
    with pytest.raises(OSError):
        ngrun.cell_netlist("absent")
