import json
import math
from pathlib import Path

import pytest

from model.parameters import Parameters
from model.plant import Plant, beat_hz, stationary_angle

CASES = Path(__file__).parent / "cases"


def flat(params, offset_hz):
    """Every band and code at 16 fref + offset_hz."""
    frequency = params.fout_hz + offset_hz
    return params.replace(bands=[[[0, frequency], [1023, frequency]] for _ in range(8)])


def settle(plant, cycles=400, inj_en=1, trim=8):
    for _ in range(cycles):
        plant.advance(0, 512, inj_en, 0, trim)


# parameters

def test_lock_range_of_the_typical_set():
    params = Parameters.typical()
    # (5 GHz / 17.6) * 0.133 mA / (0.54 V / 273 Ohm)
    assert params.lock_range_hz == pytest.approx(19.10e6, rel=2e-3)
    assert params.iosc_a == pytest.approx(1.978e-3, rel=1e-3)


def test_band_table_interpolates_and_drifts():
    params = Parameters.typical()
    assert params.frequency(3, 512) == pytest.approx(4.99405e9)
    assert params.frequency(3, 496) == pytest.approx((5.00580e9 + 4.99405e9) / 2)
    assert params.frequency(0, 1023) == pytest.approx(5.08109e9)
    # a higher code lowers the frequency, a higher band number too
    assert params.frequency(3, 600) < params.frequency(3, 500)
    assert params.frequency(4, 512) < params.frequency(3, 512)
    drift = params.frequency(3, 512, 127.0) - params.frequency(3, 512)
    assert drift == pytest.approx(100 * params.drift_hz_per_k)


def test_json_round_trip_and_the_stored_case():
    params = Parameters.typical()
    assert Parameters.from_json(params.to_json()) == params
    stored = Parameters.from_json((CASES / "model_parameters_tt.json").read_text())
    assert stored == params


@pytest.mark.parametrize("name", ["model_parameters_garbled.json", "model_parameters_truncated.json"])
def test_garbled_parameters_fail(name):
    with pytest.raises(ValueError):
        Parameters.from_json((CASES / name).read_text())


def test_missing_unknown_and_bad_fields_fail():
    data = json.loads(Parameters.typical().to_json())
    for change in (
        lambda d: d.pop("q"),
        lambda d: d.update(kit="nokit"),
        lambda d: d.update(fref_hz=float("nan")),
        lambda d: d.update(i16_a=-1e-4),
        lambda d: d.update(bands=d["bands"][:7]),
        lambda d: d.update(replica_error_s=d["replica_error_s"][:8]),
        lambda d: d["bands"][0].reverse(),
    ):
        broken = json.loads(json.dumps(data))
        change(broken)
        with pytest.raises(ValueError):
            Parameters.from_json(json.dumps(broken))
    with pytest.raises(ValueError):
        Parameters.from_json("")


# injection locking

@pytest.mark.parametrize("share", [0.5, -0.5, 0.8])
def test_stationary_angle_follows_adler(share):
    params = Parameters.typical()
    fl = params.lock_range_hz
    plant = Plant(flat(params, share * fl))
    settle(plant)
    assert plant.locked
    assert plant.theta == pytest.approx(math.asin(share), abs=1e-4)
    assert stationary_angle(share * fl, fl) == pytest.approx(math.asin(share))


def test_free_running_phase_walks_at_the_offset():
    params = Parameters.typical()
    plant = Plant(flat(params, 3e6))
    settle(plant, 1000, inj_en=0)
    assert not plant.locked
    walked = plant.theta / (2 * math.pi) / (1000 / params.fref_hz)
    assert walked == pytest.approx(3e6, rel=1e-9)


@pytest.mark.parametrize("ratio", [1.2, 1.5, 3.0])
def test_beat_out_of_lock(ratio):
    params = Parameters.typical()
    fl = params.lock_range_hz
    plant = Plant(flat(params, -ratio * fl))
    settle(plant, 200)
    start = plant.theta
    cycles = 20000
    settle(plant, cycles)
    assert not plant.locked
    beat = (start - plant.theta) / (2 * math.pi) / (cycles / params.fref_hz)
    assert beat == pytest.approx(beat_hz(ratio * fl, fl), rel=0.02)
    assert beat_hz(0.9 * fl, fl) == 0.0


# divider and flop

def test_leading_oscillator_reads_early():
    params = Parameters.typical().replace(replica_error_s=[0.0] * 16, flop_offset_s=0.0)
    ahead = Plant(flat(params, 5e6))
    behind = Plant(flat(params, -5e6))
    settle(ahead)
    settle(behind)
    assert ahead.lead(8) > 0 and ahead.decision(8) == 1
    assert behind.lead(8) < 0 and behind.decision(8) == 0
    assert ahead.lead(8) == pytest.approx(math.asin(5e6 / params.lock_range_hz) / (2 * math.pi * params.fout_hz), rel=1e-3)


