"""Cases of the logic bench: ilcm_logic closed around the model's plant."""

import json
import math
import os
import re
import sys
from collections import deque
from pathlib import Path

import cocotb

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[2])]
from link import CYCLES_PER_TICK, Link, reset  # noqa: E402
from model.logic import Registers, slip_limit  # noqa: E402
from model.parameters import load_corner_sets  # noqa: E402
from model.plant import Plant  # noqa: E402

# tt, slow and fast sets from runs of bench model, written by scripts/logic_corners.py
SETS = load_corner_sets(Path(__file__).resolve().parents[2] / "tests/cases/logic_corners.json")

COLD_START_US = 20.0
SLOW_START_US = 60.0
HOLD_US = 20.0
REFERENCE_DROP_NS = 100.0
RELOCK_US = 20.0
MONITOR_US = 4096 / 306.25 + 1.0
GEAR_CHANGE_US = 2.0
SPUR_RATIO = 0.01
RAMP_CYCLES = 312_500
RAMP_ENDS_C = (-40.0, 125.0)
COUNT_HZ = 4.88e6
COUNT_TARGET = 1024
COUNT_WINDOW = 64
# the counter's window codes: 64, 128 (the long fine count) and 1024 cycles
WINDOWS = {0: 64, 1: 128, 2: 1024}
COUNT_TOLERANCE = 1.5
OUTSIDE_HZ = 100e6
# a slip ends lock once the run of one decision passes the limit, which the hit's own
# decisions reach within a few cycles (flop clock, retiming and the monitor's register)
SLIP_LIMIT = slip_limit(Registers().slow_k)
SLIP_CYCLES = SLIP_LIMIT + 16

STATES = ["RESET", "START", "BAND_SEARCH", "FINE", "INJECT", "ALIGN", "CENTRE", "TRACK", "LOCKED",
          "CAL_FAIL"]

# Checks that fail for a known reason and stay in as listed misses: a pattern that the
# whole case name matches, the check, and the reason. The first match gives the reason.
LISTED = []


class Case:
    """Checks of one case, appended to the results file as they are made."""

    def __init__(self, name):
        self.name = name
        self.path = os.environ["LOGIC_RESULTS"]
        self._write({"case": name, "begin": True})

    def _write(self, record):
        with open(self.path, "a") as results:
            results.write(json.dumps(record) + "\n")

    def check(self, check, passed, detail=""):
        record = {"case": self.name, "check": check, "passed": bool(passed), "detail": detail}
        for pattern, listed_check, reason in LISTED:
            if listed_check == check and re.fullmatch(pattern, self.name):
                record["listed" if not passed else "listed_but_passed"] = reason
                break
        self._write(record)
        cocotb.log.info("%s %s: %s %s", "pass" if passed else "FAIL", self.name, check, detail)
        return passed

    def done(self):
        self._write({"case": self.name, "done": True})


def ticks(link, microseconds):
    return math.ceil(microseconds * 1e-6 * link.fref / CYCLES_PER_TICK)


def state(dut):
    value = dut.dut.sequencer.state.value
    return STATES[value.to_unsigned()] if value.is_resolvable else "unknown"


def nearest_band_error(params, fref, temperature):
    target = 16 * fref
    return min(abs(params.frequency(band, 512, temperature) - target) for band in range(8))


def straps(dut, warm=False, band=3, code=512, trim=8):
    dut.cal_valid.value = int(warm)
    dut.cal_band.value = band
    dut.cal_code.value = code
    dut.cal_trim.value = trim


async def start(dut, params, fref=None, slot=0, temperature=None, extra_latency=0, stored=None):
    """A new plant and a reset, cold unless a stored (band, code, trim) is given."""
    if fref is not None:
        params = params.replace(fref_hz=fref)
    plant = Plant(params, temperature=temperature, slot=slot)
    link = Link(dut, plant, extra_latency=extra_latency)
    if stored is None:
        straps(dut)
    else:
        straps(dut, True, *stored)
    dut.reg_write.value = 0
    dut.reg_read.value = 0
    await reset(link)
    link.ticks = 0
    return plant, link


