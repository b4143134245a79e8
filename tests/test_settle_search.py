import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ngrun  # noqa: E402
import settle  # noqa: E402
import tuning  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

CORNER = ngrun.CORNERS["tt"]
FREF = CORNER.fref
PERIOD = 1 / FREF
CYCLE = PERIOD / 16
OMEGA = 2 * np.pi / CYCLE
GAIN = 4e7
A0 = 0.54
TAU = 0.6e-9


def injection(angle, amplitude):
    """Lock terms of pulses that push by G cos(w a) and pull by -G sin(w a) / (2 pi amp) at angle a."""
    return {"angle_s": angle, "amplitude_v": amplitude, "push_v_per_s": GAIN * np.cos(OMEGA * angle),
            "pull_hz": -GAIN * np.sin(OMEGA * angle) / (2 * np.pi * amplitude)}


def swing(angle):
    return A0 + TAU * GAIN * np.cos(OMEGA * angle)


# the lock's equations

@pytest.mark.parametrize("angle", [-30e-12, 0.0, 12e-12])
def test_lock_state_known_answer(angle):
    offset = GAIN * np.sin(OMEGA * angle) / (2 * np.pi * swing(angle))
    found = settle.lock_state(injection(5e-12, swing(5e-12)), offset, 0.0, TAU, A0, FREF, 0.0)
    assert found[0] == pytest.approx(angle, abs=0.01e-12)
    assert found[1] == pytest.approx(swing(angle), rel=1e-6)


def test_lock_state_with_an_amplitude_slope_against_a_direct_solve():
    slope, offset = -250e6, 3e6

    def rate(angle):
        return offset + slope * (swing(angle) - A0) - GAIN * np.sin(OMEGA * angle) / (2 * np.pi * swing(angle))

    expected = brentq(rate, -0.2 * CYCLE, 0.2 * CYCLE, xtol=1e-18)
    found = settle.lock_state(injection(-8e-12, swing(-8e-12)), offset, slope, TAU, A0, FREF, 0.0)
    assert found[0] == pytest.approx(expected, abs=0.01e-12)
    # the same lock seen from the other side of the period: the stable root, not the one near pi
    far = settle.lock_state(injection(-8e-12, swing(-8e-12)), offset, slope, TAU, A0, FREF, 0.45 * CYCLE)
    assert far[0] == pytest.approx(expected, abs=0.01e-12)


def test_lock_state_out_of_lock():
    offset = 2 * GAIN / (2 * np.pi * A0)
    assert settle.lock_state(injection(0.0, swing(0.0)), offset, 0.0, TAU, A0, FREF, 0.0) is None


def test_equilibrium_code_finds_the_zero_lead(monkeypatch):
    step = 250e3
    monkeypatch.setattr(settle, "composed_frequency", lambda tuning, codes: 5e9 - step * (np.asarray(codes) - 400))
    fit = {"code": 400, "amplitude_v": A0, "slope_hz_per_v": 0.0, "tau_s": TAU,
           "decay": {"slope_hz_per_v": 0.0, "tau_s": TAU}, "tuning": None}
    terms = dict(injection(0.0, swing(0.0)), offset_hz=0.0)
    lead_offset = 3e-12
    code, angle, lead, slope = settle.equilibrium_code(CORNER, fit, terms, lead_offset)
    # the lead is zero at angle -3 ps, where the pull cancels an offset of -step (code - 400)
    exact = 400 - GAIN * np.sin(OMEGA * -3e-12) / (2 * np.pi * swing(-3e-12)) / step
    assert abs(code - exact) <= 0.5
    assert angle == pytest.approx(-lead_offset, abs=0.3e-12)
    assert lead == pytest.approx(angle + lead_offset)
    # near zero angle the pull is G w a / (2 pi amp), so the angle moves by -step 2 pi amp / (G w) a code
    assert slope == pytest.approx(-step * 2 * np.pi * swing(angle) / (GAIN * OMEGA), rel=0.02)
    with pytest.raises(MeasureError):
        settle.equilibrium_code(CORNER, fit, terms, 80e-12)


# the search

def test_search_times_follow_the_replica_cycle():
    cycle = 8 * PERIOD
    rises = 46.4e-9 + cycle * np.arange(8)
    times = settle.search_times(CORNER, rises)
    assert len(times) == len(settle.SEARCH_STEPS) + 2
    assert times[0] == pytest.approx(46.4e-9 + cycle + settle.DECIDE_AFTER)
    assert np.allclose(np.diff(times), cycle)
    with pytest.raises(MeasureError):
        settle.search_times(CORNER, rises[[0, 1, 3, 4]])


@pytest.mark.parametrize("codes, early, expected", [
    ([360, 364, 362, 363, 364], [True, False, True, True, False], (364, True)),
    ([370, 366, 364, 363, 362], [False, False, False, True, True], (364, True)),
    # noise near the zero: 363 decided both ways
    ([360, 364, 362, 363, 363], [True, False, True, False, True], (363, True)),
    ([360, 364, 366, 367, 368], [True] * 5, (369, False)),
    ([360, 356, 354, 353, 352], [False] * 5, (351, False)),
])
def test_search_zero(codes, early, expected):
    assert settle.search_zero(codes, early) == expected


