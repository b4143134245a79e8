import pytest

from benches import ngrun

DECK = """* case
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
tran 1n 10n
wrdata out.txt v(b)
.endc
.end
"""


def test_operating_point_deck_replaces_only_the_control_block():
    text = ngrun.operating_point_deck(DECK, "case_op.raw")
    assert "tran" not in text
    assert ".control\nop\nset filetype=binary\nwrite case_op.raw all\nquit\n.endc" in text
    assert text.startswith("* case\nv1 a 0 1") and text.rstrip().endswith(".end")


def test_nodeset_card_keeps_node_voltages_only():
    card = ngrun.nodeset_lines({"v(a)": 1.0, "v(b)": 0.5, "v(xq#collector)": 0.2, "i(v1)": -5e-4, "v1#branch": -5e-4},
                               per_line=1)
    assert card == ".nodeset v(a)=1\n+ v(b)=0.5\n"
    with pytest.raises(ngrun.SimulationError):
        ngrun.nodeset_lines({"i(v1)": 1.0})


def test_card_goes_before_the_control_block():
    text = ngrun.with_nodeset(DECK, ".nodeset v(b)=0.5\n")
    assert text.index(".nodeset v(b)=0.5") < text.index(".control")
    with pytest.raises(ngrun.SimulationError):
        ngrun.with_nodeset("* no control\n.end\n", ".nodeset v(b)=0.5\n")


def test_an_error_other_than_the_operating_point_is_not_retried(tmp_path):
    broken = DECK.replace("r2 b 0 1k", "x2 b 0 nosuchcell")
    with pytest.raises(ngrun.SimulationError):
        ngrun.run_guided(broken, tmp_path, "case")
    assert not (tmp_path / "case_op.sp").exists()
    assert not (tmp_path / "case_unguided.log").exists()


def test_a_deck_that_solves_runs_once(tmp_path):
    ngrun.run_guided(DECK, tmp_path, "case")
    assert (tmp_path / "out.txt").exists()
    assert not (tmp_path / "case_op.sp").exists()