def test_hold_retards_the_divided_edge_by_one_output_period():
    params = Parameters.typical()
    plant = Plant(flat(params, 0.0))
    settle(plant)
    before = plant.lead(8)
    position = plant.position
    for _ in range(4):
        plant.advance(0, 512, 1, 1, 8)
    settle(plant, 8)
    assert plant.position == pytest.approx(position - 1, abs=1e-6)
    assert plant.lead(8) - before == pytest.approx(-1 / params.fout_hz, rel=1e-6)


def test_trim_moves_the_flop_clock():
    params = Parameters.typical()
    plant = Plant(flat(params, 0.0))
    settle(plant)
    assert plant.lead(9) - plant.lead(8) == pytest.approx(1.5e-12, rel=1e-6)


def test_edges_of_one_cycle():
    params = Parameters.typical()
    plant = Plant(flat(params, 0.0), slot=0.5)
    settle(plant, 10, inj_en=0)
    edges, early = plant.step(0, 512, 0, 0, 8)
    period = 1 / params.fref_hz
    assert [index for _, index in edges] == [1, 2, 3, 0]
    times = [time - params.divider_delay_s for time, _ in edges]
    assert times == pytest.approx([(4 * q - 0.5) / 16 * period for q in (1, 2, 3, 4)])


def test_dac_latency():
    params = Parameters.typical()
    plant = Plant(params)
    for _ in range(20):
        plant.advance(3, 512, 0, 0, 8)
    delay = math.ceil(params.dac_settle_s * params.fref_hz)
    for cycle in range(delay + 1):
        plant.advance(3, 600, 0, 0, 8)
        expected = 512 if cycle < delay else 600
        assert plant.code == expected


def test_counter_quantises_to_a_quarter_of_div_out():
    params = Parameters.typical()
    # 2.5 counts fast over 256 reference cycles
    offset = 2.5 / 1024 * params.fout_hz
    plant = Plant(flat(params, offset), slot=0.3)
    counts = []
    start = plant.count
    for window in range(40):
        for _ in range(256):
            plant.advance(0, 512, 0, 0, 8)
        counts.append(plant.count - start)
        start = plant.count
    assert set(counts) == {1026, 1027}
    assert sum(counts) / len(counts) == pytest.approx(1026.5, abs=0.03)


# characterisation figures

def figures():
    return json.loads((CASES / "model_figures.json").read_text())


def test_parameters_from_characterisation():
    params = Parameters.from_figures(figures())
    # curve band merged with the three-code sweep
    assert [code for code, _ in params.bands[3]] == [0, 256, 512, 768, 1023]
    assert params.frequency(3, 640) == pytest.approx(4.91e9)
    assert params.frequency(5, 512) == pytest.approx(4.75e9)
    # f = f0 - 1 MHz/K dT - 2 kHz/K^2 dT^2 about 27 C
    assert params.drift_hz_per_k == pytest.approx(-1e6, rel=1e-6)
    assert params.drift_hz_per_k2 == pytest.approx(-2e3, rel=1e-6)
    # (5 GHz / 20)(0.16 mA / (0.5 V / 250 Ohm))
    assert params.lock_range_hz == pytest.approx(20e6, rel=1e-9)
    assert params.replica_error_s[0] == pytest.approx(-9e-12)
    assert params.replica_error_s[4] == pytest.approx(-3e-12)
    assert params.replica_error_s[15] == pytest.approx(13.5e-12)
    assert params.dac_settle_s == pytest.approx(25e-9)
    assert params.isf_rms == pytest.approx(0.5)
    assert params.flicker_corner_hz == pytest.approx(1e5, rel=1e-6)
    # 100 fs over fref / 2, 50 fs over 16 fref / 2
    assert params.reference_jitter_s2_hz == pytest.approx(1e-26 / 156.25e6)
    assert params.buffer_jitter_s2_hz == pytest.approx(2.5e-27 / 2.5e9)


def test_characterisation_without_its_parts_fails():
    for part in ("bands", "drift", "tank", "injector", "replica", "dac", "isf", "noise"):
        broken = figures()
        del broken[part]
        with pytest.raises(ValueError):
            Parameters.from_figures(broken)
    broken = figures()
    broken["tank"]["q"] = "ten"
    with pytest.raises(ValueError):
        Parameters.from_figures(broken)
    broken = figures()
    del broken["noise"]["buffer_jitter_fs"]
    with pytest.raises(ValueError):
        Parameters.from_figures(broken)
    assert Parameters.from_figures(broken, buffer_jitter_s2_hz=1e-36).buffer_jitter_s2_hz == 1e-36


