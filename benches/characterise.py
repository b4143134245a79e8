"""Block figures at one corner for the model, measured by ngspice inside the calling bench."""

import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
import osc  # noqa: E402
import tuning  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402
from measure.netlist import with_ports  # noqa: E402
from measure.oscillation import edge_jitter, fundamental_swing, kick_phase_shifts, phase_noise, resonance  # noqa: E402

PARTS = ("bands", "drift", "tank", "injector", "divider", "replica", "dac", "tuning", "isf", "noise")
BAND_CODES = (0, 512, 1023)
HOME_CODE = 512
# Every band is run at code 512, where the band search counts. Both ends of the DAC are run only in
# the bands that a cold start can settle in: those within one band spacing of 16 times the reference
# range at code 512, which also covers the drift over the thermal ramps. The top band's code 0 and
# the bottom band's code 1023 bound the whole range.
REFERENCE_RANGE_HZ = (306.25e6, 318.75e6)
CURVE_CODES = (0, 256, 512, 768, 1023)
DRIFT_TEMPS = (-40.0, 125.0)
# The replica's error at trim 8 at each of these besides the corner's own. bench replica's run at
# code 8 finds no operating point at ss below 125 C; such a run is recorded as failed, and the fit
# takes the temperatures that ran.
REPLICA_DRIFT_TEMPS = (-40.0, 27.0, 125.0)
COIL_DIFF_H = 1.0e-9
# the model wants only frequencies, so its oscillator runs start near the swing and stay short;
# bench osc holds the start-up check of every band
RUN = 5.0e-9
SETTLE = 2.5e-9

# ISF: the tank is brought near its swing by one large kick, then 20 small kicks of 10 fC (about 2%
# of the tank's charge swing) walk once round the cycle. The amplitude settles with a time constant
# near 0.7 ns, and its AM-to-PM conversion belongs to the phase step, so each step is read from 1 ns
# after its kick; the first kick waits 4 ns for the large one to die out.
ISF_KICKS = 20
ISF_FIRST = 4.0e-9
ISF_SPACING = 1.5e-9
ISF_CHARGE = 10e-15
ISF_WIDTH = 10e-12
ISF_STEP = 2e-12
ISF_BEFORE = 0.5e-9
ISF_DELAY = 1.0e-9
ISF_AFTER = 0.45e-9
ISF_START_KICK = (0.05e-9, 20e-3, 40e-12)

NOISE_POINTS = 16
NOISE_LOW = 1e5
NOISE_FLOOR = 1e7
OFFSETS = (1e4, 1e5, 1e6, 1e7, 1e8)
# noise currents into the forced tank nodes reach the output through 1 MOhm, so its own noise is negligible
SENSE_OHMS = 1e6

# the model takes no leak figure from the injector, so its third run (no reference) is left out
BENCH_FIGURES = {
    "injector": ("injector.py --no-leak", ["i16_ma", "pulse_width_ps", "peak_ma", "centre_to_current_ps", "power_mw"]),
    "replica": ("replica.py", ["replica_error_ps", "replica_delay_ps", "divider_delay_ps", "injector_delay_ps"]),
    "dac": ("dac.py", ["dac_settle_ns", "dac_gate_settle_ns", "dac_lsb_mv_mean"]),
}


class Runner:
    """ngspice jobs on a fixed number of workers, with each part's wall seconds."""

    def __init__(self, workers):
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.seconds = {}
        self.lock = threading.Lock()

    def submit(self, part, function, *args):
        def timed():
            start = time.monotonic()
            try:
                return function(*args)
            finally:
                with self.lock:
                    self.seconds[part] = self.seconds.get(part, 0.0) + time.monotonic() - start
        return self.pool.submit(timed)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def corner_header(corner, temperature):
    """The corner's model lines at another temperature, everything else unchanged."""
    if "SIGNOFF_HEADER" in os.environ:
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        text = ngrun.header(corner)
    text, count = re.subn(r"(?im)^\s*\.temp\s+\S+\s*$", f".temp {temperature:g}", text)
    if count != 1:
        raise ngrun.SimulationError(f"the corner header has {count} .temp lines, one expected")
    return text if text.endswith("\n") else text + "\n"


