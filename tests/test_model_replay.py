import shutil
import subprocess
from pathlib import Path

import pytest

from model.logic import STATES, Logic, Registers, Straps
from model.parameters import Parameters
from model.plant import Plant

ROOT = Path(__file__).parent.parent
BENCH = Path(__file__).parent / "cases" / "model_replay_tb.sv"


def closed_loop(params, cycles, slot=0, straps=None, registers=None, hit_at=None):
    """The model's own run, with the plant's waveforms kept for the RTL.

    hit_at delays the reference by one output period at that reference cycle, which
    leaves the divider one slot behind. The divider then repeats a quarter it has
    already passed, which moves no Johnson state and no count.
    """
    plant = Plant(params, slot=slot)
    logic = Logic(registers, straps)
    period_fs = round(1e15 / params.fref_hz)
    flop = 0
    events, outputs = [], []
    for k in range(cycles):
        if k % 4 == 0:
            logic.clock(flop, plant.count)
            outputs.append([k, STATES.index(logic.state), logic.band, logic.dac_code, logic.trim,
                            logic.inj_en, logic.hold_en, logic.hold, logic.locked, logic.cal_fail])
        if k == hit_at:
            plant.shift_reference(-1.0 / params.fout_hz)
        edges, early = plant.step(logic.band, logic.dac_code, logic.inj_en, logic.hold, logic.trim)
        for time, index in edges:
            at = k * period_fs + round((time - params.divider_delay_s) * 1e15)
            events.append((at, index % 2, 1 if index < 2 else 0))
        if k % 8 == 0:
            if early != flop:
                events.append((k * period_fs + 500_000, 2, early))
            flop = early
    return period_fs, sorted(events), outputs


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is needed to compare the model's logic with the RTL")
    folder = tmp_path_factory.mktemp("replay")
    binary = folder / "replay.vvp"
    sources = [str(BENCH)] + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "model_replay_tb", *sources],
                   check=True, capture_output=True, text=True)
    return folder, binary


def replay(simulator, name, period_fs, events, edges, registers, straps):
    folder, binary = simulator
    stimulus = folder / f"{name}.stim"
    record = folder / f"{name}.rtl"
    stimulus.write_text("".join(f"{at} {kind} {value}\n" for at, kind, value in events) + "-1 0 0\n")
    subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+record={record}",
                    f"+period={period_fs}", f"+edges={edges}", f"+latency={registers.latency}",
                    f"+decision_wait={registers.decision_wait}", f"+warm={int(straps.cal_valid)}",
                    f"+code={straps.cal_code}", f"+angle={registers.centre_angle}"], check=True, capture_output=True, text=True)
    return [[int(field) for field in line.split()] for line in record.read_text().splitlines()]


@pytest.mark.parametrize("name, fref_hz, slot, cycles, warm, final, hit_at, angle", [
    ("cold", 312.5e6, 0, 12000, False, "LOCKED", None, 0),
    ("cold_angle", 312.5e6, 3, 12000, False, "LOCKED", None, -37),
    ("cold_low", 306.25e6, 5, 12000, False, "LOCKED", None, 0),
    ("cold_secant", 317.0e6, 11, 12000, False, "LOCKED", None, 0),
    ("outside", 250e6, 0, 6000, False, "CAL_FAIL", None, 0),
    ("warm", 312.5e6, 7, 3000, True, "LOCKED", None, 0),
    ("slot_slip", 312.5e6, 7, 9000, True, "LOCKED", 3001, 0),
])
def test_logic_matches_the_rtl_edge_for_edge(simulator, name, fref_hz, slot, cycles, warm, final, hit_at, angle):
    params = Parameters.typical().replace(fref_hz=fref_hz)
    registers = Registers(centre_angle=angle)
    straps = Straps(cal_valid=warm, cal_band=3, cal_code=488 if warm else 512, cal_trim=8)
    period_fs, events, outputs = closed_loop(params, cycles, slot, straps, registers, hit_at)
    assert STATES[outputs[-1][1]] == final
    if hit_at is not None:
        after = [STATES[row[1]] for row in outputs if row[0] > hit_at]
        assert after[0] == "LOCKED" and "ALIGN" in after, "the slip was not realigned"
    recorded = replay(simulator, name, period_fs, events, len(outputs), registers, straps)
    assert len(recorded) == len(outputs)
    for ours, theirs in zip(outputs, recorded):
        assert ours == theirs, f"first difference at reference cycle {ours[0]}"