async def until_locked(link, limit_us):
    """Time from reset release to locked, or None on cal_fail or time-out."""
    begin = link.ticks
    await link.run(ticks(link, limit_us), until=lambda run: run.drive.locked or run.drive.cal_fail)
    if link.drive.locked:
        return (link.ticks - begin) * CYCLES_PER_TICK / link.fref * 1e6
    return None


class Watch:
    """Counts clk_logic cycles in which the logic or the plant is out of lock, and the
    longest run of one retimed decision."""

    def __init__(self, link):
        self.band = link.drive.band
        self.logic_out = 0
        self.plant_out = 0
        self.lost = 0
        self.band_moves = 0
        self.failed = 0
        self.hold_path_on = 0
        self.hold_en = link.dut.hold_en
        self.offsets = []
        self.decision = link.dut.dut.decision
        self.previous = None
        self.run = 0
        self.longest_run = 0
        link.watchers.append(self)

    def __call__(self, link):
        drive = link.drive
        self.logic_out += not drive.locked
        self.plant_out += not link.plant.locked
        self.lost += drive.lock_lost
        self.band_moves += drive.band != self.band
        self.failed += drive.cal_fail
        self.hold_path_on += str(self.hold_en.value) != "0"
        self.offsets.append(link.plant.offset_hz)
        decision = str(self.decision.value)
        self.run = self.run + 1 if decision == self.previous else 1
        self.previous = decision
        self.longest_run = max(self.longest_run, self.run)