def bench_figures(corner, script, folder, names, header=None):
    """Run another block bench at this corner in its own folder and read the figures it prints.

    header, where given, replaces the corner's model lines (another temperature)."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    if header is not None:
        (folder / "header.sp").write_text(header)
        env["SIGNOFF_HEADER"] = str(folder / "header.sp")
    if "SIGNOFF_CORNER" not in env:
        env["ILCM_CORNER"] = corner.name
    name, *arguments = script.split()
    done = subprocess.run([sys.executable, str(ngrun.ROOT / "benches" / name), *arguments], cwd=ngrun.ROOT, env=env,
                          capture_output=True, text=True)
    (folder / "bench.out").write_text(done.stdout)
    (folder / "bench.err").write_text(done.stderr)
    if done.returncode != 0:
        tail = " ".join(done.stderr.strip().splitlines()[-2:])
        raise ngrun.SimulationError(f"{script} exit {done.returncode}: {tail}")
    printed = {}
    for line in done.stdout.splitlines():
        hit = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if hit:
            printed[hit.group(1)] = float(hit.group(2))
    missing = [name for name in names if name not in printed or not np.isfinite(printed[name])]
    if missing:
        raise MeasureError(f"{script} gave no figure for {', '.join(missing)}")
    return printed


def frequency_run(corner, folder, band, code, head=None, name=None):
    return osc.free_running(corner, folder, band, code, RUN, SETTLE, head, name, osc.FULL_KICK, 0.0)


def home_band(f_at_home, target):
    return int(min(range(len(f_at_home)), key=lambda band: abs(f_at_home[band] - target)))


def tuning_figures(folder, table, home, segments):
    """The tuning fitted to every band's runs, with the segment deck's curve and the dac part's levels."""
    levels = tuning.read_levels(folder / "dac")
    curve = segments.result()
    measured = {band: {} for band in range(8)}
    for (band, code), run in table.items():
        measured[band][code] = run["f"]
    fitted, residuals = tuning.fit(measured, home[0], curve["volts"], curve["line_f"], levels)
    return tuning.figures(fitted, residuals, home[0], curve, levels)


def end_runs(f_at_home):
    """(band, code) runs at the DAC's ends: both ends of every band a cold start can settle in."""
    spacing = max(abs(high - low) for high, low in zip(f_at_home, f_at_home[1:]))
    low, high = (16 * value for value in REFERENCE_RANGE_HZ)
    bands = [band for band, f in enumerate(f_at_home) if low - spacing <= f <= high + spacing]
    ends = {(band, code) for band in bands for code in (BAND_CODES[0], BAND_CODES[-1])}
    return sorted(ends | {(0, BAND_CODES[0]), (len(f_at_home) - 1, BAND_CODES[-1])})


# tank impedance with the core off

def tank_deck(corner, band, code, start, stop, points):
    return f"""* tank impedance band {band} code {code}, bias off
{ngrun.header(corner)}{ngrun.cells(osc.CELLS + osc.LOAD_CELLS)}.include "{ngrun.ROOT}/spice/coil_pi.sp"
.include "{ngrun.ROOT}/spice/oscillator.sp"

Vdd vdd 0 {{vdd}}
Vdd_logic vdd_logic 0 {{vdd_logic}}
Vdd_loads vdd_loads 0 {{vdd}}
Vdd_logic_loads vdd_logic_loads 0 {{vdd_logic}}
Ven en 0 0
{osc.control_lines(band, code)}

Xbias vdd 0 en ib_osc ib_cml ib_inj vbase bias
Xosc tank_p tank_n band2 band1 band0 {" ".join(f"code{k}" for k in range(9, -1, -1))} ib_osc vbase vdd vdd_logic 0 oscillator
Iac tank_n tank_p dc 0 ac 1

{osc.load_block()}

.ac lin {points} {start:.6g} {stop:.6g}
.control
run
wrdata tank_ac.txt real(v(tank_p)-v(tank_n)) imag(v(tank_p)-v(tank_n))
.endc
.end
"""


def measure_tank(corner, folder, band, code):
    folder = folder / "tank"
    folder.mkdir(parents=True, exist_ok=True)
    ngrun.run(tank_deck(corner, band, code, 3.5e9, 7.5e9, 801), folder, "tank")
    data = np.loadtxt(folder / "tank_ac.txt", ndmin=2)
    if data.shape[1] != 4:
        raise ngrun.SimulationError(f"tank_ac.txt has {data.shape[1]} columns")
    f0, rp, q = resonance(data[:, 0], data[:, 1] + 1j * data[:, 3])
    return {"f0_hz": f0, "rp_ohm": rp, "q": q}


# impulse sensitivity