# command line sets

def test_command_line_takes_the_measured_sets_by_default():
    from model.__main__ import parameter_set
    from model.parameters import load_corner_sets

    measured = load_corner_sets(CASES / "logic_corners.json")
    for name in ("tt", "slow", "fast"):
        params, origin = parameter_set(name)
        assert params == measured[name] and "measured" in origin
        typed, origin = parameter_set(name, typed=True)
        assert typed == Parameters.corner_set(name) and "typed" in origin
    assert parameter_set("slow")[0] != Parameters.slow()


def test_command_line_fails_on_a_missing_or_foreign_set_file(tmp_path):
    from model.__main__ import main

    assert main(["model", "slow", "--sets", str(tmp_path / "none.json")]) == 1
    foreign = tmp_path / "foreign.json"
    foreign.write_text(json.dumps({"source": "typed by hand", "sets": {}, "runs": {}}))
    assert main(["model", "slow", "--sets", str(foreign)]) == 1


# amplitude state

def test_a_set_without_a_slope_says_so():
    params = Parameters.typical()
    assert params.amplitude_slope_hz is None and params.centre_angle_rad is None
    assert "without its amplitude state" in params.amplitude_note
    text = json.loads(params.to_json())
    del text["amplitude_slope_hz"]
    assert Parameters.from_json(json.dumps(text)).amplitude_slope_hz is None


def test_slope_must_be_a_number():
    with pytest.raises(ValueError, match="amplitude_slope_hz"):
        Parameters.typical().replace(amplitude_slope_hz=float("nan"))


def locked_angle(params, offset_hz, cycles=4000):
    plant = Plant(params)
    code = min(range(1024), key=lambda c: abs(plant.free_running_hz(3, c) - plant.fout - offset_hz))
    for _ in range(cycles):
        plant.advance(3, code, 1, 0, 8)
    return math.remainder(plant.theta, 2 * math.pi), plant.offset_hz


@pytest.mark.parametrize("slope", [-67e6, 67e6])
def test_amplitude_moves_the_midpoint_angle(slope):
    """Lifted by 2Q fL/f0 cos(theta) at each pulse and decaying with 2Q/w0, the amplitude pulls
    the angle at zero offset to the side of the slope's sign."""
    params = Parameters.typical()
    plain, offset = locked_angle(params, 0.0)
    pulled, _ = locked_angle(params.replace(amplitude_slope_hz=slope), 0.0)
    expected = math.asin(offset / params.lock_range_hz)
    assert plain == pytest.approx(expected, abs=1e-3)
    assert (pulled - plain) * slope > 0


# replica drift

def test_replica_drift_from_characterisation():
    found = figures()
    # +0.2 ps/K and +1 fs/K^2 about 27 C
    temps = [-40.0, 27.0, 125.0]
    found["replica_drift"] = {"trim": 8, "temps_c": temps, "failed": {},
                              "error_ps": [6.0 + 0.2 * (t - 27) + 1e-3 * (t - 27) ** 2 for t in temps]}
    params = Parameters.from_figures(found)
    assert params.replica_drift_s_per_k == pytest.approx(0.2e-12, rel=1e-6)
    assert params.replica_drift_s_per_k2 == pytest.approx(1e-15, rel=1e-6)
    assert params.replica_drift_s(125.0) == pytest.approx((19.6 + 9.604) * 1e-12, rel=1e-6)

    found["replica_drift"] = {"trim": 8, "temps_c": [27.0, -40.0], "error_ps": [6.0, -7.4], "failed": {}}
    params = Parameters.from_figures(found)
    assert params.replica_drift_s_per_k == pytest.approx(0.2e-12, rel=1e-6)
    assert params.replica_drift_s_per_k2 == 0.0

    del found["replica_drift"]
    assert Parameters.from_figures(found).replica_drift_s(125.0) == 0.0


def test_plant_lead_follows_the_replica_drift():
    params = Parameters.typical().replace(replica_drift_s_per_k=0.2e-12, replica_drift_s_per_k2=0.0)
    cool = Plant(params, temperature=params.temperature_c)
    hot = Plant(params, temperature=params.temperature_c + 100.0)
    assert hot.lead(8) - cool.lead(8) == pytest.approx(20e-12, rel=1e-6)
    cold = Plant(params, temperature=params.temperature_c - 50.0)
    assert cold.lead(3) - cool.lead(3) == pytest.approx(-10e-12, rel=1e-6)
