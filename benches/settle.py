"""Settling run: behavioural oscillator and dividers fitted at the corner, the rest transistors, logic in d_cosim."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import quad

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from logic_cosim import stage  # noqa: E402
from agree import dac_levels, preset_key, reference_source  # noqa: E402
from measure.edges import MeasureError, crossings, frequency_error_ppm, mean_frequency, phase_error, settled_at  # noqa: E402
from measure.oscillation import fundamental_swing  # noqa: E402

CELLS = ["bias", "varactor_dac", "ref_buffer", "injector", "tspc_div4", "replica", "bb_flop"]
# the output buffer loads only the divider's tank_buffer, so it goes with the dividers
BEHAVIOURAL = ["beh_gate", "oscillator", "divider", "output_buffer"]
LIBRARY = ngrun.ROOT / "spice/behavioural.sp"

# Straps and start: the band, a code a few LSB off the centre, the resets' release and the
# reference's first edge, which together put div_i one slot early, so alignment needs one hold.
# The tt figures come from hand runs of this deck; slow and fast take the agree bench's
# centre codes less a few LSB, and tt's timing.
PRESETS = {
    "tt": {"band": 3, "code": 484, "reset_ns": 19.2, "reference_ns": 2.8},
    "slow": {"band": 0, "code": 380, "reset_ns": 19.2, "reference_ns": 2.8},
    "fast": {"band": 7, "code": 614, "reset_ns": 19.2, "reference_ns": 2.8},
}
TRIM = 8
CURVE = (0, 256, 512, 768, 1023)

# the logic's alignment offset (register ALIGN_OFFSET at its reset value)
ALIGN_OFFSET = 32
CYCLES = 118
WINDOW = 64
# The behavioural tank takes 25 steps a cycle. Its frequency and swing are calibrated by a
# free-running run at the same step, so trap's phase error at this step is fitted out.
TIME_STEP = 8e-12
SETTLED_PS = 3.0
LIMITER_V = 0.1
SENSE_F = 20e-15
CHECK_S = 12e-9

RECORDED = (["clk_out", "ref_in", "div_i", "xcore.replica_clk", "early", "hold", "inj_en", "locked", "lock_lost",
             "cal_fail"] + [f"code{k}" for k in reversed(range(10))])
SIGNALS = ["replica_clk" if name == "xcore.replica_clk" else name for name in RECORDED]


def preset(corner):
    return PRESETS[preset_key(corner)]


def behavioural_blocks(names, text=None):
    """The library's .model lines and the named subcircuits, without its figures (.param, .func)."""
    text = LIBRARY.read_text() if text is None else text
    kept, keep, depth = [], False, 0
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
            if depth == 1:
                keep = line.split()[1].lower() in names
        if (depth == 0 and word == ".model") or (depth > 0 and keep):
            kept.append(line)
        if word == ".ends":
            depth -= 1
    found = {line.split()[1].lower() for line in kept if line.lower().startswith(".subckt")}
    missing = set(names) - found
    if missing:
        raise SystemExit(f"{LIBRARY} has no subcircuit {' '.join(sorted(missing))}")
    return "\n".join(kept) + "\n"


def limiter_gain(ratio):
    """Fundamental amplitude of tanh(ratio sin x): the limiter's output per unit of its current."""
    value, _ = quad(lambda x: np.tanh(ratio * np.sin(x)) * np.sin(x), 0, np.pi)
    return 2 / np.pi * value


def fit(band, characterised, injector_farad):
    """Behavioural tank and divider figures from the corner's own measurements.

    The inductance comes from Rp and Q, the capacitance a side from the measured frequencies,
    less what the divider's sense capacitors and the transistor injector put on the tank."""
    tank = characterised["tank"]
    rp = tank["rp_ohm"]
    inductance = rp / (2 * np.pi * tank["f0_hz"] * tank["q"]) / 2
    amplitude = 2 * tank["v0_v"]
    ratio = amplitude / LIMITER_V
    limit = amplitude / (rp * limiter_gain(ratio))

    points = sorted((p["code"], p["f_hz"]) for p in characterised["points"] if p["band"] == band)
    if len(points) < 2:
        raise MeasureError(f"fewer than two measured codes in band {band}")
    side_pf = [(code, 1e12 / ((2 * np.pi * f) ** 2 * inductance)) for code, f in points]
    load = SENSE_F + injector_farad
    base = side_pf[0][1]
    pairs = ", ".join(f"{code}, {c - base:.6f}" for code, c in side_pf)
    return {
        "beh_l": inductance, "beh_rp": rp / 2, "beh_ilim": limit, "beh_vlim": LIMITER_V,
        "beh_cload": load, "beh_cfix": 0.8 * base * 1e-12,
        "beh_div_delay": characterised["divider"]["delay_ps"] * 1e-12,
        "cside": f"{base:.6f} + pwl(code, {pairs})", "scale": 1.0,
        "band": band, "points": points, "swing_v": tank["v0_v"],
    }