def test_search_zero_refuses_garbled_input():
    with pytest.raises(MeasureError):
        settle.search_zero([], [])
    with pytest.raises(MeasureError):
        settle.search_zero([360, 364], [True])


def search_wave(leads, codes, decisions, first=72e-9, step=0.5e-12, stop=None):
    """Replica clock every 8 periods from `first`, div_i every period leading it by leads[k] at clock k,
    the code held from one decision to the next and early set 0.7 ns after each clock."""
    cycle = 8 * PERIOD
    clocks = first + cycle * np.arange(len(leads))
    stop = stop or clocks[-1] + 4e-9
    t = np.arange(first - 10e-9, stop, step)

    def square(rises, width):
        value = np.zeros_like(t)
        for rise in rises:
            value += np.clip((t - rise) / 40e-12 + 0.5, 0, 1) - np.clip((t - rise - width) / 40e-12 + 0.5, 0, 1)
        return 1.2 * value

    div_rises = np.concatenate([clock - lead + PERIOD * np.arange(-3, 5) for clock, lead in zip(clocks, leads)])
    code = np.full_like(t, float(codes[0]))
    early = np.zeros_like(t)
    for k, clock in enumerate(clocks):
        after = t > clock + settle.DECIDE_AFTER + 0.1e-9
        if k + 1 < len(codes):
            code[after] = codes[k + 1]
        early[t > clock + 0.7e-9] = 1.2 if decisions[k] else 0.0
    return {"time": t, "replica_clk": square(clocks, cycle / 2), "div_i": square(np.unique(div_rises), PERIOD / 2),
            "code_value": code, "early": early}, [clock + settle.DECIDE_AFTER for clock in clocks]


def test_search_decisions_read_each_clock():
    leads = [8e-12, -3e-12, 2e-12, -1e-12, 0.5e-12]
    codes = [360, 364, 362, 363, 362]
    decisions = [True, False, True, False, True]
    wave, times = search_wave(leads, codes, decisions)
    found_codes, found_early, found_leads = settle.search_decisions(CORNER, wave, times)
    assert found_codes == codes
    assert found_early == decisions
    assert np.allclose(found_leads, leads, atol=0.01e-12)


def test_search_decisions_refuse_a_far_slot_or_a_missing_clock():
    wave, times = search_wave([8e-12, 150e-12], [360, 364], [True, False])
    with pytest.raises(MeasureError):
        settle.search_decisions(CORNER, wave, times)
    wave, times = search_wave([8e-12, 2e-12], [360, 364], [True, False])
    with pytest.raises(MeasureError):
        settle.search_decisions(CORNER, wave, [times[0], times[1] + 10e-9])


STAND_IN = """.subckt stand_in ground
rd drive ground 1
rw win ground 1
.ends
"""


def test_search_control_jumps_then_steps_the_code_in_ngspice(tmp_path):
    # a stand-in whose lead on div_i falls by 0.4 ps a code through zero at code 364, and a flop
    # that decides early below 363.5
    cycle = 8 * PERIOD
    times = [20e-9 + cycle * k + settle.DECIDE_AFTER for k in range(len(settle.SEARCH_STEPS) + 2)]
    nodes = [name for name in settle.SEARCH_SIGNALS if name not in settle.INSIDE
             and name not in ("early", "code_value", "replica_clk", "div_i")]
    deck = (f"* search control\n{STAND_IN}xosc 0 stand_in\nvcode code_value 0 dc 376\n"
            f"vclock replica_clk 0 pulse(0 1.2 {20e-9 - 20e-12:.6e} 40p 40p {cycle / 2:.6e} {cycle:.6e})\n"
            f"bdiv div_i 0 v='0.6+0.6*tanh(2*sin(6.283185307*{FREF}*(time-20e-9+0.4e-12*(364-v(code_value)))))'\n"
            "bearly early 0 v='1.2*u(363.5-v(code_value))'\n"
            + "".join(f"r{name} {name} 0 1\n" for name in nodes)
            + ".control\n" + settle.search_control(376, times, -0.4e-12, 0.6, PERIOD, "search.txt") + ".endc\n.end\n")
    ngrun.run(deck, tmp_path, "search")
    wave = ngrun.read_columns(tmp_path / "search.txt", settle.SEARCH_SIGNALS)
    codes = [int(round(float(np.interp(at - 1e-9, wave["time"], wave["code_value"])))) for at in times]
    early = [bool(np.interp(at - 1e-9, wave["time"], wave["early"]) > 0.6) for at in times]
    assert codes == [376, 364, 360, 362, 363, 364]
    assert settle.search_zero(codes, early) == (364, True)


