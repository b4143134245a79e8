"""Model bench: the blocks characterised at the corner, then the model's rows from those figures."""

import argparse
import importlib
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from characterise import PARTS, CharacterisationError, characterise  # noqa: E402
from model import loop  # noqa: E402
from model.parameters import CODES, TRIMS, Parameters, Tuning  # noqa: E402

ENTRY_POINTS = {"agree": "agree", "settle": "settle"}
# the jitter row is judged at slow only, so ISF and .noise run there alone
NOISE_CORNERS = ("slow",)
NOISE_PARTS = ("isf", "noise")


def corner_parts(corner):
    return PARTS if corner.name in NOISE_CORNERS else tuple(part for part in PARTS if part not in NOISE_PARTS)


def parameters(corner, figures):
    """The model's Parameters from this corner's figures."""
    bands = figures["bands"]
    table = []
    for band in range(8):
        points = {code: f for code, f in zip(bands["codes"], bands["f_hz"][band]) if f is not None}
        if band == bands["curve_band"]:
            points.update(zip(bands["curve_codes"], bands["curve_f_hz"]))
        table.append([[int(code), float(points[code])] for code in sorted(points)])
    quadratic = figures["drift"]["quadratic"]

    replica = figures["replica"]
    errors = replica["error_by_trim_ps"] if len(replica["trims"]) == TRIMS else [replica["error_ps"]] * TRIMS
    replica_drift = [0.0, 0.0]
    if len(figures.get("replica_drift", {}).get("temps_c", ())) >= 2:
        shifted = np.array(figures["replica_drift"]["temps_c"]) - corner.temp
        errors_s = np.array(figures["replica_drift"]["error_ps"]) * 1e-12
        replica_drift = np.polyfit(shifted, errors_s, 2)[:2] if shifted.size > 2 else [0.0, np.polyfit(shifted, errors_s, 1)[0]]
    tank = figures["tank"]
    slope = figures.get("slope", {}).get("amplitude_slope_mhz")
    if "isf" in figures and "noise" in figures:
        noise = {"isf_rms": figures["isf"]["gamma_rms"],
                 "tank_noise_a2_hz": figures["noise"]["tank_noise_a2_hz"],
                 "charge_max_c": figures["isf"]["qmax_c"],
                 "flicker_corner_hz": figures["noise"]["flicker_corner_hz"],
                 "reference_jitter_s2_hz": 2 * (figures["noise"]["ref_jitter_fs"] * 1e-15) ** 2 / corner.fref}
    else:
        # no noise run at this corner: zero noise, and the tank's charge swing from its .ac
        capacitance = tank["q"] / (2 * math.pi * tank["f0_hz"] * tank["rp_ohm"])
        noise = {"isf_rms": 0.0, "tank_noise_a2_hz": 0.0, "charge_max_c": capacitance * 2 * tank["v0_v"],
                 "flicker_corner_hz": 0.0, "reference_jitter_s2_hz": 0.0}
    return Parameters(
        corner=corner.name,
        fref_hz=corner.fref,
        temperature_c=corner.temp,
        bands=table,
        drift_hz_per_k=float(quadratic[1]),
        drift_hz_per_k2=float(quadratic[0]),
        i16_a=figures["injector"]["i16_ma"] * 1e-3,
        v0_v=2 * tank["v0_v"],
        rp_ohm=tank["rp_ohm"],
        q=tank["q"],
        divider_delay_s=figures["divider"]["delay_ps"] * 1e-12,
        replica_error_s=[error * 1e-12 for error in errors],
        replica_drift_s_per_k=float(replica_drift[1]),
        replica_drift_s_per_k2=float(replica_drift[0]),
        flop_offset_s=0.0,
        dac_settle_s=figures["dac"]["gate_settle_ns"] * 1e-9,
        reference_flicker_corner_hz=0.0,
        buffer_jitter_s2_hz=0.0,
        amplitude_slope_hz=slope * 1e6 if slope is not None else None,
        tuning=Tuning.from_figures(figures["tuning"]) if "tuning" in figures else None,
        **noise,
    )


def entry_point(name, corner):
    """Hand the run to the agree or settle bench, which characterises what it needs itself."""
    path = Path(__file__).resolve().parent / f"{ENTRY_POINTS[name]}.py"
    if not path.exists():
        print(f"benches/{path.name} is missing, so `--{name}` cannot run", file=sys.stderr)
        return 2
    module = importlib.import_module(ENTRY_POINTS[name])
    if not hasattr(module, "main"):
        print(f"benches/{path.name} has no main(corner, folder, characterise)", file=sys.stderr)
        return 2
    status = module.main(corner, ngrun.work_dir(name), characterise)
    return int(status or 0)