def isf_kicks(frequency):
    """Kick times that step 1/ISF_KICKS of a cycle at a time at the given oscillator frequency.

    The frequency is the home run's, because at 1.5 ns spacing an error of 1% in the period would
    walk the kicks by more than that step, and at slow and fast the free-running frequency is a few
    per cent from 16 fref. The spacing is never under ISF_SPACING, so the next kick stays out of the
    edges read after each one."""
    period = 1 / frequency
    spacing = (math.ceil(ISF_SPACING / period) + 1 / ISF_KICKS) * period
    starts = ISF_FIRST + spacing * np.arange(ISF_KICKS)
    peak = 2 * ISF_CHARGE / ISF_WIDTH
    return [(float(start), peak, ISF_WIDTH) for start in starts]


ISF_VECTORS = ["v(tank_p)", "v(tank_n)", "v(xosc.xcore.emitter_p)", "v(xosc.xcore.emitter_n)"]


def run_isf(corner, folder, band, code, frequency):
    folder = folder / "isf"
    folder.mkdir(parents=True, exist_ok=True)
    kicks = isf_kicks(frequency)
    stop = kicks[-1][0] + ISF_DELAY + ISF_AFTER + 0.1e-9
    text = osc.deck(corner, band, code, stop, kicks=[ISF_START_KICK] + kicks, step=ISF_STEP, vectors=ISF_VECTORS,
                    title=f"impulse sensitivity band {band} code {code}")
    log = ngrun.run(text, folder, "isf")
    data = ngrun.read_columns(folder / "tank.txt", ["tank_p", "tank_n", "emitter_p", "emitter_n"])
    t = data["time"]
    differential = data["tank_p"] - data["tank_n"]
    edges = crossings(t, differential, 0.0, "rise")
    centres = np.array([start + width / 2 for start, _, width in kicks])
    phase, step = kick_phase_shifts(edges, centres, ISF_BEFORE, ISF_AFTER, ISF_DELAY, ISF_WIDTH)

    # Ikick takes charge out of tank_p into tank_n
    sensitivity = step / -ISF_CHARGE
    quiet = edges[(edges > ISF_FIRST - 1.2e-9) & (edges < ISF_FIRST)]
    if quiet.size < 3:
        raise MeasureError("too few edges before the first ISF kick")
    f = (quiet.size - 1) / (quiet[-1] - quiet[0])
    swing = fundamental_swing(t, differential, quiet[0], quiet[-1])
    qmax = swing / ((2 * np.pi * f) ** 2 * COIL_DIFF_H)

    # one quiet cycle at NOISE_POINTS phases sets the .noise bias points
    first, second = quiet[-2], quiet[-1]
    times = first + (second - first) * np.arange(NOISE_POINTS) / NOISE_POINTS
    bias = {name: np.interp(times, t, data[name]).tolist() for name in ("tank_p", "tank_n", "emitter_p", "emitter_n")}
    figures = {
        "band": band, "code": code, "f_hz": float(f), "swing_v": swing / 2,
        "phase_rad": phase.tolist(), "dphi_per_coulomb": sensitivity.tolist(),
        "gamma_rms": float(np.sqrt(np.mean(sensitivity ** 2)) * qmax),
        "gamma_dc": float(np.mean(sensitivity) * qmax), "qmax_c": float(qmax),
        "soa": len(ngrun.soa_violations(log)),
    }
    return figures, {"phase_rad": (2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS).tolist(), **bias}


# device noise at the cycle's bias points

