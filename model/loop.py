"""Plant and logic run together, and the rows that the model bench prints."""

import dataclasses
import math
import time

import numpy as np

from model import noise
from model.logic import Logic, Registers
from model.plant import Plant

REFERENCE_RANGE_HZ = (306.25e6, 318.75e6)
RAMP_CYCLES = 312_500
RAMP_LOW_C = -40.0
RAMP_HIGH_C = 125.0
COLD_START_LIMIT_US = 60.0


@dataclasses.dataclass
class Run:
    plant: Plant
    logic: Logic
    cycles: int
    locked_at: int = None
    unlocked_cycles: int = 0
    trace: dict = None


def run(params, cycles, fref_hz=None, slot=0, phase=0.0, registers=None, straps=None,
        temperature=None, stop_when_locked=False, trace=False):
    """Plant and logic from reset release, one reference cycle a step.

    temperature is a constant or a function of the reference cycle. With trace, the
    state, band, code, offset and lead are kept once a clk_logic cycle.
    """
    if fref_hz is not None:
        params = params.replace(fref_hz=fref_hz)
    ramp = temperature if callable(temperature) else None
    plant = Plant(params, None if ramp else temperature, slot=slot, phase=phase)
    logic = Logic(registers, straps)
    record = {"cycle": [], "state": [], "band": [], "code": [], "offset_hz": [],
              "lead_s": [], "locked": []} if trace else None

    flop = 0
    locked_at = None
    unlocked = 0
    start_band = None
    advance = plant.advance
    clock = logic.clock
    for k in range(cycles):
        if k & 3 == 0:
            clock(flop, plant.count)
            if logic.locked and locked_at is None:
                locked_at = k
                start_band = logic.band
                if stop_when_locked:
                    break
            if stop_when_locked and logic.state == "CAL_FAIL":
                break
            if trace:
                record["cycle"].append(k)
                record["state"].append(logic.state)
                record["band"].append(logic.band)
                record["code"].append(logic.dac_code)
                record["offset_hz"].append(plant.offset_hz)
                record["lead_s"].append(plant.lead(logic.trim))
                record["locked"].append(plant.locked)
        if ramp is not None:
            plant.temperature = ramp(k)
        early = advance(logic.band, logic.dac_code, logic.inj_en, logic.hold, logic.trim)
        if k & 7 == 0:
            flop = early
        if locked_at is not None and not (plant.locked and logic.locked and logic.band == start_band):
            unlocked += 1
    return Run(plant, logic, cycles, locked_at, unlocked, record)


def cold_start(params, fref_hz=None, slot=0, registers=None, limit_us=COLD_START_LIMIT_US):
    """Reset release to locked in us, or (None, final state)."""
    fref = params.fref_hz if fref_hz is None else fref_hz
    registers = registers or registers_for(params)
    cycles = int(limit_us * 1e-6 * fref)
    result = run(params, cycles, fref_hz=fref, slot=slot, registers=registers, stop_when_locked=True)
    if result.locked_at is None:
        return None, result.logic.state
    return result.locked_at / fref * 1e6, result.logic.state


def decision_latency(params):
    """clk_logic cycles from a code step to a decision that has seen it.

    Code register 1, DAC settling, the lock's own time constant 1 / (2 pi fL), up to 2
    for the flop (it clocks every second cycle) and 2 for the retiming flops.
    """
    logic_period = 4.0 / params.fref_hz
    dac = math.ceil(params.dac_settle_s / logic_period)
    lock = math.ceil(1.0 / (2.0 * math.pi * params.lock_range_hz) / logic_period)
    return 1 + dac + lock + 2 + 2


def registers_for(params):
    """Register defaults, with LATENCY set to the decision latency and CENTRE_ANGLE to
    sin(theta_c) in 128ths where the set has a slope."""
    angle = params.centre_angle_rad
    centre_angle = 0 if angle is None else max(-128, min(127, round(128 * math.sin(angle))))
    return Registers(latency=min(15, decision_latency(params)), centre_angle=centre_angle)


# rows

def lock_range_mhz(params):
    return params.lock_range_hz / 1e6


def tracking_bw_khz(params, registers=None):
    """Slow gear's slope over 2 pi times a one-LSB disturbance.

    The slow gear moves one LSB every slow_k clk_logic cycles at most, so a one-LSB
    sinusoid is followed up to f_logic / (2 pi slow_k).
    """
    registers = registers or registers_for(params)
    return params.fref_hz / 4.0 / (2.0 * math.pi * registers.slow_k) / 1e3


def reference_grid(step_hz=0.5e6):
    low, high = REFERENCE_RANGE_HZ
    points = int(round((high - low) / step_hz))
    return [low + i * (high - low) / points for i in range(points + 1)]


