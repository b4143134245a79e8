"""Static offset away from the calibration's temperature: the stored calibration held, and the trim a cold start would take."""

import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import locked  # noqa: E402
import ngrun  # noqa: E402
import osc  # noqa: E402
import replica  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.injection import flop_zero_angle  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.timing import window_delays  # noqa: E402

# zero-detuning search: kicked 5 ns oscillator runs with the tank's loads, read from 2.5 ns
RUN_S = 5e-9
SETTLE_S = 2.5e-9
FIRST_STEP = 64
SEARCHES = 5
CLOSE_HZ = 0.3e6

# In lock the angle still settles by a few ps over the window (about 100 ppm at 125 C); a beat
# slips whole output cycles, thousands of ppm, and spreads the angle over the cycle.
LOCKED_PPM = 1000.0
LOCKED_SPREAD_S = 50e-12


def frequency(corner, folder, band, code):
    found = osc.free_running(corner, folder, band, code, RUN_S, SETTLE_S, None, f"b{band}_c{code}", osc.FULL_KICK, 0.0)
    return found["f"]


def zero_detuning(corner, folder, band, start):
    """Code where the free-running frequency is 16 fref, by secant from the stored code."""
    target = 16 * corner.fref
    codes = [start, min(1023, start + FIRST_STEP)]
    offsets = [frequency(corner, folder, band, code) - target for code in codes]
    for _ in range(SEARCHES):
        (c1, f1), (c2, f2) = sorted(zip(codes, offsets), key=lambda pair: abs(pair[1]))[:2]
        if abs(f1) < CLOSE_HZ or f1 == f2:
            break
        code = int(round(c1 - f1 * (c2 - c1) / (f2 - f1)))
        code = max(0, min(1023, code))
        if code in codes:
            break
        codes.append(code)
        offsets.append(frequency(corner, folder, band, code) - target)
    for code, offset in zip(codes, offsets):
        print(f"# free-running at code {code}: {offset / 1e6:+.3f} MHz from 16 fref")
    nearest = min(range(len(codes)), key=lambda k: abs(offsets[k]))
    if abs(offsets[nearest]) > 2e6:
        raise ngrun.SimulationError(f"no code within 2 MHz of 16 fref after {len(codes)} runs")
    return codes[nearest], offsets[nearest]


def trim_delays(corner, folder):
    """The replica's delay at each trim code, from bench replica's code deck at this corner."""
    starts, length = replica.code_windows(corner)
    period = 1 / corner.fref
    names = replica.code_vector_names()
    ngrun.run(replica.code_deck(corner, starts[-1] + length, names), folder, "codes")
    codes = ngrun.read_columns(folder / "codes.txt", names)
    centres = crossings(codes["time"], codes["pulse_centre"], corner.vdd_logic / 2, "rise")
    node, kind = replica.CODE_STAGE
    return window_delays(centres, replica.stage_events(codes, node, kind, corner, 0.0), starts + period, period)


def cold_start_trim(angle, lead, delays, held):
    """Trim a cold start takes, and the lead at every trim.

    angle and lead are the chain's mean injection angle and flop clock lead at the held trim,
    delays the replica's delay at each trim code. Centring trims at the lock range's centre, where
    the angle is zero, so it ends at the code that puts the flop's zero (angle less lead) nearest
    zero angle."""
    delays = np.asarray(delays, dtype=float)
    if (delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays))
            or not np.isfinite(lead) or not np.isfinite(angle)):
        raise ValueError("angle, lead and delays must be finite, with one delay a trim code")
    if not 0 <= held < delays.size:
        raise ValueError(f"held trim {held} outside the {delays.size} codes")
    leads = lead + delays - delays[held]
    return int(np.argmin(np.abs(angle - leads))), leads