def noise_deck(corner, band, code, f0, bias):
    colpitts = with_ports(ngrun.cell_netlist("colpitts"), "colpitts", "colpitts_probe", ["emitter_p", "emitter_n"])
    ctrl = " ".join(f"ctrl{k}" for k in range(15, -1, -1))
    codes = " ".join(f"code{k}" for k in range(9, -1, -1))
    points = []
    for k in range(NOISE_POINTS):
        white, low = 4 * k + 1, 4 * k + 3
        points += [
            f"alter vforce_p dc = {bias['tank_p'][k]:.6f}",
            f"alter vforce_n dc = {bias['tank_n'][k]:.6f}",
            f"alter vemitter_p dc = {bias['emitter_p'][k]:.6f}",
            f"alter vemitter_n dc = {bias['emitter_n'][k]:.6f}",
            f"noise v(sense) vinput lin 2 {f0:.6g} {1.01 * f0:.6g}",
            f"noise v(sense) vinput dec 1 {NOISE_LOW:.3g} {NOISE_FLOOR:.3g}",
            f"wrdata white{k}.txt noise{white}.onoise_spectrum",
            f"wrdata low{k}.txt noise{low}.onoise_spectrum",
        ]
    return f"""* oscillator device noise at the cycle's bias points, band {band} code {code}
{ngrun.header(corner)}{ngrun.cells(osc.CELLS + osc.LOAD_CELLS)}.include "{ngrun.ROOT}/spice/coil_pi.sp"
{colpitts}

Vdd vdd 0 {{vdd}}
Vdd_logic vdd_logic 0 {{vdd_logic}}
Vdd_loads vdd_loads 0 {{vdd}}
Vdd_logic_loads vdd_logic_loads 0 {{vdd_logic}}
Ven en 0 {{vdd_logic}}
{osc.control_lines(band, code)}

Xbias vdd 0 en ib_osc ib_cml ib_inj vbase bias
Xcore vdd 0 tank_p tank_n ib_osc vbase emitter_p emitter_n colpitts_probe
Xbank tank_p tank_n band2 band1 band0 {ctrl} vdd vdd_logic 0 capbank
Xdac {codes} {ctrl} vdd_logic 0 varactor_dac

* The tank nodes are held at each bias point and their noise current is read in the sources.
* The coil hangs on through blocking capacitors, and the emitters are held through 1 kH, which
* is open at the noise frequencies, so the tail's noise still reaches the tank as it would.
Xcoil coil_p coil_n vdd 0 coil_pi
Cblock_p coil_p tank_p 1u
Cblock_n coil_n tank_n 1u
Vforce_p tank_p 0 dc {{vdd}}
Vforce_n tank_n 0 dc {{vdd}}
Lemitter_p emitter_p emitter_force_p 1k
Lemitter_n emitter_n emitter_force_n 1k
Vemitter_p emitter_force_p 0 dc 0.5
Vemitter_n emitter_force_n 0 dc 0.5
Fsense_p sense 0 Vforce_p 0.5
Fsense_n sense 0 Vforce_n -0.5
Rsense sense 0 {SENSE_OHMS:g}
Vinput input 0 dc 0 ac 1
Rinput input 0 1k

{osc.load_block()}

.control
{chr(10).join(points)}
.endc
.end
"""


def run_noise(corner, folder, band, code, f0, bias, isf):
    folder = folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    ngrun.run(noise_deck(corner, band, code, f0, bias), folder, "noise")
    white, low, floor = [], [], []
    for k in range(NOISE_POINTS):
        at_f0 = np.loadtxt(folder / f"white{k}.txt", ndmin=2)
        baseband = np.loadtxt(folder / f"low{k}.txt", ndmin=2)
        if at_f0.shape[0] != 2 or baseband.shape[0] != 3:
            raise ngrun.SimulationError(f"noise point {k}: {at_f0.shape[0]} and {baseband.shape[0]} frequencies")
        white.append((at_f0[0, 1] / SENSE_OHMS) ** 2)
        low.append((baseband[0, 1] / SENSE_OHMS) ** 2)
        floor.append((baseband[-1, 1] / SENSE_OHMS) ** 2)
    white, low, floor = np.array(white), np.array(low), np.array(floor)

    # baseband noise as a white floor plus 1/f through the low point
    offsets = np.array(OFFSETS + (NOISE_LOW,))
    baseband = floor[:, None] + np.clip(low - floor, 0.0, None)[:, None] * NOISE_LOW / offsets[None, :]
    level = phase_noise(isf["phase_rad"], isf["dphi_per_coulomb"], bias["phase_rad"], white, offsets, baseband)
    far = phase_noise(isf["phase_rad"], isf["dphi_per_coulomb"], bias["phase_rad"], white, [NOISE_LOW],
                      floor[:, None])[0]

    # the same as a stationary density behind the ISF's rms, with a 1/f^3 corner
    scale = (isf["gamma_rms"] / isf["qmax_c"]) ** 2 / (2 * (2 * np.pi * NOISE_LOW) ** 2)
    return {
        "phase_rad": bias["phase_rad"], "white_a2_per_hz": white.tolist(), "low_a2_per_hz": low.tolist(),
        "floor_a2_per_hz": floor.tolist(), "flicker_frequency_hz": NOISE_LOW,
        "l_vco_dbc": {f"{offset:g}": float(10 * np.log10(value)) for offset, value in zip(OFFSETS, level)},
        "tank_noise_a2_hz": float(far / scale), "flicker_corner_hz": float(NOISE_LOW * (level[-1] / far - 1)),
    }


