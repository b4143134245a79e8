import dataclasses

import pytest

from model import loop
from model.logic import (BandSearch, FreqCounter, Logic, LockDetect, Registers, Straps, TrackFilter, fine_result,
                         slip_limit)
from model.parameters import Parameters
from model.plant import Plant


def linear_bands(params, mid_ghz):
    """Band b runs from mid_ghz[b] + 150 MHz at code 0 to mid_ghz[b] - 150 MHz at 1023."""
    return params.replace(bands=[[[0, (mid + 0.15) * 1e9], [1023, (mid - 0.15) * 1e9]] for mid in mid_ghz])


# tracking filter

@pytest.mark.parametrize("latency, changes", [(5, 7), (9, 4), (4, 8), (0, 32)])
def test_sign_changes_asked_for(latency, changes):
    assert TrackFilter(latency).min_changes == changes


def drive(track, runs, cycles, preset=500):
    decision, left = 1, runs
    for cycle in range(cycles):
        track.clock(decision, 1, preset)
        if track.slow_gear:
            return cycle
        left -= 1
        if left == 0:
            decision, left = 1 - decision, runs
    return None


def test_gear_change_on_runs_of_the_latency():
    assert drive(TrackFilter(5), 5, 400) is not None
    assert drive(TrackFilter(9), 9, 400) is not None


def test_no_gear_change_on_a_beat():
    assert drive(TrackFilter(5), 11, 2000) is None


@pytest.mark.xfail(strict=True, reason="listed miss: at LATENCY 9 the rule asks for only 4 sign changes "
                   "in 64, which a beat in runs of 19 reaches with a 2 LSB excursion")
def test_no_gear_change_on_a_beat_at_the_model_latency():
    assert drive(TrackFilter(9), 19, 2000) is None


def test_slow_gear_steps_once_every_k_decisions():
    track = TrackFilter(5, slow_k=192)
    assert drive(track, 5, 400) is not None
    code = track.output(1, 0)
    for _ in range(192 * 3):
        track.clock(1, 1, 0)
    assert track.output(1, 0) - code == 3


def test_preset_passes_while_disabled():
    track = TrackFilter(5)
    track.clock(1, 0, 321)
    assert track.output(0, 321) == 321
    assert track.code_register == 321


# slot slip

def slip_after(detect, decisions, arm=True, slow_k=192):
    """Clock of the first slip over a sequence of decisions, or None."""
    for cycle, decision in enumerate(decisions):
        detect.clock(arm, False, 0, decision, slow_k)
        if detect.slipped:
            return cycle
    return None


@pytest.mark.parametrize("slow_k", [192, 16, 1023])
def test_slip_after_one_cycle_more_than_the_limit(slow_k):
    # the first cycle of a run starts it, so the limit counts the repeats after it
    assert slip_after(LockDetect(), [0, 1] + [1] * 5000, slow_k=slow_k) == 1 + slip_limit(slow_k) + 1


def test_runs_of_the_slow_gear_in_lock_do_not_slip():
    # 2 K + 12 cycles, the longest run in lock over the model's starts and ramps
    run = 2 * 192 + 12
    decisions = ([1] * run + [0] * run) * 10
    assert slip_after(LockDetect(), decisions) is None


def test_no_slip_while_disarmed():
    detect = LockDetect()
    assert slip_after(detect, [1] * 5000, arm=False) is None
    # a run already on counts from the first armed cycle
    assert slip_after(detect, [1] * (slip_limit(192) + 2)) == slip_limit(192)


def run_until(plant, logic, cycles, until):
    """Plant and logic from where they stand, one reference cycle a step, as model.loop runs them."""
    states = []
    for k in range(cycles):
        clocked = plant.cycle % 4 == 0
        if clocked:
            logic.clock(logic.flop, plant.count)
            states.append(logic.state)
        early = plant.advance(logic.band, logic.dac_code, logic.inj_en, logic.hold, logic.trim)
        if plant.cycle % 8 == 1:
            logic.flop = early
        if clocked and until(logic):
            return k, states
    return None, states


@pytest.mark.parametrize("slots", [1, -1])
def test_slot_slip_is_aligned_again(slots):
    params = Parameters.typical()
    registers = loop.registers_for(params)
    plant = Plant(params, slot=5)
    logic = Logic(registers, Straps(cal_valid=True, cal_band=3, cal_code=488, cal_trim=8))
    logic.flop = 0
    locked_at, _ = run_until(plant, logic, 20000, lambda run: run.locked)
    assert locked_at is not None
    run_until(plant, logic, 2000, lambda run: False)
    assert logic.state == "LOCKED"

    # the reference jumps by one output period: the divider is a slot off, the count on target
    plant.shift_reference(slots / params.fout_hz)
    lead = plant.lead(logic.trim)
    assert abs(abs(lead) - 1 / params.fout_hz) < 0.5 / params.fout_hz
    limit = 4 * (slip_limit(registers.slow_k) + 8)
    fell, states = run_until(plant, logic, limit, lambda run: not run.locked)
    assert fell is not None and logic.lock_lost and logic.state == "INJECT"
    assert "FINE" not in states

    relocked, states = run_until(plant, logic, 20000, lambda run: run.locked)
    assert relocked is not None and (fell + relocked) / params.fref_hz < 20e-6
    assert "ALIGN" in states and "FINE" not in states and "BAND_SEARCH" not in states
    assert not logic.lock_lost and logic.slips == 1
    assert -0.5 / params.fout_hz < plant.lead(logic.trim) <= 0.5 / params.fout_hz


