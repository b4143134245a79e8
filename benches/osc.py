"""Oscillator tuning bench: every band at both DAC ends, each started from a small kick."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure.edges import MeasureError, band_overlap, crossings, cycle_peaks, mean_frequency  # noqa: E402
from measure.oscillation import check_start, fundamental_swing  # noqa: E402

ROOT = ngrun.ROOT
CELLS = ["bias", "colpitts", "capbank", "varactor_dac"]
LOAD_CELLS = ["tank_buffer", "output_buffer", "injector"]
STEP_PS = 4.0
SWING_BAND = 3

# A 100 fC kick starts the tank at about a fifth of its swing, so the run shows the core growing it
# from small signal; by 3.5 ns the amplitude, and with it the varactors' frequency, is within 1 MHz.
# Read up to 6.0 ns, every band end at tt is within 0.2 MHz of its reading up to 6.5 ns.
START_KICK = (0.05e-9, 5e-3, 40e-12)
RUN_NS = 6.0
SETTLE_NS = 3.5
LEAST_GROWTH = 2.0
# A 400 fC kick starts the tank near its swing, for runs that want only the frequency: 5 ns
# runs read from 2.5 ns agree with the 9 ns runs within 0.3 MHz.
FULL_KICK = (0.05e-9, 20e-3, 40e-12)
DECAY_LIMIT = 0.03
VECTORS = ["v(tank_p)", "v(tank_n)", "i(vdd)", "i(vdd_logic)"]


def load_block():
    """The tank's real loads: tank_buffer with the output buffer on it, and the idle injector.

    cml_div23's input stands as 15 fF a side, because with its latches in the deck the operating point
    does not converge; the tank sees it only through tank_buffer."""
    return "\n".join([
        "Xbuffer tank_n tank_p buffer_p buffer_n ib_cml vdd_loads 0 tank_buffer",
        "Cdivider_p buffer_p 0 15f",
        "Cdivider_n buffer_n 0 15f",
        "Xoutput buffer_p buffer_n clk_out ib_cml vdd_loads vdd_logic_loads 0 output_buffer",
        "Cclk_out clk_out 0 50f",
        "Xinjector ref_clk 0 tank_p tank_n pulse_centre ib_inj vdd_loads vdd_logic_loads 0 injector",
        "Cpulse_centre pulse_centre 0 5f",
        "Vref ref_clk 0 0",
    ])


def kick_source(kicks):
    """Triangular differential current kicks, each (start, peak, width), as one PWL source."""
    points = ["0 0"]
    for start, peak, width in sorted(kicks):
        points.append(f"{start * 1e9:.6f}n 0 {(start + width / 2) * 1e9:.6f}n {peak:.6g} {(start + width) * 1e9:.6f}n 0")
    return f"Ikick tank_p tank_n PWL({' '.join(points)})"


def control_lines(band, code):
    sources = [f"Vband{k} band{k} 0 {{{(band >> k) & 1}*vdd_logic}}" for k in (2, 1, 0)]
    sources += [f"Vcode{k} code{k} 0 {{{(code >> k) & 1}*vdd_logic}}" for k in range(9, -1, -1)]
    return "\n".join(sources)


def deck(corner, band, code, stop, kicks=(START_KICK,), step=STEP_PS * 1e-12, vectors=VECTORS, head=None,
         title=None):
    """Oscillator with its loads, bias on from the operating point, kicked into oscillation.

    head replaces the corner's model and parameter lines (the drift runs give their own temperature)."""
    band_nets = " ".join(f"band{k}" for k in (2, 1, 0))
    code_nets = " ".join(f"code{k}" for k in range(9, -1, -1))
    return f"""* {title or f'oscillator band {band} code {code}'}
{head or ngrun.header(corner)}{ngrun.SOA_LINES}{ngrun.cells(CELLS + LOAD_CELLS)}.include "{ROOT}/spice/coil_pi.sp"
.include "{ROOT}/spice/oscillator.sp"
.option method=trap

Vdd vdd 0 {{vdd}}
Vdd_logic vdd_logic 0 {{vdd_logic}}
Vdd_loads vdd_loads 0 {{vdd}}
Vdd_logic_loads vdd_logic_loads 0 {{vdd_logic}}
Ven en 0 {{vdd_logic}}
{control_lines(band, code)}

Xbias vdd 0 en ib_osc ib_cml ib_inj vbase bias
Xosc tank_p tank_n {band_nets} {code_nets} ib_osc vbase vdd vdd_logic 0 oscillator
{kick_source(kicks)}

{load_block()}

.tran {step * 1e12:.4g}p {stop * 1e9:.6g}n 0 {step * 1e12:.4g}p
.control
run
wrdata tank.txt {" ".join(vectors)}
.endc
.end
"""