# timing noise of ref_clk's rising edge

REFERENCE_NODES = ("ref_n", "ref_clk")
REFERENCE_POINTS = 16
REFERENCE_NOISE_HZ = 1e9
FREE = 0.2


def probe_ref_buffer():
    return with_ports(ngrun.cell_netlist("ref_buffer"), "ref_buffer", "ref_buffer_probe", ["ref_n"]) + "\n"


def reference_lines():
    return f"""{ngrun.cells(["bias", "ref_buffer", "injector", "tspc_div4"])}{probe_ref_buffer()}

vdd vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd_logic}}
xbias vdd 0 vdd_logic ib_osc ib_cml ib_inj vbase bias
xinj ref_clk 0 vdd vdd pulse_centre ib_inj vdd vdd_logic 0 injector
xlogicdiv ref_clk 0 clk_logic clk_logic_q vdd_logic 0 tspc_div4
"""


def reference_edge_deck(corner):
    period = 1 / corner.fref
    return f"""* ref_buffer edges with the core's loads on ref_clk
{ngrun.header(corner)}{ngrun.SOA_LINES}{reference_lines()}
* reference through 50 Ohm with 150 ps edges
vref ref_src 0 pulse(0 {{vdd_logic}} 0.2n 150p 150p {period / 2 - 150e-12:.6g} {period:.6g})
rref ref_src ref_in 50
xref ref_in ref_clk vdd_logic 0 ref_n ref_buffer_probe

.option method=trap
.tran 1p {2 * period:.6g} 0 1p
.control
run
wrdata edges.txt v(ref_in) v(ref_n) v(ref_clk)
.endc
.end
"""


def reference_noise_deck(corner, bias):
    """ref_buffer with its input and both outputs held at each bias point of the edge.

    The current each held node draws is the current that charges it at that instant, and its noise
    is the node's noise current. The loads on ref_clk are gates, which draw no current here, so
    they stay in the edge run only."""
    steps = []
    for k in range(REFERENCE_POINTS):
        steps += [f"alter vforce_in dc = {bias['ref_in'][k]:.6f}",
                  f"alter vforce_n dc = {bias['ref_n'][k]:.6f}",
                  f"alter vforce_clk dc = {bias['ref_clk'][k]:.6f}",
                  "op", f"wrdata current{k}.txt i(vforce_n) i(vforce_clk)"]
        for j, node in enumerate(REFERENCE_NODES):
            spectrum = 2 * (len(REFERENCE_NODES) * k + j) + 1
            steps += [f"noise v(sense_{node}) vinput lin 2 {REFERENCE_NOISE_HZ:g} {1.01 * REFERENCE_NOISE_HZ:g}",
                      f"wrdata noise_{node}{k}.txt noise{spectrum}.onoise_spectrum"]
    return f"""* ref_buffer noise currents along its rising edge
{ngrun.header(corner)}{probe_ref_buffer()}
vlogic vdd_logic 0 {{vdd_logic}}
xref ref_in ref_clk vdd_logic 0 ref_n ref_buffer_probe
vforce_in ref_in 0 dc 0
vforce_n ref_n 0 dc 0
vforce_clk ref_clk 0 dc 0
fsense_n sense_ref_n 0 vforce_n 1
rsense_n sense_ref_n 0 {SENSE_OHMS:g}
fsense_clk sense_ref_clk 0 vforce_clk 1
rsense_clk sense_ref_clk 0 {SENSE_OHMS:g}
vinput input 0 dc 0 ac 1
rinput input 0 1k

.control
{chr(10).join(steps)}
.endc
.end
"""


