"""Cases of the bring-up bench: the C code on the register bus of ilcm_logic around the model."""

import ctypes
import os
import sys
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import ValueChange

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[2])]
import bringup_c  # noqa: E402
from link import CYCLES_PER_TICK  # noqa: E402
from logic_cases import COLD_START_US, OUTSIDE_HZ, SETS, Case, start, state  # noqa: E402

POLL_CYCLES = 64
POLL_LIMIT = 64
SIMULATION_US = 80.0
CTRL = bringup_c.register_field("ILCM_CTRL_ADDR")

# the cold start's calibration, for the warm start that follows it
stored = {}


class RegisterBus:
    """Register cycles on the harness's bus, each starting half a cycle after a clk_logic edge."""

    def __init__(self, dut, link):
        self.dut = dut
        self.link = link
        self.writes = []
        self.started = None

    async def write(self, address, value):
        dut = self.dut
        await ValueChange(dut.tick)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        self.writes.append((address, value))
        if address == CTRL:
            self.started = self.link.ticks
        await ValueChange(dut.tick)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await ValueChange(dut.tick)
        dut.reg_addr.value = address
        dut.reg_read.value = 1
        await ValueChange(dut.tick)
        dut.reg_read.value = 0
        return dut.reg_rdata.value.to_unsigned()

    async def wait(self, cycles):
        for _ in range(cycles):
            await ValueChange(self.dut.tick)


class Bringup:
    """The C library on one started plant, with the plant stepping in its own task."""

    def __init__(self, dut, link):
        self.lib = bringup_c.load(os.environ["ILCM_BRINGUP_LIB"])
        self.bus = RegisterBus(dut, link)
        self.c_bus = bringup_c.make_bus(resume(self.bus.read), resume(self.bus.write), resume(self.bus.wait))
        self.link = link
        self.stop = False
        self.stepping = cocotb.start_soon(link.run(round(SIMULATION_US * 1e-6 * link.fref / CYCLES_PER_TICK),
                                                   until=lambda run: self.stop))

    async def call(self, name, settings, calibration):
        function = getattr(self.lib, name)

        def blocking():
            return function(ctypes.byref(self.c_bus), ctypes.byref(settings), ctypes.byref(calibration))

        begin = self.link.ticks
        status = await bridge(blocking)()
        self.elapsed_us = (self.link.ticks - begin) * CYCLES_PER_TICK / self.link.fref * 1e6
        return self.lib.ilcm_status_name(status).decode(), self.lib.ilcm_last_message().decode()

    async def finish(self):
        self.stop = True
        await self.stepping


def settings(latency=None, poll_cycles=POLL_CYCLES, poll_limit=POLL_LIMIT):
    if latency is None:
        latency = bringup_c.register_field("ILCM_LATENCY_LATENCY_RESET")
    return bringup_c.Settings(latency, 0, poll_cycles, poll_limit)


@cocotb.test()
async def cold_start_locks(dut):
    case = Case("cold start at 312.5 MHz")
    plant, link = await start(dut, SETS["tt"])
    bringup = Bringup(dut, link)
    found = bringup_c.Calibration()
    result = await bringup.call("ilcm_cold_start", settings(), found)
    case.check("returns ILCM_OK", result[0] == "ILCM_OK", f"{result[0]}: {result[1]}")
    poll_us = POLL_CYCLES * CYCLES_PER_TICK / link.fref * 1e6
    case.check("locked within 20 us and one poll", bringup.elapsed_us <= COLD_START_US + poll_us,
               f"{bringup.elapsed_us:.1f} us")
    case.check("logic and plant locked", link.drive.locked and plant.locked,
               f"locked {link.drive.locked}, plant locked {plant.locked}, offset {plant.offset_hz / 1e6:+.2f} MHz")
    case.check("calibration read back", (found.band, found.trim) == (link.drive.band, link.drive.trim)
               and found.code <= 1023, f"band {found.band}, code {found.code}, trim {found.trim}; "
               f"outputs band {link.drive.band}, trim {link.drive.trim}")
    await bringup.finish()
    if result[0] == "ILCM_OK":
        stored.update(band=found.band, code=found.code, trim=found.trim)
    case.done()


@cocotb.test()
async def warm_start_locks(dut):
    case = Case("warm start from the stored calibration")
    if not case.check("cold start stored a calibration", bool(stored), str(stored or "none stored")):
        case.done()
        return
    calibration = bringup_c.Calibration(stored["band"], stored["code"], stored["trim"])
    plant, link = await start(dut, SETS["tt"])
    searched = []
    restarted = []

    # band search counts only once CTRL.START has taken the sequencer back to RESET
    def watch(run):
        now = state(dut)
        if bringup.bus.started is not None and now == "RESET":
            restarted.append(run.ticks)
        if restarted and now == "BAND_SEARCH":
            searched.append(run.ticks)

    bringup = Bringup(dut, link)
    link.watchers.append(watch)
    result = await bringup.call("ilcm_warm_start", settings(), calibration)
    link.watchers.remove(watch)
    case.check("returns ILCM_OK", result[0] == "ILCM_OK", f"{result[0]}: {result[1]}")
    case.check("logic and plant locked", link.drive.locked and plant.locked,
               f"locked {link.drive.locked}, plant locked {plant.locked}")
    case.check("stored band in use, no band search", link.drive.band == calibration.band and restarted
               and not searched,
               f"band {link.drive.band}, stored {calibration.band}, {len(searched)} cycles of band search")
    await bringup.finish()
    case.done()


@cocotb.test()
@cocotb.parametrize(fault=["band", "code", "latency", "timeout", "cal_fail"])
async def errors(dut, fault):
    expected = {"band": ("ILCM_BAD_BAND", "band 8 is over 7"),
                "code": ("ILCM_BAD_CODE", "code 1024 is over 1023"),
                "latency": ("ILCM_BAD_LATENCY", "latency 0: the fast gear needs 1 to 15 decisions a step"),
                "timeout": ("ILCM_TIMEOUT", "not locked after 2 polls of 16 cycles"),
                "cal_fail": ("ILCM_CAL_FAIL", "cal_fail after")}[fault]
    case = Case(f"error {fault}")
    params = SETS["tt"]
    fref = None
    if fault == "cal_fail":
        fref = (min(params.frequency(band, 1023) for band in range(8)) - OUTSIDE_HZ) / 16
    plant, link = await start(dut, params, fref)
    bringup = Bringup(dut, link)
    if fault in ("band", "code"):
        calibration = bringup_c.Calibration(8 if fault == "band" else 3, 1024 if fault == "code" else 512, 8)
        result = await bringup.call("ilcm_warm_start", settings(), calibration)
    elif fault == "latency":
        result = await bringup.call("ilcm_cold_start", settings(latency=0), bringup_c.Calibration())
    elif fault == "timeout":
        result = await bringup.call("ilcm_cold_start", settings(poll_cycles=16, poll_limit=2),
                                    bringup_c.Calibration())
    else:
        result = await bringup.call("ilcm_cold_start", settings(), bringup_c.Calibration())
    case.check(f"returns {expected[0]}", result[0] == expected[0] and result[1].startswith(expected[1]),
               f"{result[0]}: {result[1]}")
    if fault in ("band", "code", "latency"):
        case.check("no register written", bringup.bus.writes == [], f"writes {bringup.bus.writes}")
    await bringup.finish()
    case.done()