# counters and fine acquisition

@pytest.mark.parametrize("per_cycle, expected", [(16, 1024), (16.25, 1040), (15.75, 1008)])
def test_frequency_count_over_64_cycles(per_cycle, expected):
    counter = FreqCounter()
    total = 0.0
    for cycle in range(80):
        counter.clock(int(total), cycle == 10, 64)
        total += per_cycle
        if counter.done:
            assert counter.count == expected
            assert cycle == 10 + 64
            return
    pytest.fail("the count never finished")


def test_fine_steps_gain_then_secant():
    search = BandSearch()
    search.have_search_count = True
    search.best_error = 10
    search.clock(False, True, 3, 4, 16, False, 0)
    search.clock(False, False, 3, 4, 16, False, 0)
    assert search.code == 512 + 16 * 10
    while search.phase != "COUNT":
        search.clock(False, False, 3, 4, 16, False, 0)
    search.clock(False, False, 3, 4, 16, True, 1024 - 6)
    for _ in range(40):
        search.clock(False, False, 3, 4, 16, False, 0)
        if search.phase == "SETTLE":
            break
    # 672 - (-6)(672 - 512) / (-6 - 10), toward zero
    assert search.code == 612


# sequences on the plant

@pytest.mark.parametrize("target_ghz, band", [(5.02, 3), (4.98, 4)])
def test_band_search_keeps_the_nearest_band(target_ghz, band):
    params = linear_bands(Parameters.typical(), [5.35, 5.25, 5.15, 5.05, 4.95, 4.85, 4.75, 4.65])
    result = loop.run(params, 6000, fref_hz=target_ghz * 1e9 / 16, registers=Registers(centre=False))
    assert result.logic.band_held == band


def test_reference_outside_every_band_fails_calibration():
    params = Parameters.typical()
    time_us, state = loop.cold_start(params, 250e6)
    assert time_us is None and state == "CAL_FAIL"
    result = loop.run(params, 20000, fref_hz=250e6, registers=loop.registers_for(params), trace=True)
    assert result.logic.cal_fail == 1 and result.logic.inj_en == 0
    assert not any(result.trace["locked"][-100:])
    assert result.locked_at is None


@pytest.mark.parametrize("slot", range(16))
def test_alignment_from_every_slot(slot):
    params = Parameters.typical()
    registers = dataclasses.replace(loop.registers_for(params), centre=False)
    result = loop.run(params, 20000, slot=slot, registers=registers, stop_when_locked=True)
    assert result.logic.state == "LOCKED"
    assert abs(result.plant.lead(result.logic.trim)) < 0.5 / params.fout_hz


def test_decision_latency_of_the_typical_set():
    # 1 + ceil(27.0 / 12.8) + ceil(8.33 / 12.8) + 2 + 2
    assert loop.decision_latency(Parameters.typical()) == 9


@pytest.mark.parametrize("fref_hz", [
    312.5e6,
    pytest.param(312.25e6, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: band 3's DAC gain changes at code 512 (0.367 and 0.217 MHz "
        "per LSB in bench osc), so the midpoint of the edge codes is 4.1 MHz from centre")),
])
def test_centring_leaves_the_code_near_centre(fref_hz):
    params = Parameters.typical()
    result = loop.run(params, 20000, fref_hz=fref_hz, registers=loop.registers_for(params),
                      stop_when_locked=True)
    assert result.logic.state == "LOCKED"
    assert abs(result.plant.offset_hz) < 3.06e6


def test_default_registers_lock_at_typical():
    time_us, state = loop.cold_start(Parameters.typical(), registers=Registers())
    assert state == "LOCKED"


def test_phase_step_response():
    params = Parameters.typical()
    step = 20e-12
    times, delays = loop.phase_step_response(params, step, cycles=200)
    beta = 2 * 3.141592653589793 * params.lock_range_hz / params.fref_hz
    assert delays[0] == pytest.approx(0.0, abs=1e-18)
    assert delays[1] == pytest.approx(step * beta, rel=0.02)
    assert delays[-1] == pytest.approx(step, rel=1e-3)
    assert times[1] == pytest.approx(1 / params.fref_hz)
    with pytest.raises(ValueError):
        loop.phase_step_response(params, step, offset_hz=2 * params.lock_range_hz)


@pytest.mark.parametrize("times, worst, failed", [([3.0, 5.0], 5.0, 0), ([5.0, 3.0], 5.0, 0),
                                                 ([3.0, None], loop.COLD_START_LIMIT_US, 1)])