async def hold_lock(case, link, microseconds=HOLD_US, after=""):
    """Checks that lock holds and is centred after the logic reports it.

    The spur is about 20 log(offset / fref), so -40 dBc needs the mean offset within
    fref / 100 over the second half of the hold.
    """
    watch = Watch(link)
    await link.run(ticks(link, microseconds))
    link.watchers.remove(watch)
    plant = link.plant
    suffix = f" {after}" if after else ""
    case.check("lock held" + suffix, watch.logic_out == 0 and watch.lost == 0 and watch.failed == 0,
               f"{watch.logic_out} cycles unlocked, {watch.lost} with lock_lost in {microseconds} us")
    case.check("plant locked" + suffix, watch.plant_out == 0, f"{watch.plant_out} cycles out of lock")
    case.check("hold path off in lock" + suffix, watch.hold_path_on == 0, f"hold_en high for {watch.hold_path_on} cycles")
    case.check("decision runs below the slip limit" + suffix, watch.longest_run <= SLIP_LIMIT,
               f"longest {watch.longest_run} cycles against {SLIP_LIMIT}")
    tail = watch.offsets[len(watch.offsets) // 2:]
    mean = sum(tail) / len(tail)
    case.check("centred within the spur budget" + suffix, abs(mean) <= SPUR_RATIO * plant.fref,
               f"mean offset {mean / 1e6:+.2f} MHz against {SPUR_RATIO * plant.fref / 1e6:.2f}, "
               f"lead {plant.lead(link.drive.trim) * 1e12:+.1f} ps, trim {link.drive.trim}")
    return watch


class Counts:
    """Each count made with injection off, against the plant's offset in the middle of its window."""

    def __init__(self, dut, link):
        self.done = dut.dut.counter.done
        self.count = dut.dut.count
        self.window = dut.dut.counter.window_count
        self.offsets = deque(maxlen=max(WINDOWS.values()) // 2)
        self.errors = []
        self.long_counts = 0
        link.watchers.append(self)

    def __call__(self, link):
        self.offsets.append(link.plant.offset_hz)
        if link.drive.inj_en or self.done.value != 1:
            return
        window = WINDOWS[self.window.value.to_unsigned()]
        self.long_counts += window != COUNT_WINDOW
        expected = COUNT_TARGET * window / COUNT_WINDOW * (1 + self.offsets[-(window // 2)] / (16 * link.fref))
        self.errors.append(self.count.value.to_unsigned() - expected)


class Alignments:
    """The flop's lead each time the sequencer leaves ALIGN."""

    def __init__(self, dut, link):
        self.dut = dut
        self.previous = None
        self.leads = []
        link.watchers.append(self)

    def __call__(self, link):
        now = state(self.dut)
        if self.previous == "ALIGN" and now != "ALIGN":
            self.leads.append(link.plant.lead(link.drive.trim))
        self.previous = now

    def check(self, case, link, after=""):
        """The right slot reads late by less than half an output period; its neighbours
        are a whole output period away."""
        link.watchers.remove(self)
        half_output = 0.5 / (16 * link.fref)
        case.check("every alignment ends on the right slot, reading late" + (f" {after}" if after else ""),
                   self.leads and all(-half_output < lead <= 0 for lead in self.leads),
                   "leads " + ", ".join(f"{lead * 1e12:+.1f}" for lead in self.leads) + " ps")


async def cold_start_checks(case, dut, params, fref=None, slot=0, temperature=None, extra_latency=0):
    plant, link = await start(dut, params, fref, slot, temperature, extra_latency)
    counts = Counts(dut, link)
    alignments = Alignments(dut, link)
    locked_us = await until_locked(link, SLOW_START_US)
    link.watchers.remove(counts)
    alignments.check(case, link)
    case.check("no unknown output after reset", link.unknown == 0, f"{link.unknown} cycles")
    worst = max(counts.errors, key=abs, default=math.inf)
    case.check("counts match the plant's frequency", len(counts.errors) >= 3 and abs(worst) <= COUNT_TOLERANCE,
               f"{len(counts.errors)} counts, worst {worst:+.2f}")
    case.check("one long fine count", counts.long_counts == 1, f"{counts.long_counts} long counts")
    case.check("locked within 20 us", locked_us is not None and locked_us <= COLD_START_US,
               f"locked at {locked_us} us, state {state(dut)}")
    case.check("no cal_fail", not link.drive.cal_fail, f"state {state(dut)}")
    if locked_us is None:
        return plant, link, None
    band_error = abs(plant.params.frequency(link.drive.band, 512, plant.temperature) - 16 * plant.fref)
    best = nearest_band_error(plant.params, plant.fref, plant.temperature)
    case.check("nearest band", band_error <= best + 2 * COUNT_HZ,
               f"band {link.drive.band}, {band_error / 1e6:.1f} MHz at mid-code, nearest {best / 1e6:.1f}")
    await hold_lock(case, link)
    return plant, link, locked_us


# cases

CORNERS = list(SETS)
REFERENCES = (306.25e6, 312.5e6, 318.75e6)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, fref=list(REFERENCES))
async def cold_start(dut, corner, fref):
    case = Case(f"cold_start {corner} {fref / 1e6:g} MHz")
    await cold_start_checks(case, dut, SETS[corner], fref)
    case.done()


@cocotb.test()
@cocotb.parametrize(fref=[309.1e6, 316.3e6])
async def off_grid(dut, fref):
    case = Case(f"off_grid {fref / 1e6:g} MHz")
    await cold_start_checks(case, dut, SETS["tt"], fref)
    case.done()


@cocotb.test()
@cocotb.parametrize(side=["below", "above"])
async def outside_every_band(dut, side):
    case = Case(f"outside_every_band {side}")
    params = SETS["tt"]
    table = [params.frequency(band, code) for band in range(8) for code in (0, 1023)]
    target = min(table) - OUTSIDE_HZ if side == "below" else max(table) + OUTSIDE_HZ
    plant, link = await start(dut, params, target / 16)
    seen = {"inj_en": 0, "locked": 0}

    def watch(run):
        seen["inj_en"] += run.drive.inj_en
        seen["locked"] += run.drive.locked

    link.watchers.append(watch)
    await link.run(ticks(link, SLOW_START_US), until=lambda run: run.drive.cal_fail)
    failed_us = link.time_us
    await link.run(ticks(link, 5.0))
    case.check("cal_fail", link.drive.cal_fail, f"at {failed_us:.1f} us, state {state(dut)}, "
               f"reference {target / 16e6:.2f} MHz")
    case.check("injection never on", seen["inj_en"] == 0, f"{seen['inj_en']} cycles")
    case.check("locked never high", seen["locked"] == 0, f"{seen['locked']} cycles")
    case.done()


@cocotb.test()
@cocotb.parametrize(gap_cycles=[4, 3125])
async def reference_loss(dut, gap_cycles):
    case = Case(f"reference_loss {gap_cycles} cycles")
    plant, link, locked_us = await cold_start_checks(case, dut, SETS["tt"])
    if locked_us is None:
        case.done()
        return
    alignments = Alignments(dut, link)
    link.set_reference(False)
    gap_ticks = max(1, gap_cycles // CYCLES_PER_TICK)
    drop = ticks(link, REFERENCE_DROP_NS / 1000.0)
    if gap_ticks > drop:
        await link.run(drop)
        drive = link.drive
        case.check("locked low, lock_lost high, injection off within 100 ns",
                   not drive.locked and drive.lock_lost and not drive.inj_en,
                   f"locked {drive.locked}, lock_lost {drive.lock_lost}, inj_en {drive.inj_en}")
        await link.run(gap_ticks - drop)
        case.check("stays off through the gap", not link.drive.locked and not link.drive.inj_en,
                   f"locked {link.drive.locked}, inj_en {link.drive.inj_en}")
    else:
        await link.run(gap_ticks)
    link.set_reference(True)

    # A short gap passes the reference monitor, but the frequency monitor's window
    # that holds it counts one div_out cycle too many for each missing reference cycle.
    begin = link.ticks
    await link.run(ticks(link, MONITOR_US), until=lambda run: run.drive.lock_lost)
    case.check("lock_lost within one monitor window", link.drive.lock_lost,
               f"{(link.ticks - begin) * CYCLES_PER_TICK / link.fref * 1e6:.1f} us after the return")
    begin = link.ticks
    await link.run(ticks(link, RELOCK_US),
                   until=lambda run: run.drive.locked and not run.drive.lock_lost and run.plant.locked)
    relock_us = (link.ticks - begin) * CYCLES_PER_TICK / link.fref * 1e6
    case.check("locked again within 20 us", link.drive.locked and not link.drive.lock_lost,
               f"{relock_us:.1f} us, state {state(dut)}")
    alignments.check(case, link, "after relock")
    await hold_lock(case, link, after="after relock")
    case.done()


@cocotb.test()
@cocotb.parametrize(offset_mhz=["fL+1", 25, 40])
async def offset_step(dut, offset_mhz):
    case = Case(f"offset_step to {offset_mhz} MHz")
    plant, link, locked_us = await cold_start_checks(case, dut, SETS["tt"])
    if locked_us is None:
        case.done()
        return

    # The free-running frequency steps up through the temperature, which the plant
    # lets a run change between steps; for the loop this is a reference step down.
    target = plant.fl + 1e6 if offset_mhz == "fL+1" else offset_mhz * 1e6
    alignments = Alignments(dut, link)
    plant.temperature += (target - plant.offset_hz) / plant.params.drift_hz_per_k
    await link.run(1)
    stepped = plant.offset_hz
    begin = link.ticks
    await link.run(ticks(link, MONITOR_US), until=lambda run: run.drive.lock_lost)
    case.check("lock_lost within one monitor window", link.drive.lock_lost,
               f"{(link.ticks - begin) * CYCLES_PER_TICK / link.fref * 1e6:.1f} us after a step to "
               f"{stepped / 1e6:+.1f} MHz")
    begin = link.ticks
    await link.run(ticks(link, RELOCK_US),
                   until=lambda run: run.drive.locked and not run.drive.lock_lost and run.plant.locked)
    relock_us = (link.ticks - begin) * CYCLES_PER_TICK / link.fref * 1e6
    case.check("locked again within 20 us", link.drive.locked and not link.drive.lock_lost,
               f"{relock_us:.1f} us, state {state(dut)}, band {link.drive.band}")
    alignments.check(case, link, "after relock")
    await hold_lock(case, link, after="after relock")
    case.done()


@cocotb.test()
@cocotb.parametrize(target=STATES)
async def reset_in_state(dut, target):
    case = Case(f"reset_in_state {target}")
    params = SETS["tt"]
    if target == "CAL_FAIL":
        # a reference below every band, which the plant swaps for a good one during reset
        lowest = min(params.frequency(band, 1023) for band in range(8))
        plant, link = await start(dut, params, (lowest - OUTSIDE_HZ) / 16)
    else:
        plant, link = await start(dut, params)
    reached = await link.run(ticks(link, SLOW_START_US), until=lambda run: state(dut) == target)
    case.check("state reached", reached, f"state {state(dut)}")
    dut.rst_n.value = 0
    await link.run(2)
    drive = link.drive
    at_reset = (drive.inj_en, drive.hold, drive.locked, drive.lock_lost, drive.cal_fail, drive.code, drive.band,
                drive.trim)
    case.check("outputs at their reset values", at_reset == (0, 0, 0, 0, 0, 512, 3, 8),
               "inj_en, hold, locked, lock_lost, cal_fail, code, band, trim = " + str(at_reset))
    if target == "CAL_FAIL":
        plant = Plant(params)
        link.use_plant(plant)
    dut.rst_n.value = 1
    link.ticks = 0
    locked_us = await until_locked(link, SLOW_START_US)
    case.check("locked within 20 us of release", locked_us is not None and locked_us <= COLD_START_US,
               f"locked at {locked_us} us, state {state(dut)}")
    if locked_us is not None:
        await hold_lock(case, link, HOLD_US / 2, after="after release")
    case.done()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, slot=list(range(16)))
async def slot_alignment(dut, corner, slot):
    case = Case(f"slot_alignment {corner} from slot {slot}")
    await cold_start_checks(case, dut, SETS[corner], slot=slot)
    case.check("holds within 16", dut.dut.sequencer.holds.value.to_unsigned() <= 16,
               f"{dut.dut.sequencer.holds.value.to_unsigned()} holds in the last alignment")
    case.done()


@cocotb.test()
async def warm_start(dut):
    case = Case("warm_start")
    plant, link, locked_us = await cold_start_checks(case, dut, SETS["tt"])
    if locked_us is None:
        case.done()
        return
    band, code, trim = link.drive.band, link.drive.code, link.drive.trim
    plant, link = await start(dut, SETS["tt"], stored=(band, code, trim))
    watch = Watch(link)
    watch.band = band
    locked_us = await until_locked(link, SLOW_START_US)
    link.watchers.remove(watch)
    case.check("warm start locked within 20 us", locked_us is not None and locked_us <= COLD_START_US,
               f"locked at {locked_us} us, state {state(dut)}")
    case.check("no band search", watch.band_moves == 0, f"{watch.band_moves} cycles off band {band}")
    if locked_us is not None:
        await hold_lock(case, link, HOLD_US / 2, after="after warm start")
    case.done()


@cocotb.test()
@cocotb.parametrize(direction=["rise", "fall"])
async def thermal_ramp(dut, direction):
    case = Case(f"thermal_ramp {direction}")
    first, last = RAMP_ENDS_C if direction == "rise" else RAMP_ENDS_C[::-1]
    plant, link, locked_us = await cold_start_checks(case, dut, SETS["tt"], temperature=first)
    if locked_us is None:
        case.done()
        return
    watch = Watch(link)
    cycles = 0

    def ramp(run):
        nonlocal cycles
        cycles += CYCLES_PER_TICK
        run.plant.temperature = first + (last - first) * min(1.0, cycles / RAMP_CYCLES)

    link.watchers.insert(0, ramp)
    await link.run(RAMP_CYCLES // CYCLES_PER_TICK)
    link.watchers.clear()
    case.check("locked through the ramp", watch.logic_out == 0 and watch.lost == 0 and watch.failed == 0,
               f"{watch.logic_out} cycles unlocked, {watch.lost} with lock_lost, ended at {plant.temperature:.1f} C")
    case.check("plant locked through the ramp", watch.plant_out == 0, f"{watch.plant_out} cycles out of lock")
    case.check("decision runs below the slip limit through the ramp", watch.longest_run <= SLIP_LIMIT,
               f"longest {watch.longest_run} cycles against {SLIP_LIMIT}")
    case.check("start band kept", watch.band_moves == 0, f"band {link.drive.band}, code {link.drive.code}")
    worst = max(abs(offset) for offset in watch.offsets)
    case.check("offset within the lock range", worst < plant.fl, f"worst {worst / 1e6:.2f} MHz")
    case.done()


@cocotb.test()
@cocotb.parametrize(extra=[0, 1])
async def gear_change(dut, extra):
    case = Case(f"gear_change latency +{extra}")
    plant, link = await start(dut, SETS["tt"], extra_latency=extra)
    entered = {}

    def watch(run):
        now = state(dut)
        if now == "TRACK":
            entered.setdefault("track", run.ticks)
        elif now != "LOCKED":
            entered.pop("track", None)

    link.watchers.append(watch)
    locked_us = await until_locked(link, SLOW_START_US)
    link.watchers.remove(watch)
    case.check("locked within 20 us", locked_us is not None and locked_us <= COLD_START_US,
               f"locked at {locked_us} us, state {state(dut)}")
    if locked_us is not None:
        case.check("locked from TRACK", "track" in entered, f"state {state(dut)}")
    if locked_us is not None and "track" in entered:
        track_us = (link.ticks - entered["track"]) * CYCLES_PER_TICK / link.fref * 1e6
        case.check("gear change within 2 us of tracking", track_us <= GEAR_CHANGE_US, f"{track_us:.2f} us")
        await hold_lock(case, link)
    case.done()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, side=["ahead", "behind"])
async def slot_slip(dut, corner, side):
    case = Case(f"slot_slip {corner} one slot {side}")
    plant, link, locked_us = await cold_start_checks(case, dut, SETS[corner])
    if locked_us is None:
        case.done()
        return

    # The reference jumps by one output period, faster than the lock can follow, so the
    # oscillator keeps its phase and the divider is left one slot ahead or behind.
    alignments = Alignments(dut, link)
    states = set()

    def visited(run):
        states.add(state(dut))

    link.watchers.append(visited)
    plant.shift_reference((1 if side == "ahead" else -1) / plant.fout)
    begin = link.ticks
    await link.run(SLIP_CYCLES, until=lambda run: not run.drive.locked)
    case.check(f"locked low within {SLIP_CYCLES} cycles of the hit", not link.drive.locked,
               f"{link.ticks - begin} cycles, {(link.ticks - begin) * CYCLES_PER_TICK / link.fref * 1e6:.1f} us, "
               f"lock_lost {link.drive.lock_lost}, state {state(dut)}")
    await link.run(ticks(link, RELOCK_US) - (link.ticks - begin),
                   until=lambda run: run.drive.locked and not run.drive.lock_lost and run.plant.locked)
    relock_us = (link.ticks - begin) * CYCLES_PER_TICK / link.fref * 1e6
    case.check("locked again within 20 us of the hit", link.drive.locked and not link.drive.lock_lost,
               f"{relock_us:.1f} us, state {state(dut)}")
    case.check("aligned again by holds, no band search", "ALIGN" in states and not states & {"BAND_SEARCH", "FINE"},
               "states " + ", ".join(sorted(states)))
    slips = dut.dut.slips.value.to_unsigned()
    case.check("one slip in STATUS.SLIPS", slips == 1, f"SLIPS {slips}")
    link.watchers.remove(visited)
    alignments.check(case, link, "after the slip")
    await hold_lock(case, link, after="after the slip")
    case.done()