def run_summary(corner, replica):
    """The run's record with the replica trim and error, which the calibration's generator takes."""
    trim = replica.get("trim_code")
    return dict(ngrun.run_record("model", corner), replica_trim=None if trim is None else int(trim),
                replica_error_ps=round(float(replica["error_ps"]), 3),
                replica_error_by_trim_ps=[round(float(error), 3) for error in replica["error_by_trim_ps"]])


def block_figures(figures):
    """The block figures that the plan budgets, as far as their parts were measured."""
    lines = []
    if "injector" in figures:
        lines.append(f"i16_ma = {figures['injector']['i16_ma']:.4f}")
    if "tank" in figures:
        tank = figures["tank"]
        lines += [f"swing_v = {tank['v0_v']:.4f}", f"tank_rp_ohm = {tank['rp_ohm']:.1f}", f"tank_q = {tank['q']:.2f}"]
    if "replica" in figures:
        replica = figures["replica"]
        lines.append(f"replica_error_ps = {replica['error_ps']:.2f}")
        if replica.get("untrimmed_error_ps") is not None:
            lines.append(f"replica_error_untrimmed_ps = {replica['untrimmed_error_ps']:.2f}")
        if replica.get("trim_code") is not None:
            lines.append(f"replica_trim_code = {replica['trim_code']:g}")
    if "replica_drift" in figures:
        drift = figures["replica_drift"]
        for temperature, error in zip(drift["temps_c"], drift["error_ps"]):
            lines.append(f"replica_error_t{temperature:g}_ps = {error:.2f}".replace("t-", "t_minus_"))
        for temperature, reason in drift["failed"].items():
            lines.append(f"# replica at {temperature} C failed: {reason.split('SimulationError: ')[-1]}")
        lines.append(f"replica_drift_temps = {len(drift['temps_c'])}")
    if "dac" in figures:
        lines += [f"dac_settle_ns = {figures['dac']['settle_ns']:.3f}",
                  f"dac_gate_settle_ns = {figures['dac']['gate_settle_ns']:.3f}"]
    if "injector" in figures and "tank" in figures:
        tank = figures["tank"]
        fl = 16 * figures["corner"]["fref"] / (2 * tank["q"]) * figures["injector"]["i16_ma"] / tank["iosc_ma"]
        lines.append(f"fl_mhz_estimate = {fl / 1e6:.2f}")
    if "divider" in figures:
        lines.append(f"divider_delay_ps = {figures['divider']['delay_ps']:.2f}")
    if "tuning" in figures:
        lines += tuning_lines(figures["tuning"])
    if "drift" in figures:
        lines.append(f"drift_mhz_per_k = {figures['drift']['df_dt_hz_per_c'] / 1e6:.4f}")
    if "isf" in figures:
        lines += [f"isf_rms = {figures['isf']['gamma_rms']:.4f}", f"isf_dc = {figures['isf']['gamma_dc']:.4f}"]
    if "noise" in figures:
        noise = figures["noise"]
        for offset, level in noise["l_vco_dbc"].items():
            lines.append(f"l_vco_{float(offset) / 1e6:g}mhz_dbc = {level:.2f}")
        lines += [f"tank_noise_a2_hz = {noise['tank_noise_a2_hz']:.4g}",
                  f"flicker_corner_khz = {noise['flicker_corner_hz'] / 1e3:.2f}",
                  f"ref_jitter_fs = {noise['ref_jitter_fs']:.2f}"]
    return lines