def test_searched_lines_meet_the_dac_levels_at_every_code():
    fine = [0.529 - value * 0.527 / 63 for value in range(64)]
    levels = tuning.Levels(0.537, 0.0, fine, 0.0)
    start, span = 318, 5
    text = settle.searched_lines(levels, start, span)
    assert f"vcode code_value 0 dc {start}" in text
    sources = {}
    for line in text.splitlines():
        found = re.match(r"([vb])ctrl(\d+) ctrl\d+ 0 (.*)", line)
        if found:
            sources[int(found.group(2))] = (found.group(1), found.group(3))
    assert sorted(sources) == list(range(16))
    for code in range(start - span, start + span + 1):
        wanted = settle.dac_lines(levels, code)
        for line, (kind, body) in sources.items():
            if kind == "v":
                assert float(body) == pytest.approx(wanted[line], abs=1e-5)
            else:
                values = [float(x) for x in re.search(r"pwl\(v\(code_value\), (.*)\)'", body).group(1).split(",")]
                table = dict(zip(values[::2], values[1::2]))
                assert table[code] == pytest.approx(wanted[line], abs=1e-5)
    # code 320 crosses a segment boundary, so the coarse lines move too
    assert sum(kind == "b" for kind, _ in sources.values()) > 1


def test_replica_preset_charges_the_couplings():
    text = settle.replica_preset({"fvm": 0.615, "r4_p": 1.30, "r4_n": 1.28})
    assert text == ".ic v(xrep.fx0p)=-0.67500 v(xrep.fx0n)=-0.67500\n"


# the pulse run

def pulse_wave(offset, start=0.25 * PERIOD, periods=8, width=30e-12):
    t = np.arange(0, periods * PERIOD, 0.5e-12)
    centres = start + offset + PERIOD * np.arange(-1, periods + 1)
    sink_p = sum(1e-3 * np.exp(-0.5 * ((t - centre) / width) ** 2) for centre in centres)
    sink_n = sum(1e-3 * np.exp(-0.5 * ((t - centre - CYCLE / 2) / width) ** 2) for centre in centres)
    edge = np.zeros_like(t)
    for centre in centres:
        edge += np.clip((t - (centre - 60e-12)) / 40e-12 + 0.5, 0, 1) - np.clip((t - (centre - 60e-12) - PERIOD / 2) / 40e-12 + 0.5, 0, 1)
    return {"time": t, "pulse_centre": 1.2 * edge, "vtp": -sink_p, "vtn": -sink_n}


@pytest.mark.parametrize("offset", [0.35e-9, 0.52e-9])
def test_pulse_offset_known_answer(offset):
    found = settle.pulse_offset(CORNER, pulse_wave(offset), 0.25 * PERIOD)
    assert found == pytest.approx(offset, abs=0.1e-12)


def test_pulse_offset_refuses_a_short_record():
    wave = pulse_wave(0.4e-9, periods=3)
    with pytest.raises(MeasureError):
        settle.pulse_offset(CORNER, wave, 0.25 * PERIOD)


# the lock run's end

@pytest.mark.parametrize("first", [3e-9, 16e-9])
def test_sweep_control_halts_after_the_last_replica_edge(tmp_path, first):
    # replica_clk high for half of its 8-period cycle, either high or low when the last trim steps
    cycle = 8 * PERIOD
    stop = 5 * cycle
    nodes = [name for name in settle.LOCK_SIGNALS if name not in settle.INSIDE and name != "replica_clk"]
    deck = (f"* sweep control\n{STAND_IN}xosc 0 stand_in\n"
            f"vclock replica_clk 0 pulse(0 1.2 {first:.6e} 40p 40p {cycle / 2:.6e} {cycle:.6e})\n"
            + "".join(f"r{name} {name} 0 1\n" for name in nodes)
            + ".control\n" + settle.sweep_control(CORNER, stop, "lock.txt") + ".endc\n.end\n")
    ngrun.run(deck, tmp_path, "lock")
    wave = ngrun.read_columns(tmp_path / "lock.txt", settle.LOCK_SIGNALS)
    last_edge = first + cycle * np.floor((stop - first) / cycle) + 20e-12
    assert last_edge > stop - cycle
    assert last_edge < wave["time"][-1] < last_edge + 0.1e-9


def test_replica_cycle_counts_from_the_reference_start():
    cycle = 8 * PERIOD
    start = 0.25 * PERIOD
    t = np.arange(0, 60e-9, 1e-12)
    centres = start + 0.4e-9 + PERIOD * np.arange(20)
    edges = centres[[6, 14]] + 0.47e-9

    def square(rises, width):
        return 1.2 * sum(np.clip((t - rise) / 40e-12 + 0.5, 0, 1) - np.clip((t - rise - width) / 40e-12 + 0.5, 0, 1)
                         for rise in rises)

    wave = {"time": t, "pulse_centre": square(centres, PERIOD / 2), "replica_clk": square(edges, cycle / 2)}
    assert settle.replica_cycle(CORNER, wave, start) == 14 % 8
    with pytest.raises(MeasureError):
        settle.replica_cycle(CORNER, dict(wave, replica_clk=np.zeros_like(t)), start)
