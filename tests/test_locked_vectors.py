import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import locked  # noqa: E402


def test_quotes_only_bracketed_nodes():
    assert locked.quoted("v(xcore.xosc.ctrl[15])") == '"xcore.xosc.ctrl[15]"'
    assert locked.quoted("v(tank_p)") == "v(tank_p)"
    assert locked.quoted("@q.xcore.xinj.xqp.qnpn13g2[ic]") == "@q.xcore.xinj.xqp.qnpn13g2[ic]"


def test_control_lists_the_quoted_node_in_save_and_write():
    text = locked.control(10.0, ["v(a)", "v(x.n[0])"], "locked.raw", 1.0, "write")
    assert 'save v(a) "x.n[0]" v(clock_ns)' in text
    assert 'write locked.raw v(a) "x.n[0]"' in text