def locked_run(corner, straps, folder):
    """Angle and folded lead over bench locked's window, from its defined start."""
    period = 1 / corner.fref
    start = locked.start_of(corner, straps, folder)
    window = locked.timeline(corner, straps["holds"], start)[-1]
    stop_ns = (window + (locked.WINDOW + 0.6) * period) * 1e9
    start_ns = (window - 0.5 * period) * 1e9
    sinks = locked.sink_vectors(locked.injector_sinks())
    saved = ["v(clk_out)", "v(ref_in)", "v(tank_p)", "v(tank_n)", "v(div_i)", "v(xcore.replica_clk)"]
    saved += sinks["tank_p"] + sinks["tank_n"]
    ngrun.run_guided(locked.deck(corner, straps, start, stop_ns, start_ns, saved), folder, "locked")
    raw = read_raw(Path(folder) / "locked.raw")
    wave = {name.lower(): raw[name.lower() if name.lower() in raw else f"i({name.lower()})"] for name in saved}
    wave["time"] = raw["time"]
    _, error_ppm, angles, _, lead, slots = locked.window_figures(corner, wave, sinks)
    return angles, lead, slots, error_ppm


def main():
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("drift")
    (folder / "run.json").unlink(missing_ok=True)
    record = ngrun.run_record("drift", corner)
    straps = locked.setting(corner)
    print(f"# {corner.name} at {corner.temp:g} C")

    # zero detuning at this temperature
    code, offset = zero_detuning(corner, folder / "frequency", straps["band"], straps["code"])
    held = dict(straps, code=code)

    # chain in lock there, band and trim held
    locked.bias_guide(corner, folder)
    angles, lead, slots, error_ppm = locked_run(corner, held, folder)
    print(f"# angle by cycle, ps: {' '.join(f'{value * 1e12:+.2f}' for value in angles)}")
    if abs(error_ppm) > LOCKED_PPM or np.ptp(angles) > LOCKED_SPREAD_S:
        raise SystemExit(f"the chain is not locked at code {code}: {error_ppm:.0f} ppm over the window, "
                         f"angle spread {np.ptp(angles) * 1e12:.1f} ps")
    zero = flop_zero_angle(angles, lead)

    # trim a cold start takes: the decision's flip at the centre code
    (folder / "trim").mkdir(exist_ok=True)
    delays = trim_delays(corner, folder / "trim")
    trim, leads = cold_start_trim(angles.mean(), lead.mean(), delays, straps["trim"])
    retrimmed = angles.mean() - leads[trim]

    half_cycle = locked.HALF_LIMIT_CYCLE_S
    print(f"# band {straps['band']}, trim {straps['trim']}, holds {straps['holds']} held from the stored calibration")
    print(f"# lead by trim, ps: {' '.join(f'{value * 1e12:+.1f}' for value in leads)}")
    print(f"zero_detuning_code = {code}")
    print(f"zero_detuning_offset_mhz = {offset / 1e6:.3f}")
    print(f"freq_error_signed_ppm = {error_ppm:.3f}")
    print(f"angle_ps = {angles.mean() * 1e12:.2f}")
    print(f"lead_ps = {lead.mean() * 1e12:.2f}")
    print(f"slot_error = {slots}")
    print(f"static_offset_ps = {(abs(zero) + half_cycle) * 1e12:.2f}")
    print(f"static_offset_signed_ps = {zero * 1e12:.2f}")
    print(f"trim_cold_start = {trim}")
    print(f"static_offset_trimmed_ps = {(abs(retrimmed) + half_cycle) * 1e12:.2f}")
    print(f"static_offset_trimmed_signed_ps = {retrimmed * 1e12:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    figures = {"temp_c": corner.temp, "code": code, "lead_ps": round(lead.mean() * 1e12, 3),
               "angle_ps": round(angles.mean() * 1e12, 3), "trim_cold_start": trim,
               "static_offset_signed_ps": round(zero * 1e12, 3),
               "static_offset_trimmed_signed_ps": round(retrimmed * 1e12, 3)}
    (folder / "run.json").write_text(json.dumps(dict(record, **figures), indent=1) + "\n")


if __name__ == "__main__":
    main()
