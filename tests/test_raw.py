from pathlib import Path

import numpy as np
import pytest

from measure.raw import read_raw

CASE = Path(__file__).parent / "cases/raw_case.bin"


def test_reads_the_step_and_the_sine_of_the_case_deck():
    # tests/cases/raw_case.sp wrote the file (ngspice -b raw_case.sp in tests/cases): a 1 V step at 1 ns into 1 kOhm and 1 pF, and a 2 V sine at 1 GHz
    wave = read_raw(CASE)
    assert list(wave) == ["time", "v(b)", "v(s)"]
    time = wave["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(5e-9)
    assert np.all(np.diff(time) > 0)
    assert np.interp(2.001e-9, time, wave["v(b)"]) == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert np.interp(0.9e-9, time, wave["v(b)"]) == pytest.approx(0, abs=1e-6)
    assert np.interp(1.25e-9, time, wave["v(s)"]) == pytest.approx(2.0, abs=0.05)
    assert np.interp(1.75e-9, time, wave["v(s)"]) == pytest.approx(-2.0, abs=0.05)


def test_refuses_a_truncated_or_missing_file(tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(CASE.read_bytes()[:-8])
    with pytest.raises(ValueError):
        read_raw(cut)
    text = tmp_path / "text.raw"
    text.write_bytes(CASE.read_bytes().split(b"Binary:")[0])
    with pytest.raises(ValueError):
        read_raw(text)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


def test_names_a_quoted_bracketed_node_as_the_deck_wrote_it(tmp_path):
    header = b'Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv("x1.n[0]")\tvoltage\nBinary:\n'
    case = tmp_path / "quoted.raw"
    case.write_bytes(header + np.array([1e-9, 0.5], dtype="<f8").tobytes())
    wave = read_raw(case)
    assert list(wave) == ["time", "v(x1.n[0])"]
    assert wave["v(x1.n[0])"][0] == 0.5