def fitted_lines(figures):
    names = ["beh_l", "beh_rp", "beh_ilim", "beh_vlim", "beh_cload", "beh_cfix", "beh_div_delay"]
    lines = [f".param {name}={figures[name]:.6e}" for name in names]
    lines.append(".param beh_div_fixed=29.4p")
    # the settling run keeps its band, so the tank knows the measured band only
    lines.append(f".func beh_cside(band, code) {{{figures['scale']:.6f}*({figures['cside']})}}")
    return "\n".join(lines) + "\n"


def check_deck(corner, figures, code, injector_farad, record):
    """The behavioural tank alone, free-running at one code, with the injector as its capacitance."""
    band_nets, band_ties = ngrun.ties("band", figures["band"], 3)
    code_nets, code_ties = ngrun.ties("code", code, 10)
    return f"""* behavioural tank at band {figures['band']} code {code}
{ngrun.header(corner)}.options xmu=0.4 rshunt=1e12
{fitted_lines(figures)}{behavioural_blocks(BEHAVIOURAL + ["varactor_dac"])}
.include "{ngrun.STDCELLS}"
vdd vdd 0 {{vdd}}
vddl vdd_logic 0 {{vdd_logic}}
{band_ties}
{code_ties}
xosc tank_p tank_n {band_nets} {code_nets} ib_osc vbase vdd vdd_logic gnd oscillator
xdiv tank_p tank_n gnd gnd buf_p buf_n div_i div_q ib_cml vdd vdd_logic gnd divider
cinj_p tank_p vdd {injector_farad:.4e}
cinj_n tank_n vdd {injector_farad:.4e}
ikick tank_p tank_n pwl(0 0 0.05n 0 0.07n 20m 0.09n 0)
{slow_nodes(corner, code, "xosc")}
.control
tran {TIME_STEP} {CHECK_S} 0 {TIME_STEP}
wrdata {record} v(tank_p) v(tank_n)
.endc
.end
"""


def calibrate(corner, folder, figures, code, injector_farad):
    """Scale the tank's capacitance and limiter so that a free-running run meets the measured
    frequency and swing at the middle code.

    The behavioural tank takes exactly the largest time step, so trap's phase error, and the
    damping of xmu, are larger than in the transistor runs the figures come from."""
    codes, frequencies = zip(*figures["points"])
    target = float(np.interp(code, codes, frequencies))
    found = {}
    for attempt in range(2):
        name = f"tank_check{attempt}"
        ngrun.run(check_deck(corner, figures, code, injector_farad, f"{name}.txt"), folder, name)
        wave = ngrun.read_columns(Path(folder) / f"{name}.txt", ["tank_p", "tank_n"])
        differential = wave["tank_p"] - wave["tank_n"]
        edges = crossings(wave["time"], differential, 0.0)
        frequency, used = mean_frequency(edges, CHECK_S / 2)
        swing = fundamental_swing(wave["time"], differential, used[0], used[-1]) / 2
        found[attempt] = (frequency, swing)
        if attempt == 0:
            figures["scale"] *= (frequency / target) ** 2
            figures["beh_ilim"] *= figures["swing_v"] / swing
    figures["check"] = {"target_hz": target, "first": found[0], "fitted": found[1]}
    return figures


def divider_delay(corner, folder):
    """Tank_p trough to div_i from the divider bench, run at this corner in its own folder."""
    folder = Path(folder) / "divider"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.setdefault("ILCM_CORNER", corner.name)
    done = subprocess.run([sys.executable, str(ngrun.ROOT / "benches/divider.py")], cwd=ngrun.ROOT, env=env,
                          capture_output=True, text=True)
    (folder / "bench.out").write_text(done.stdout + done.stderr)
    hit = re.search(r"(?m)^delay_ps = (\S+)$", done.stdout)
    if done.returncode != 0 or not hit:
        raise ngrun.SimulationError(f"divider bench exit {done.returncode}, no delay_ps")
    return float(hit.group(1)) * 1e-12


