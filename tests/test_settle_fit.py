import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402

LIBRARY = """* two blocks
.param beh_x=1
.model fast d_dff(clk_delay=5p)
.subckt first a b
r1 a b 1k
.ends first
.func beh_f(x) {x}
.subckt second a b
r2 a b 2k
.ends second
"""


def test_limiter_gain_linear_and_hard_limits():
    assert settle.limiter_gain(1e-3) == pytest.approx(1e-3, rel=1e-4)
    # a hard limiter's fundamental is 4/pi of its limit
    assert settle.limiter_gain(1e3) == pytest.approx(4 / np.pi, rel=1e-2)
    assert settle.limiter_gain(2.0) < 2 * settle.limiter_gain(1.0)


def test_blocks_keep_models_and_named_subcircuits_only():
    text = settle.behavioural_blocks(["second"], LIBRARY)
    assert ".model fast" in text
    assert "r2 a b 2k" in text
    assert "r1" not in text and ".param" not in text and ".func" not in text


def test_blocks_refuse_a_missing_subcircuit():
    with pytest.raises(SystemExit):
        settle.behavioural_blocks(["third"], LIBRARY)