def run_reference_noise(corner, folder):
    """Timing noise of ref_clk's rising edge: each node's noise current over its charging current.

    While a node slews freely, charge added to it moves the rest of its edge by the charge over the
    current that charges it, so white noise current S gives sigma_t^2 = integral of S / (2 I^2). Near
    a rail the node is held and a kick dies away instead, so only 20 to 80% of the swing counts, and
    nothing after ref_clk has crossed half supply, where the injector has already switched."""
    folder = folder / "reference_noise"
    folder.mkdir(parents=True, exist_ok=True)
    ngrun.run(reference_edge_deck(corner), folder, "reference_edges")
    wave = ngrun.read_columns(folder / "edges.txt", ["ref_in", "ref_n", "ref_clk"])
    t = wave["time"]
    supply = corner.vdd_logic
    period = 1 / corner.fref
    rises = crossings(t, wave["ref_clk"], supply / 2, "rise")
    rises = rises[rises > period]
    if rises.size == 0:
        raise MeasureError("ref_clk made no rising edge in the second reference cycle")
    stop = rises[0]
    leaving = crossings(t, wave["ref_n"], (1 - FREE) * supply, "fall")
    leaving = leaving[(leaving > stop - period / 2) & (leaving < stop)]
    if leaving.size == 0:
        raise MeasureError("ref_n made no falling edge ahead of ref_clk's rise")
    times = np.linspace(leaving[-1], stop, REFERENCE_POINTS)
    bias = {node: np.interp(times, t, wave[node]).tolist() for node in ("ref_in", "ref_n", "ref_clk")}

    ngrun.run(reference_noise_deck(corner, bias), folder, "reference_noise")
    currents, densities = [], {node: [] for node in REFERENCE_NODES}
    for k in range(REFERENCE_POINTS):
        currents.append(_last_row(folder / f"current{k}.txt"))
        for node in REFERENCE_NODES:
            densities[node].append((_first_value(folder / f"noise_{node}{k}.txt") / SENSE_OHMS) ** 2)
    currents = np.array(currents)
    jitter = {node: edge_jitter(times, bias[node], currents[:, column], densities[node],
                                FREE * supply, (1 - FREE) * supply)
              for column, node in enumerate(REFERENCE_NODES)}
    sigma = np.sqrt(sum(value ** 2 for value in jitter.values()))
    return {"ref_edge_ps": float((stop - times[0]) * 1e12),
            "ref_jitter_fs": float(sigma * 1e15),
            "ref_current_ma": (np.abs(currents).max(axis=0) * 1e3).tolist(),
            "ref_density_a2_per_hz": [float(np.max(densities[node])) for node in REFERENCE_NODES],
            **{f"ref_{node}_jitter_fs": value * 1e15 for node, value in jitter.items()}}


def _last_row(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] != 1 or not np.all(np.isfinite(data)):
        raise ngrun.SimulationError(f"{path.name} holds no single finite row")
    return data[0, 1::2]


