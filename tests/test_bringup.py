"""Bring-up C code through ctypes, against a register file that stands in for the logic."""

import ctypes
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches/logic"))
import bringup_c  # noqa: E402

CTRL, STATUS, BAND, CODE, TRIM, LATENCY, SLOW_K = 0x0, 0x1, 0x2, 0x3, 0x4, 0x8, 0x9
LOCKED_STATUS = 0x0018
CAL_FAIL_STATUS = 0x0049
STORED = (5, 700, 11)


class Registers:
    """Plain read-write registers; a START write leads to `outcome` after `cycles` cycles."""

    def __init__(self, cycles=300, outcome=LOCKED_STATUS, found=(2, 431, 9), stuck_bits=0):
        self.values = {LATENCY: 9, SLOW_K: 192}
        self.cycles = cycles
        self.outcome = outcome
        self.found = found
        self.stuck_bits = stuck_bits
        self.started = None
        self.now = 0
        self.writes = []

    def read(self, address):
        if address == STATUS:
            if self.started is not None and self.now - self.started >= self.cycles:
                return self.outcome
            return 0x0002
        return self.values.get(address, 0) & ~self.stuck_bits & 0xFFFF

    def write(self, address, value):
        self.writes.append((address, value))
        self.values[address] = value
        if address == CTRL and value & 1:
            self.started = self.now
            if not value & 2:
                self.values[BAND], self.values[CODE], self.values[TRIM] = self.found

    def wait(self, cycles):
        self.now += cycles


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return bringup_c.load(bringup_c.build(tmp_path_factory.mktemp("bringup")))


def run(lib, function, registers, settings, *calibration):
    bus = bringup_c.make_bus(registers.read, registers.write, registers.wait)
    status = function(ctypes.byref(bus), settings and ctypes.byref(settings), *calibration)
    return lib.ilcm_status_name(status).decode(), lib.ilcm_last_message().decode()


def settings(latency=9, slow_k=0, poll_cycles=64, poll_limit=64):
    return bringup_c.Settings(latency, slow_k, poll_cycles, poll_limit)


def test_cold_start_reads_back_the_calibration(lib):
    registers = Registers(cycles=300)
    found = bringup_c.Calibration()
    name, message = run(lib, lib.ilcm_cold_start, registers, settings(), ctypes.byref(found))
    assert (name, message) == ("ILCM_OK", "no error")
    assert (found.band, found.code, found.trim) == (2, 431, 9)
    assert registers.writes == [(LATENCY, 9), (CTRL, 0x5)]
    # 300 cycles is the fifth poll of 64
    assert registers.now == 320


def test_warm_start_writes_the_stored_calibration_then_starts_warm(lib):
    registers = Registers(cycles=100)
    stored = bringup_c.Calibration(*STORED)
    name, _ = run(lib, lib.ilcm_warm_start, registers, settings(latency=7, slow_k=150), ctypes.byref(stored))
    assert name == "ILCM_OK"
    assert registers.writes == [(LATENCY, 7), (SLOW_K, 150), (BAND, 5), (CODE, 700), (TRIM, 11), (CTRL, 0x3)]


@pytest.mark.parametrize("calibration, expected, text", [
    ((8, 700, 11), "ILCM_BAD_BAND", "band 8 is over 7"),
    ((5, 1024, 11), "ILCM_BAD_CODE", "code 1024 is over 1023"),
    ((5, 700, 16), "ILCM_BAD_TRIM", "trim 16 is over 15"),
])
def test_stored_values_out_of_range_are_refused_before_any_write(lib, calibration, expected, text):
    registers = Registers()
    stored = bringup_c.Calibration(*calibration)
    assert run(lib, lib.ilcm_warm_start, registers, settings(), ctypes.byref(stored)) == (expected, text)
    assert registers.writes == []


@pytest.mark.parametrize("latency, text", [
    (0, "latency 0: the fast gear needs 1 to 15 decisions a step"),
    (16, "latency 16 is over 15"),
])
def test_latency_out_of_range_is_refused(lib, latency, text):
    registers = Registers()
    found = bringup_c.Calibration()
    assert run(lib, lib.ilcm_cold_start, registers, settings(latency=latency), ctypes.byref(found)) == \
        ("ILCM_BAD_LATENCY", text)
    assert registers.writes == []


def test_missing_settings_and_calibration_fail(lib):
    registers = Registers()
    assert run(lib, lib.ilcm_cold_start, registers, None, None)[0] == "ILCM_BAD_LATENCY"
    assert run(lib, lib.ilcm_warm_start, registers, settings(), None)[0] == "ILCM_BAD_BAND"
    assert lib.ilcm_status_name(lib.ilcm_cold_start(None, ctypes.byref(settings()), None)) == b"ILCM_BAD_BUS"
    assert registers.writes == []


def test_time_out_counts_its_polls(lib):
    registers = Registers(cycles=10_000)
    found = bringup_c.Calibration()
    assert run(lib, lib.ilcm_cold_start, registers, settings(poll_cycles=16, poll_limit=4), ctypes.byref(found)) == \
        ("ILCM_TIMEOUT", "not locked after 4 polls of 16 cycles (state 2)")
    assert registers.now == 64


def test_cal_fail_is_reported_with_its_status(lib):
    registers = Registers(cycles=200, outcome=CAL_FAIL_STATUS)
    found = bringup_c.Calibration()
    assert run(lib, lib.ilcm_cold_start, registers, settings(), ctypes.byref(found)) == \
        ("ILCM_CAL_FAIL", "cal_fail after 256 cycles (STATUS 0x0049)")


def test_lock_lost_is_not_taken_for_lock(lib):
    registers = Registers(cycles=0, outcome=LOCKED_STATUS | 0x0020)
    found = bringup_c.Calibration()
    assert run(lib, lib.ilcm_cold_start, registers, settings(poll_limit=3), ctypes.byref(found))[0] == "ILCM_TIMEOUT"


def test_a_register_that_drops_a_bit_fails_its_readback(lib):
    registers = Registers(stuck_bits=0x0200)
    stored = bringup_c.Calibration(*STORED)
    assert run(lib, lib.ilcm_warm_start, registers, settings(), ctypes.byref(stored)) == \
        ("ILCM_READBACK", "CODE reads back 0x00bc after writing 0x02bc")


def test_a_garbled_source_does_not_build(tmp_path):
    source = tmp_path / "garbled.c"
    source.write_text(bringup_c.SOURCE.read_text().replace("return succeed();", "return succeed()", 1))
    with pytest.raises(RuntimeError, match="gcc could not build garbled.c"):
        bringup_c.build(tmp_path, source)


def test_register_fields_come_from_the_generated_header():
    assert bringup_c.register_field("ILCM_LATENCY_ADDR") == 8
    assert bringup_c.register_field("ILCM_STATUS_LOCKED_MASK") == 0x10
    with pytest.raises(RuntimeError, match="ILCM_NO_SUCH_FIELD"):
        bringup_c.register_field("ILCM_NO_SUCH_FIELD")


def test_waiting_alone_takes_the_default_polls(lib):
    registers = Registers(cycles=100)
    registers.started = 0
    bus = bringup_c.make_bus(registers.read, registers.write, registers.wait)
    assert lib.ilcm_status_name(lib.ilcm_wait_for_lock(ctypes.byref(bus), None)) == b"ILCM_OK"
    assert registers.now == 128
    assert lib.ilcm_status_name(lib.ilcm_wait_for_lock(None, None)) == b"ILCM_BAD_BUS"