def injector_load(corner, folder):
    """Capacitance the transistor injector puts on tank_p, from .ac at 16 fref with the pulse off."""
    f0 = 16 * corner.fref
    deck = f"""* injector load on the tank
{ngrun.header(corner)}{ngrun.cells(["bias", "ref_buffer", "injector"])}
vdd vdd 0 {{vdd}}
vddl vdd_logic 0 {{vdd_logic}}
xbias vdd gnd vdd_logic ib_osc ib_cml ib_inj vbase bias
vref ref_in 0 0
xref ref_in ref_clk vdd_logic gnd ref_buffer
vinj inj_en 0 {{vdd_logic}}
xinj ref_clk inj_en tank_p tank_n pulse_centre ib_inj vdd vdd_logic gnd injector
cload pulse_centre gnd 5f
vtp tank_p 0 dc {{vdd}} ac 1
vtn tank_n 0 dc {{vdd}}
.control
ac lin 1 {f0:.6e} {f0:.6e}
print imag(i(vtp)) real(i(vtp))
.endc
.end
"""
    log = ngrun.run(deck, folder, "injector_load")
    hit = re.search(r"imag\(i\(vtp\)\)\s*=\s*(\S+)", log)
    if not hit:
        raise MeasureError("no injector admittance in the .ac log")
    return abs(float(hit.group(1))) / (2 * np.pi * f0)


def slow_nodes(corner, code, oscillator="xcore.xosc"):
    """Varactor gates at the DAC's settled levels."""
    levels = dac_levels(code, corner.vdd_logic)
    return "\n".join(f".ic v({oscillator}.gate{line})={level:.4f}" for line, level in enumerate(levels))


def deck(corner, figures, chosen, record):
    strap_band, band_ties = ngrun.ties("cal_band", chosen["band"], 3)
    strap_code, code_ties = ngrun.ties("cal_code", chosen["code"], 10)
    strap_trim, trim_ties = ngrun.ties("cal_trim", TRIM, 4)
    band_nets = " ".join(f"band{k}" for k in reversed(range(3)))
    code_nets = " ".join(f"code{k}" for k in reversed(range(10)))
    trim_nets = " ".join(f"trim{k}" for k in reversed(range(4)))
    spice = ngrun.ROOT / "spice"
    period = 1 / corner.fref
    start = chosen["reference_ns"] * 1e-9
    stop = start + CYCLES * period
    reset = chosen["reset_ns"]
    return f"""* ilcm settling run at {corner.name}, behavioural oscillator and dividers
{ngrun.header(corner)}{ngrun.SOA_LINES}{ngrun.cells(CELLS)}
* behavioural oscillator and dividers, fitted at this corner
.options xmu=0.4 rshunt=1e12 klu
{fitted_lines(figures)}{behavioural_blocks(BEHAVIOURAL)}
.include "{spice}/core.sp"
.include "{spice}/logic.sp"
.include "{ngrun.STDCELLS}"

* supplies ramp in 2 ns and the run starts with uic
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})

{reference_source(corner, (), start)}

* straps: a stored calibration, warm start
xtie_cal_valid cal_valid vdd_logic gnd sg13g2_tiehi
{band_ties}
{code_ties}
{trim_ties}
xtie_en en vdd_logic gnd sg13g2_tiehi

* resets
{ngrun.driven("rst", f"0 1.2 {reset}n 1.2 {reset + 0.05}n 0")}
{ngrun.driven("rst_n", f"0 0 {reset}n 0 {reset + 0.05}n 1.2")}

xcore ref_in en rst {band_nets} {code_nets} {trim_nets}
+ inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd core
xlogic clk_logic rst_n div_i div_q early cal_valid {strap_band}
+ {strap_code}
+ {strap_trim} {band_nets}
+ {code_nets} {trim_nets}
+ inj_en hold locked lock_lost cal_fail vdd_logic gnd logic
cload clk_out gnd 50f

{slow_nodes(corner, chosen["code"])}

.control
tran {TIME_STEP} {stop:.6e} 0 {TIME_STEP} uic
wrdata {record} {" ".join(f"v({name})" for name in RECORDED)}
.endc
.end
"""