def _first_value(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 1 or not np.isfinite(data[0, 1]):
        raise ngrun.SimulationError(f"{path.name} holds no finite density")
    return float(data[0, 1])


class CharacterisationError(RuntimeError):
    """Some parts failed; figures holds what the others measured and failures says why."""

    def __init__(self, figures, failures):
        super().__init__("; ".join(f"{part}: {reason}" for part, reason in failures.items()))
        self.figures = figures
        self.failures = failures


FAILURES = (ngrun.SimulationError, MeasureError, OSError, ValueError, KeyError, IndexError)


def characterise(corner, folder, parts=PARTS, points=(), home=None, workers=1):
    """Run the asked parts at this corner and return their figures as plain JSON-able values.

    home is the (band, code) at which tank, drift, isf and noise are measured. Without it, the band
    nearest 16 fref at code 512 is taken from the band runs; when the bands are not asked, the
    first of points serves, and only with neither are the bands run at code 512 to find it.
    The tuning part needs the bands and dac parts beside it. It runs the home band at four more
    codes about the 64-code boundary nearest 16 fref, and the segment deck at the home run's
    frequency and swing on the levels of the dac part's static sweep, and fits the tuning to
    every band run. Every part is run even when another fails; then CharacterisationError
    carries both."""
    folder = Path(folder)
    parts = tuple(parts)
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        raise ValueError(f"unknown parts: {', '.join(unknown)}")
    points = [tuple(point) for point in points]
    if home is None and "bands" not in parts and points:
        home = tuple(points[0])
    target = 16 * corner.fref
    runner = Runner(workers)
    figures = {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                          "vdd_logic": corner.vdd_logic, "temp": corner.temp, "fref": corner.fref}}
    failures = {}

    def take(part, function):
        try:
            return function()
        except FAILURES as error:
            failures.setdefault(part, str(error))
            return None

    bands_folder = folder / "bands"
    composed = "tuning" in parts and "bands" in parts and "dac" in parts
    boundary_runs = set()
    try:
        # the long block benches go first, so with two workers the short oscillator runs fill the other
        benches = {}
        for part in ("replica", "injector", "dac"):
            if part in parts or (part == "replica" and "divider" in parts):
                script, names = BENCH_FIGURES[part]
                benches[part] = runner.submit(part, bench_figures, corner, script, folder / part, names)
        replica_drift = {}
        if "replica" in parts:
            for temperature in (value for value in REPLICA_DRIFT_TEMPS if value != corner.temp):
                replica_drift[temperature] = runner.submit(
                    "replica", bench_figures, corner, "replica.py --full", folder / f"replica_t{temperature:g}",
                    ["replica_error_untrimmed_ps"], corner_header(corner, temperature))

        needs_home = any(part in parts for part in ("drift", "tank", "isf", "noise"))
        codes = (HOME_CODE,) if "bands" in parts or (needs_home and home is None) else ()
        runs = {(band, code): runner.submit("bands", frequency_run, corner, bands_folder, band, code)
                for band in range(8) for code in codes}
        for point in points:
            if point not in runs:
                runs[point] = runner.submit("points", frequency_run, corner, folder / "points", *point)
        if "noise" in parts:
            later_reference = runner.submit("noise", run_reference_noise, corner, folder)
        at_home = take("bands", lambda: [runs[band, HOME_CODE].result()["f"] for band in range(8)]) if codes else None
        if home is None and codes:
            home = (home_band(at_home, target), HOME_CODE) if at_home else None
        if "bands" in parts and at_home:
            for key in end_runs(at_home):
                runs[key] = runner.submit("bands", frequency_run, corner, bands_folder, *key)

        later = {}
        if home is not None:
            if "tank" in parts:
                later["tank"] = runner.submit("tank", measure_tank, corner, folder, *home)
            if needs_home and home not in runs:
                runs[home] = runner.submit("bands", frequency_run, corner, bands_folder, *home)
            if "isf" in parts or "noise" in parts:
                home_run = take("isf", runs[home].result)
                if home_run:
                    later["isf"] = runner.submit("isf", run_isf, corner, folder, *home, home_run["f"])
            if "bands" in parts:
                for code in CURVE_CODES:
                    if (home[0], code) not in runs:
                        runs[home[0], code] = runner.submit("bands", frequency_run, corner, bands_folder, home[0], code)
            if composed:
                def boundary():
                    curve = [runs[home[0], code].result()["f"] for code in CURVE_CODES]
                    return tuning.boundary_codes(CURVE_CODES, curve, target)
                for code in take("tuning", boundary) or ():
                    if (home[0], code) not in runs:
                        runs[home[0], code] = runner.submit("tuning", frequency_run, corner, bands_folder, home[0], code)
                        boundary_runs.add((home[0], code))
            if "drift" in parts:
                for temperature in (value for value in DRIFT_TEMPS if value != corner.temp):
                    later[temperature] = runner.submit("drift", frequency_run, corner, folder / "drift", *home,
                                                       corner_header(corner, temperature),
                                                       f"b{home[0]}_c{home[1]}_t{temperature:g}")
            if "noise" in parts and "isf" in later:
                isf_bias = take("isf", lambda: later["isf"].result())
                if isf_bias:
                    isf, bias = isf_bias
                    later["noise"] = runner.submit("noise", run_noise, corner, folder, *home, isf["f_hz"], bias, isf)
            if composed:
                # The segment deck is driven at the home run's frequency and swing, and steps the
                # levels of the dac part's own static sweep, so both must be done first.
                def segments():
                    home_run = runs[home].result()
                    benches["dac"].result()
                    levels = tuning.read_levels(folder / "dac")
                    return runner.submit("tuning", tuning.run_segments, corner, folder / "tuning", home_run["f"],
                                         home_run["swing"], levels.off_v, tuning.sweep_voltages(levels))
                segment_run = take("tuning", segments)
                if segment_run:
                    later["tuning"] = segment_run
        else:
            for part in ("bands", "drift", "tank", "tuning", "isf", "noise"):
                if part in parts:
                    failures.setdefault(part, "no band and code to measure at, because a band run failed")
        if "tuning" in parts and not composed:
            failures.setdefault("tuning", "the tuning needs the bands and dac parts in the same run")

        table = {}
        for key, run in runs.items():
            if key in boundary_runs:
                part = "tuning"
            else:
                part = "points" if key in points and "bands" not in parts else "bands"
            result = take(part, run.result)
            if result:
                table[key] = result
        if "tuning" in later:
            if "bands" in failures:
                failures.setdefault("tuning", "a band run failed")
            else:
                figures["tuning"] = take("tuning", lambda: tuning_figures(folder, table, home, later["tuning"]))

        if "bands" in parts and "bands" not in failures:
            curve = [table[home[0], code]["f"] for code in CURVE_CODES]
            figures["bands"] = {
                "codes": list(BAND_CODES),
                "f_hz": [[table[band, code]["f"] if (band, code) in table else None for code in BAND_CODES]
                         for band in range(8)],
                "swing_v": [table[band, HOME_CODE]["swing"] for band in range(8)],
                "curve_band": home[0], "curve_codes": list(CURVE_CODES), "curve_f_hz": curve,
                "gain_hz_per_lsb": (curve[1] - curve[3]) / (CURVE_CODES[3] - CURVE_CODES[1]),
                "soa": len({violation for run in table.values() for violation in run["soa"]}),
            }
        if points and all(point in table for point in points):
            figures["points"] = [{"band": band, "code": code, "f_hz": table[band, code]["f"],
                                  "swing_v": table[band, code]["swing"]} for band, code in points]
        if home is not None and "drift" in parts and home in table:
            def drift():
                # at slow and fast the corner's own run is one of the two ends, so only a line is fitted
                temps = sorted(set(DRIFT_TEMPS) | {corner.temp})
                f = [table[home]["f"] if value == corner.temp else later[value].result()["f"] for value in temps]
                shifted = np.array(temps) - corner.temp
                fit = np.polyfit(shifted, f, 2) if len(temps) == 3 else np.concatenate([[0.0], np.polyfit(shifted, f, 1)])
                return {"band": home[0], "code": home[1], "temps_c": temps, "f_hz": f,
                        "df_dt_hz_per_c": float(np.polyfit(temps, f, 1)[0]),
                        "quadratic": [float(value) for value in fit]}
            figures["drift"] = take("drift", drift)
        if home is not None and "tank" in parts and home in table:
            def tank():
                found = later["tank"].result()
                swing = table[home]["swing"]
                found.update({"band": home[0], "code": home[1], "v0_v": swing,
                              "iosc_ma": 2 * swing / found["rp_ohm"] * 1e3})
                return found
            figures["tank"] = take("tank", tank)
        if "isf" in parts and "isf" in later:
            figures["isf"] = take("isf", lambda: later["isf"].result()[0])
        if "noise" in parts:
            reference = take("noise", later_reference.result)
            if "noise" in later:
                oscillator = take("noise", later["noise"].result)
                if oscillator and reference:
                    figures["noise"] = {**oscillator, **reference}
        if "injector" in parts:
            figures["injector"] = take("injector", benches["injector"].result)
        if "replica" in parts or "divider" in parts:
            replica = take("replica", benches["replica"].result)
            if replica and "divider" in parts:
                figures["divider"] = {"delay_ps": replica["divider_delay_ps"]}
            if replica and "replica" in parts:
                trims = [code for code in range(16) if f"replica_error_code{code}_ps" in replica]
                figures["replica"] = {"error_ps": replica["replica_error_ps"], "delay_ps": replica["replica_delay_ps"],
                                      "injector_delay_ps": replica["injector_delay_ps"], "trims": trims,
                                      "error_by_trim_ps": [replica[f"replica_error_code{code}_ps"] for code in trims],
                                      "trim_code": replica.get("trim_code"),
                                      "untrimmed_error_ps": replica.get("replica_error_untrimmed_ps")}
            if replica and "replica" in parts:
                temps, errors, failed = [corner.temp], [replica["replica_error_untrimmed_ps"]], {}
                for temperature, run in replica_drift.items():
                    try:
                        errors.append(run.result()["replica_error_untrimmed_ps"])
                        temps.append(temperature)
                    except FAILURES as error:
                        failed[f"{temperature:g}"] = str(error)
                order = np.argsort(temps)
                figures["replica_drift"] = {"trim": 8, "temps_c": [float(temps[k]) for k in order],
                                            "error_ps": [float(errors[k]) for k in order], "failed": failed}
            elif "divider" in parts and "replica" not in parts:
                failures.setdefault("divider", failures.pop("replica", "replica run failed"))
        if "dac" in parts:
            dac = take("dac", benches["dac"].result)
            if dac:
                figures["dac"] = {"settle_ns": dac["dac_settle_ns"], "gate_settle_ns": dac["dac_gate_settle_ns"],
                                  "lsb_mv_mean": dac["dac_lsb_mv_mean"]}
    finally:
        runner.close()
    figures = {key: value for key, value in figures.items() if value is not None}
    figures["wall_s"] = {part: round(seconds, 1) for part, seconds in runner.seconds.items()}
    if failures:
        raise CharacterisationError(figures, failures)
    return figures