def kicked_peaks(time, differential, edges, kick):
    """Cycle peaks from the first rising crossing after the kick has ended.

    The flat tank crosses zero a few times before the kick, and a first cycle with no swing there
    would let any run pass the growth check."""
    start, _, width = kick
    return cycle_peaks(time, differential, edges[edges > start + width])


def free_running(corner, folder, band, code, stop=RUN_NS * 1e-9, settle=SETTLE_NS * 1e-9, head=None, name=None,
                 kick=START_KICK, least_growth=LEAST_GROWTH):
    """One kicked run: frequency, swing and supply currents once settled; fails a band that does not start."""
    name = name or f"b{band}_c{code}"
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    log = ngrun.run(deck(corner, band, code, stop, kicks=(kick,), head=head), folder, name)
    data = ngrun.read_columns(folder / "tank.txt", ["tank_p", "tank_n", "idd", "idd_logic"])
    time = data["time"]
    differential = data["tank_p"] - data["tank_n"]
    edges = crossings(time, differential, 0.0, "rise")
    try:
        check_start(kicked_peaks(time, differential, edges, kick), least_growth, DECAY_LIMIT)
        f, used = mean_frequency(edges, settle)
    except MeasureError as error:
        raise ngrun.SimulationError(f"band {band} code {code}: {error}") from error
    window = (time >= used[0]) & (time <= used[-1])
    weights = np.gradient(time)[window]
    return {
        "band": band, "code": code, "f": f,
        "swing": fundamental_swing(time, differential, used[0], used[-1]) / 2,
        "dc_p": float(np.average(data["tank_p"][window], weights=weights)),
        "dc_n": float(np.average(data["tank_n"][window], weights=weights)),
        "idd": -float(np.average(data["idd"][window], weights=weights)),
        "idd_logic": -float(np.average(data["idd_logic"][window], weights=weights)),
        "soa": ngrun.soa_violations(log),
    }


def main():
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("osc")
    print(f"# corner {corner.name}")
    try:
        runs = [free_running(corner, folder, band, code) for band in range(8) for code in (0, 1023)]
    except (ngrun.SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    results = {(run["band"], run["code"]): run for run in runs}
    table = {key: run["f"] for key, run in results.items()}

    with open(folder / "bands.csv", "w") as table_file:
        table_file.write("band,code,ghz\n")
        for (band, code), f in sorted(table.items()):
            table_file.write(f"{band},{code},{f / 1e9:.5f}\n")
    for band in range(8):
        print(f"# band {band}: {table[band, 0] / 1e9:.4f} GHz at code 0, {table[band, 1023] / 1e9:.4f} GHz at code 1023, "
              f"swing {results[band, 0]['swing']:.3f} V a side at code 0")
    overlap, ratio = band_overlap([table[band, 0] for band in range(8)], [table[band, 1023] for band in range(8)])
    collector = max(max(abs(run["dc_p"] - corner.vdd), abs(run["dc_n"] - corner.vdd)) for run in runs)
    soa = sorted({violation for run in runs for violation in run["soa"]})
    middle = results[SWING_BAND, 0]
    print(f"low_ghz = {min(table.values()) / 1e9:.4f}")
    print(f"high_ghz = {max(table.values()) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"span_step_ratio_min = {ratio:.3f}")
    print(f"collector_dc_mv = {collector * 1e3:.2f}")
    print(f"soa_violations = {len(soa)}")
    print(f"# band {SWING_BAND} at code 0: swing, current and power")
    print(f"swing_v = {middle['swing']:.4f}")
    print(f"osc_current_ma = {middle['idd'] * 1e3:.3f}")
    print(f"osc_power_mw = {(middle['idd'] * corner.vdd + middle['idd_logic'] * corner.vdd_logic) * 1e3:.3f}")
    for device, quantity in soa:
        print(f"# soa {device} {quantity}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
