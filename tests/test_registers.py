import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import registers  # noqa: E402

RTL = ROOT / "rtl"
SOURCES = [ROOT / "tests/rtl/registers_tb.sv"] + [RTL / name for name in (
    "track_filter.sv", "freq_counter.sv", "band_search.sv", "lock_detect.sv", "ref_monitor.sv", "registers.sv",
    "sequencer.sv", "ilcm_logic.sv")]
# the straps in tests/rtl/registers_tb.sv
STRAPS = {"cal_valid": 1, "cal_band": 5, "cal_code": 677, "cal_trim": 11}


@pytest.fixture(scope="module")
def register_map():
    return registers.parse((ROOT / "doc/registers.md").read_text())


def test_header_is_generated_from_the_doc(tmp_path):
    out = tmp_path / "ilcm_registers.h"
    subprocess.run([sys.executable, str(ROOT / "scripts/registers.py"), "--out", str(out)], check=True)
    assert out.read_text() == (ROOT / "c/ilcm_registers.h").read_text(), "c/ilcm_registers.h is stale"


def test_garbled_map_is_refused():
    text = (ROOT / "doc/registers.md").read_text()
    with pytest.raises(ValueError):
        registers.parse(text.replace("| 0x2 | BAND | RW | BAND | 2:0 |", "| 0x2 | BAND | RW | BAND | 2:9 |"))
    with pytest.raises(ValueError):
        registers.parse(text.replace("| LOCK_WAIT | 11:8 |", "| LOCK_WAIT | 11:6 |"))
    with pytest.raises(ValueError):
        registers.parse(text.replace("## Map", "## Registers"))


def test_rtl_addresses_match_the_doc(register_map):
    source = (RTL / "registers.sv").read_text()
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam logic \[3:0\] (\w+) = 4'h([0-9A-Fa-f]);", source)}
    assert {register.name: register.address for register in register_map[0]} == addresses


def test_rtl_states_match_the_doc(register_map):
    source = (RTL / "sequencer.sv").read_text()
    states = {name: int(value) for name, value in re.findall(r"localparam logic \[3:0\] (\w+) = 4'd(\d+);", source)}
    assert register_map[1] == states


@pytest.fixture(scope="module")
def bus_reads(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    program = tmp_path_factory.mktemp("registers") / "registers_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "registers_tb", "-o", str(program), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    reads = {}
    for label, address, value in re.findall(r"(?m)^(\w+) 0x([0-9a-f]) = 0x([0-9a-f]{4})$", done.stdout):
        reads[label, int(address, 16)] = int(value, 16)
    assert len(reads) == 4 * 16, done.stdout
    return reads


def test_reset_values_read_back(register_map, bus_reads):
    for register in register_map[0]:
        if register.access == "RW":
            assert bus_reads["reset", register.address] == registers.reset_value(register, STRAPS), register.name
    named = {register.address for register in register_map[0]}
    for address in set(range(16)) - named:
        assert bus_reads["reset", address] == 0


@pytest.mark.parametrize("label, data", [("ones", 0xFFFF), ("pattern", 0xA5A5), ("zeros", 0x0000)])
def test_writes_read_back(register_map, bus_reads, label, data):
    for register in register_map[0]:
        if register.access != "RW":
            continue
        # START is a command and reads 0
        mask = sum(item.mask for item in register.fields if item.name != "START")
        assert bus_reads[label, register.address] == data & mask, register.name