def test_cold_start_row_takes_the_worst(monkeypatch, times, worst, failed):
    answers = iter(times)
    monkeypatch.setattr(loop, "cold_start", lambda *args: (next(answers), "LOCKED"))
    params = Parameters.typical()
    assert loop.cold_start_figures(params, references=[306.25e6, 318.75e6], slots=[0]) == (worst, failed)


def test_cold_start_covers_the_grid_and_two_references_off_it():
    references = loop.cold_start_references()
    assert len(references) == 28 and set(loop.OFF_GRID_HZ) <= set(references)


def test_warm_start_skips_the_search():
    params = Parameters.typical()
    straps = Straps(cal_valid=True, cal_band=3, cal_code=488, cal_trim=8)
    result = loop.run(params, 20000, registers=loop.registers_for(params), straps=straps,
                      stop_when_locked=True, trace=True)
    assert result.logic.state == "LOCKED"
    assert "BAND_SEARCH" not in result.trace["state"] and "CENTRE" not in result.trace["state"]
    assert result.locked_at / params.fref_hz < 3e-6
    assert abs(result.plant.lead(result.logic.trim)) < 0.5 / params.fout_hz


def test_row_figures_of_the_typical_set():
    params = Parameters.typical()
    assert loop.lock_range_mhz(params) == pytest.approx(19.10, abs=0.01)
    # 78.125 MHz / (2 pi 192)
    assert loop.tracking_bw_khz(params) == pytest.approx(64.76, abs=0.01)
    assert loop.tracking_bw_khz(params, Registers(slow_k=96)) == pytest.approx(129.5, abs=0.1)


def test_ramp_counts_cycles_out_of_lock():
    params = Parameters.typical()
    assert loop.ramp_rise_unlocked_cycles(params) == 0
    # ten times the drift is 600 MHz over the ramp, more than a band spans
    steep = params.replace(drift_hz_per_k=10 * params.drift_hz_per_k)
    unlocked = loop.ramp_rise_unlocked_cycles(steep)
    assert 0 < unlocked < loop.RAMP_CYCLES


# alignment offset in the band's own codes

@pytest.mark.parametrize("fine_gain, offset", [(16, 25), (32, 50), (8, 12)])
def test_warm_start_offset_from_the_first_step_gain(fine_gain, offset):
    params = Parameters.typical()
    registers = dataclasses.replace(loop.registers_for(params), fine_gain=fine_gain)
    straps = Straps(cal_valid=True, cal_band=3, cal_code=488, cal_trim=8)
    result = loop.run(params, 200, registers=registers, straps=straps, trace=True)
    assert result.logic.offset == offset
    assert 488 + offset in result.trace["code"]


@pytest.mark.parametrize("fref_hz", [309e6, 316e6])
def test_cold_start_offset_from_the_long_count(fref_hz):
    """The first alignment sits about half of fL_min (7.5 MHz) below target, whatever the fine
    count's residual, and the offset is the one the sequencer works out from the counts."""
    params = Parameters.typical()
    registers = loop.registers_for(params)
    plant = Plant(params.replace(fref_hz=fref_hz))
    logic = Logic(registers)
    logic.flop = 0
    at, _ = run_until(plant, logic, 20000, lambda run: run.state == "INJECT")
    assert at is not None
    search = logic.search
    centre, offset = fine_result(search.code, search.code_span, search.count_span, search.residual,
                                 registers.fine_gain)
    assert (logic.code_base, logic.offset) == (centre, offset)
    aligned = plant.free_running_hz(logic.band, logic.code_held) - plant.fout
    assert -10e6 < aligned < -5e6


@pytest.mark.parametrize("residual, code_span, count_span, centre, offset", [
    (3, 64, 20, 509, 10), (-3, 64, 20, 491, 10), (2, 8, 4, 516, 25), (0, 0, 0, 500, 25)])
def test_fine_result(residual, code_span, count_span, centre, offset):
    # a slope over 20 long counts is the acquisition's own, over 4 FINE_GAIN's
    assert fine_result(500, code_span, count_span, residual, 16) == (centre, offset)


def test_offset_after_centring_is_a_quarter_of_the_edge_span():
    params = Parameters.typical()
    result = loop.run(params, 20000, registers=loop.registers_for(params), stop_when_locked=True)
    logic = result.logic
    assert logic.state == "LOCKED" and logic.edges_found
    half_span = logic.edge_up - logic.code_register
    assert abs(half_span - 2 * logic.offset) <= 2


def test_runaway_in_track_aligns_again():
    params = Parameters.typical()
    registers = loop.registers_for(params)
    plant = Plant(params, slot=5)
    logic = Logic(registers, Straps(cal_valid=True, cal_band=3, cal_code=488, cal_trim=8))
    logic.flop = 0
    tracking, _ = run_until(plant, logic, 20000, lambda run: run.state == "TRACK")
    assert tracking is not None

    # the reference jumps by one output period before the slow gear
    plant.shift_reference(1 / params.fout_hz)
    locked_at, states = run_until(plant, logic, 40000, lambda run: run.locked)
    assert locked_at is not None
    assert states.index("INJECT") < states.index("LOCKED") and "CAL_FAIL" not in states
    assert abs(plant.lead(logic.trim)) < 0.5 / params.fout_hz