def cold_start_sweep(params, references=None, slots=range(16), registers=None):
    """Every (fref, slot) pair's (time to lock in us or None, final state)."""
    references = reference_grid() if references is None else references
    registers = registers or registers_for(params)
    return {(fref, slot): cold_start(params, fref, slot, registers)
            for fref in references for slot in slots}


# two references off the 0.5 MHz grid, as in the logic bench
OFF_GRID_HZ = (309.1e6, 316.3e6)


def cold_start_references():
    return reference_grid() + list(OFF_GRID_HZ)


def cold_start_figures(params, registers=None, references=None, slots=range(16), limit_us=COLD_START_LIMIT_US):
    """Worst time to lock over the references and slots, and the starts that never locked.

    A start that never locks counts as the run's limit in the worst time, so the figure is
    always finite and the failures are a figure of their own.
    """
    references = cold_start_references() if references is None else references
    results = cold_start_sweep(params, references, slots, registers)
    times = [value[0] for value in results.values()]
    failed = sum(1 for value in times if value is None)
    return max(limit_us if value is None else value for value in times), failed


def cold_start_us(params, registers=None, references=None, slots=range(16)):
    return cold_start_figures(params, registers, references, slots)[0]


def ramp_unlocked_cycles(params, rising, registers=None):
    """Cold start at one end of the range, then 1 ms to the other end.

    Counted from the first locked cycle to the end of the ramp: reference cycles where
    the plant slips, `locked` is low or the band is not the one chosen at start. A cold
    start that never locks counts the whole ramp.
    """
    first, last = (RAMP_LOW_C, RAMP_HIGH_C) if rising else (RAMP_HIGH_C, RAMP_LOW_C)
    registers = registers or registers_for(params)
    start = run(params, int(COLD_START_LIMIT_US * 1e-6 * params.fref_hz), registers=registers,
                temperature=first, stop_when_locked=True).locked_at
    if start is None:
        return RAMP_CYCLES

    def temperature(k):
        return first + (last - first) * min(1.0, max(0.0, (k - start) / RAMP_CYCLES))

    result = run(params, start + RAMP_CYCLES, registers=registers, temperature=temperature)
    if result.locked_at is None:
        return RAMP_CYCLES
    return result.unlocked_cycles


def ramp_rise_unlocked_cycles(params, registers=None):
    return ramp_unlocked_cycles(params, True, registers)


def ramp_fall_unlocked_cycles(params, registers=None):
    return ramp_unlocked_cycles(params, False, registers)


def jitter_terms_ps(params):
    return {name: value * 1e12 for name, value in noise.jitter_terms(params).items()}


def jitter_ps(params):
    return jitter_terms_ps(params)["total"]


def phase_step_response(params, step_s, cycles=64, offset_hz=0.0):
    """Output delay after the reference is delayed by step_s, tracking frozen.

    The oscillator starts at its stationary angle for offset_hz; the first sample is the
    cycle of the step, before any correction.
    """
    fl = params.lock_range_hz
    if abs(offset_hz) >= fl:
        raise ValueError("the offset is outside the lock range")
    fout = params.fout_hz
    beta = 2.0 * math.pi * fl / params.fref_hz
    walk = 2.0 * math.pi * offset_hz / params.fref_hz
    settled = math.asin(offset_hz / fl)
    theta = settled + 2.0 * math.pi * fout * step_s
    times = np.arange(cycles) / params.fref_hz
    delays = np.empty(cycles)
    for k in range(cycles):
        delays[k] = step_s - (theta - settled) / (2.0 * math.pi * fout)
        theta += walk - beta * math.sin(theta)
    return times, delays


def rows(params, registers=None, jitter=True):
    """Every model row with its CPU seconds; jitter=False leaves out the jitter row, for a set
    without noise figures."""
    cold = {}

    def cold_start(index):
        if not cold:
            cold["figures"] = cold_start_figures(params, registers)
        return cold["figures"][index]

    functions = {
        "lock_range_mhz": lambda: lock_range_mhz(params),
        "tracking_bw_khz": lambda: tracking_bw_khz(params, registers),
        "cold_start_us": lambda: cold_start(0),
        "cold_start_failed": lambda: cold_start(1),
        "ramp_rise_unlocked_cycles": lambda: ramp_rise_unlocked_cycles(params, registers),
        "ramp_fall_unlocked_cycles": lambda: ramp_fall_unlocked_cycles(params, registers),
        "jitter_ps": lambda: jitter_ps(params),
    }
    if not jitter:
        del functions["jitter_ps"]
    figures = {}
    seconds = {}
    for name, function in functions.items():
        begin = time.process_time()
        figures[name] = function()
        seconds[name] = time.process_time() - begin
    return figures, seconds