def tuning_lines(found):
    """The composed tuning's figures: the home band's steps at every code and the fit's residuals."""
    steps = found["steps"]
    lines = [f"# tuning of band {found['band']}: L {found['inductance_h'] * 1e9:.4f} nH, C_band "
             f"{found['band_capacitance_f'][found['band']] * 1e15:.2f} fF, fitted to codes "
             f"{', '.join(str(code) for code in found['codes'])}",
             f"# single-code steps {steps['smallest_step_hz'] / 1e3:.1f} to {steps['largest_step_hz'] / 1e3:.1f} kHz, "
             f"mean {steps['mean_step_hz'] / 1e3:.1f} kHz, {steps['not_falling']} of {CODES - 1} not falling",
             "# smallest steps (code to code + 1, kHz): " + ", ".join(f"{code} {step / 1e3:.1f}" for code, step in steps["smallest"]),
             "# largest steps (code to code + 1, kHz): " + ", ".join(f"{code} {step / 1e3:.1f}" for code, step in steps["largest"]),
             "# mean step by code % 64 (kHz): " + " ".join(f"{step / 1e3:.0f}" for step in steps["mean_step_by_lsb_hz"])]
    for residual in found["residuals"]:
        lines.append(f"# tuning fit band {residual['band']} code {residual['code']}: {residual['f_hz'] / 1e9:.5f} GHz measured, "
                     f"composed {residual['residual_hz'] / 1e6:+.3f} MHz off")
    lines += [f"dac_gain_ratio = {steps['gain_ratio']:.4g}",
              f"dac_step_ratio = {steps['step_ratio']:.4g}",
              f"tuning_fit_error_mhz = {found['fit_error_hz'] / 1e6:.4f}",
              f"tuning_home_fit_error_mhz = {found['home_fit_error_hz'] / 1e6:.4f}",
              f"tuning_span_mhz = {found['span_hz'] / 1e6:.2f}",
              f"tuning_level_deviation_mv = {found['level_deviation_mv']:.4f}",
              f"tuning_segment_cpu_minutes = {found['segment_cpu_s'] / 60:.3f}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--agree", action="store_true", help="model against the transistors on a phase step")
    group.add_argument("--settle", action="store_true", help="settling run with behavioural oscillator and dividers")
    arguments = parser.parse_args()
    corner = ngrun.corner_from_env()
    if arguments.agree or arguments.settle:
        return entry_point("agree" if arguments.agree else "settle", corner)

    folder = ngrun.work_dir("model")
    for stale in ("parameters.json", "run.json"):
        (folder / stale).unlink(missing_ok=True)
    print(f"# corner {corner.name}")
    failures = {}
    try:
        figures = characterise(corner, folder, parts=corner_parts(corner), workers=1)
    except CharacterisationError as error:
        figures, failures = error.figures, error.failures
    (folder / "characterised.json").write_text(json.dumps(figures, indent=1))
    for part, reason in failures.items():
        print(f"{part} failed: {reason}", file=sys.stderr)

    status = 1 if failures else 0
    if failures:
        print(f"# model rows not run: {', '.join(failures)} failed")
    else:
        params = parameters(corner, figures)
        (folder / "parameters.json").write_text(params.to_json())
        (folder / "run.json").write_text(json.dumps(run_summary(corner, figures["replica"]), indent=1) + "\n")
        rows, seconds = loop.rows(params, jitter="noise" in figures)
        print("# model rows from the schematic's characterisation at this corner")
        for name in ("lock_range_mhz", "tracking_bw_khz", "cold_start_us", "ramp_rise_unlocked_cycles",
                     "ramp_fall_unlocked_cycles"):
            print(f"{name} = {rows[name]:.4g}")
        print(f"# cold_start_us is the worst of {len(loop.cold_start_references())} references and 16 slots, a start "
              f"that never locked counted as {loop.COLD_START_LIMIT_US:g} us")
        print(f"cold_start_failed = {rows['cold_start_failed']}")
        if "noise" in figures:
            print("# jitter_ps is an estimate from .noise and the ISF (oscillator: 20 kicks and 16 bias points of "
                  "the cycle; ref_buffer: its rising edge), schematic bank, reference source excluded; the "
                  "injector's pulse stages and the output buffer are not in it")
            print(f"jitter_ps = {rows['jitter_ps']:.4g}")
            terms = loop.jitter_terms_ps(params)
            for name in ("oscillator", "reference_path"):
                print(f"jitter_{name}_ps = {terms[name]:.4g}")
        else:
            print(f"# no ISF or .noise run at {corner.name}: the jitter row is judged at "
                  f"{' and '.join(NOISE_CORNERS)} only")
        if len(figures["replica"]["trims"]) != TRIMS:
            print("# the replica bench gave no error for every trim code, so each trim code of the model carries the"
                  " one error measured")
        print("# the flop's offset is taken as zero in the model (bench flop holds it)")
        for name, value in seconds.items():
            print(f"# {name}: {value:.1f} s of model CPU")
        if not all(math.isfinite(value) for value in rows.values()):
            print("# a model row came out infinite (a cold start that never locked)")
    for line in block_figures(figures):
        print(line)
    for part, value in figures["wall_s"].items():
        print(f"# {part}: {value:.0f} s of wall time in its runs")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