def bus_value(wave, names, threshold, index=-1):
    value = 0
    for name in names:
        value = 2 * value + int(wave[name][index] > threshold)
    return value


def measure(corner, wave, code):
    period = 1 / corner.fref
    half = corner.vdd_logic / 2
    codes = [f"code{k}" for k in reversed(range(10))]
    ref_edges = crossings(wave["time"], wave["ref_in"], half)
    out_edges = crossings(wave["time"], wave["clk_out"], half)
    div_edges = crossings(wave["time"], wave["div_i"], half)
    clock_edges = crossings(wave["time"], wave["replica_clk"], half)
    error = frequency_error_ppm(out_edges, ref_edges, 16, WINDOW)
    start = ref_edges[-WINDOW - 1]

    # tracking starts when the code leaves the alignment offset after injection is enabled
    enabled = crossings(wave["time"], wave["inj_en"], half)
    if enabled.size == 0:
        raise MeasureError("injection was never enabled")
    value = np.zeros(wave["time"].size, dtype=int)
    for name in codes:
        value = 2 * value + (wave[name] > half)
    after = np.nonzero((wave["time"] > enabled[0] + 1e-9) & (value < code + ALIGN_OFFSET // 2))[0]
    tracking = wave["time"][after[0]] if after.size else np.inf

    # the divided edge against the flop's clock settles after the last hold
    clock_edges = clock_edges[clock_edges > enabled[0]]
    lead = phase_error(div_edges, clock_edges, period)
    inside = clock_edges >= start
    if inside.sum() < 2:
        raise MeasureError("fewer than two flop clock edges in the window")
    final = lead[inside].mean()
    settled = settled_at(clock_edges, lead, final, SETTLED_PS * 1e-12)
    return {"freq_error_ppm": abs(error), "freq_error_signed_ppm": error, "phase_error_ps": final * 1e12,
            "phase_spread_ps": np.ptp(lead[inside]) * 1e12, "settle_ns": (settled - enabled[0]) * 1e9,
            "settled_before_window": int(settled <= start), "inj_en_ns": enabled[0] * 1e9,
            "tracking_before_window": int(tracking <= start),
            "holds": crossings(wave["time"], wave["hold"], half).size,
            "locked": int(wave["locked"][-1] > half), "cal_fail": int(wave["cal_fail"][-1] > half),
            "code_end": bus_value(wave, codes, half)}


def simulate(corner, folder, figures, chosen, name="settle"):
    stage(folder)
    log = ngrun.run(deck(corner, figures, chosen, f"{name}.txt"), folder, name)
    return log, ngrun.read_columns(Path(folder) / f"{name}.txt", SIGNALS)


def main(corner, folder, characterise):
    folder = Path(folder)
    chosen = preset(corner)
    band = chosen["band"]
    characterised = characterise(corner, folder, parts=("tank",), points=tuple((band, code) for code in CURVE), workers=1)
    # the divider bench alone gives the delay; the characterisation's divider part runs the replica bench too
    characterised["divider"] = {"delay_ps": divider_delay(corner, folder) * 1e12}
    injector_farad = injector_load(corner, folder)
    figures = fit(band, characterised, injector_farad)
    figures = calibrate(corner, folder, figures, chosen["code"], injector_farad)

    log, wave = simulate(corner, folder, figures, chosen)
    result = measure(corner, wave, chosen["code"])

    print(f"# behavioural oscillator and dividers fitted at {corner.name}, band {band}, code {chosen['code']}; the rest schematic")
    for key, value in result.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"code_start = {chosen['code']}")
    check = figures["check"]
    print(f"tank_check_error_ppm = {(check['fitted'][0] / check['target_hz'] - 1) * 1e6:.1f}")
    print(f"tank_check_swing_v = {check['fitted'][1]:.4f}")
    print(f"tank_scale = {figures['scale']:.5f}")
    print(f"tank_l_nh = {figures['beh_l'] * 2e9:.4f}")
    print(f"limiter_ma = {figures['beh_ilim'] * 1e3:.4f}")
    print(f"tank_load_ff = {figures['beh_cload'] * 1e15:.2f}")
    print(f"divider_delay_ps = {figures['beh_div_delay'] * 1e12:.2f}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    from characterise import characterise
    main(ngrun.corner_from_env(), ngrun.work_dir("settle"), characterise)
