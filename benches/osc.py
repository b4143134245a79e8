"""Oscillator tuning bench: every band at both DAC ends, start-up and the DAC gain near mid-code."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure.edges import band_overlap, crossings, cycle_peaks, mean_frequency  # noqa: E402

ROOT = ngrun.ROOT
CELLS = ["bias", "colpitts", "capbank", "varactor_dac"]
LOAD_CELLS = ["tank_buffer", "output_buffer", "injector"]
RUN_NS = 9.0
SETTLE_NS = 4.0
STARTUP_NS = 50.0
KICK_END_NS = 30.0
DECAY_LIMIT = 0.03
MIN_SWING = 0.05
STEP_PS = 4.0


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


def deck(corner, band, code, startup=False):
    bits_band = [(band >> k) & 1 for k in (2, 1, 0)]
    bits_code = [(code >> k) & 1 for k in range(9, -1, -1)]
    band_nets = " ".join(f"band{k}" for k in (2, 1, 0))
    code_nets = " ".join(f"code{k}" for k in range(9, -1, -1))
    sources = [f"Vband{k} band{k} 0 {{{bit}*vdd_logic}}" for k, bit in zip((2, 1, 0), bits_band)]
    sources += [f"Vcode{k} code{k} 0 {{{bit}*vdd_logic}}" for k, bit in zip(range(9, -1, -1), bits_code)]
    stop = STARTUP_NS if startup else RUN_NS
    if startup:
        # bias and oscillator start together from en; 50 fC kicks every 2 ns stand in for noise until the
        # bias is up, because a single kick has died away long before the core has its current
        enable = "Ven en_source 0 PWL(0 0 0.2n 0 0.3n {vdd_logic})\nRen en_source en 1k"
        points = " ".join(f"{start:.1f}n 0 {start + 0.02:.2f}n 2.5m {start + 0.04:.2f}n 0" for start in np.arange(0.3, KICK_END_NS, 2.0))
        kick = f"Ikick tank_p tank_n PWL(0 0 {points})"
    else:
        enable = "Ven en 0 {vdd_logic}"
        kick = "Ikick tank_p tank_n PWL(0 0 50p 0 70p 2.5m 90p 0)"
    analysis = f".tran {STEP_PS}p {stop}n"
    return f"""* oscillator band {band} code {code}
{ngrun.header(corner)}{ngrun.SOA_LINES}{ngrun.cells(CELLS + LOAD_CELLS)}.include "{ROOT}/spice/coil_pi.sp"
.include "{ROOT}/spice/oscillator.sp"
.option method=trap

Vdd vdd 0 {{vdd}}
Vdd_logic vdd_logic 0 {{vdd_logic}}
Vdd_loads vdd_loads 0 {{vdd}}
Vdd_logic_loads vdd_logic_loads 0 {{vdd_logic}}
{enable}
{chr(10).join(sources)}

Xbias vdd 0 en ib_osc ib_cml ib_inj vbase bias
Xosc tank_p tank_n {band_nets} {code_nets} ib_osc vbase vdd vdd_logic 0 oscillator
{kick}

{load_block()}

{analysis}
.control
run
wrdata tank.txt v(tank_p) v(tank_n) i(vdd) i(vdd_logic)
.endc
.end
"""


def simulate(corner, band, code, startup=False):
    name = f"{'startup_' if startup else ''}b{band}_c{code}"
    folder = ngrun.work_dir("osc") / name
    folder.mkdir(parents=True, exist_ok=True)
    log = ngrun.run(deck(corner, band, code, startup), folder, name)
    data = ngrun.read_columns(folder / "tank.txt", ["tank_p", "tank_n", "idd", "idd_logic"])
    time = data["time"]
    differential = data["tank_p"] - data["tank_n"]
    start = (STARTUP_NS - 6.0 if startup else SETTLE_NS) * 1e-9
    f, edges = mean_frequency(crossings(time, differential, 0.0, "rise"), start)

    # a kicked tank rings at its own frequency too, so a band only counts once its swing holds
    peaks = cycle_peaks(time, differential, edges)
    if len(peaks) < 11 or peaks[-1] < (1 - DECAY_LIMIT) * peaks[-11] or peaks[-1] < 2 * MIN_SWING:
        raise ngrun.SimulationError(f"band {band} code {code}: swing decays ({peaks[-11] / 2:.3f} to {peaks[-1] / 2:.3f} V a side)")
    window = (time >= edges[0]) & (time <= edges[-1])
    weights = np.gradient(time)[window]
    result = {
        "band": band, "code": code, "f": f,
        "amplitude": float(np.mean(peaks)) / 2,
        "dc_p": float(np.average(data["tank_p"][window], weights=weights)),
        "dc_n": float(np.average(data["tank_n"][window], weights=weights)),
        "idd": -float(np.average(data["idd"][window], weights=weights)),
        "idd_logic": -float(np.average(data["idd_logic"][window], weights=weights)),
        "soa": ngrun.soa_violations(log),
    }
    if startup:
        all_edges = crossings(time, differential, 0.0, "rise")
        peaks = cycle_peaks(time, differential, all_edges)
        final = np.mean(peaks[-10:])
        if final < 2 * MIN_SWING:
            raise ngrun.SimulationError(f"no oscillation by {STARTUP_NS} ns ({final / 2:.3f} V a side)")
        if abs(peaks[-1] - peaks[-10]) > 0.05 * final:
            raise ngrun.SimulationError(f"amplitude still moving at {STARTUP_NS} ns, no start-up time")
        reached = np.nonzero(peaks >= 0.9 * final)[0]
        if len(reached) == 0:
            raise ngrun.SimulationError("start-up never reached 90% amplitude")
        result["startup"] = all_edges[reached[0] + 1] - 0.3e-9
    return result


def main():
    corner = ngrun.corner_from_env()
    print(f"# corner {corner.name}")
    jobs = [(band, code) for band in range(8) for code in (0, 1023)]
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            for result in pool.map(lambda job: simulate(corner, *job), jobs):
                results[result["band"], result["code"]] = result
            table = {key: value["f"] for key, value in results.items()}
            centres = {band: (table[band, 0] + table[band, 1023]) / 2 for band in range(8)}
            mid_band = min(centres, key=lambda band: abs(centres[band] - 5.0e9))
            extra = [(mid_band, 512, False), (mid_band, 480, False), (mid_band, 544, False), (mid_band, 512, True)]
            for result, job in zip(pool.map(lambda job: simulate(corner, *job), extra), extra):
                results[job] = result
    except (ngrun.SimulationError, OSError, ValueError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    with open(ngrun.work_dir("osc") / "bands.csv", "w") as table_file:
        table_file.write("band,code,ghz\n")
        for key, result in sorted(results.items()):
            if len(key) == 2 or not key[2]:
                table_file.write(f"{key[0]},{key[1]},{result['f'] / 1e9:.5f}\n")
    for band in range(8):
        print(f"# band {band}: {table[band, 0] / 1e9:.4f} GHz at code 0, {table[band, 1023] / 1e9:.4f} GHz at code 1023, "
              f"swing {results[band, 0]['amplitude']:.3f} V a side")
    overlap, ratio = band_overlap([table[band, 0] for band in range(8)], [table[band, 1023] for band in range(8)])
    runs = [value for value in results.values()]
    collector = max(max(abs(run["dc_p"] - corner.vdd), abs(run["dc_n"] - corner.vdd)) for run in runs)
    soa = sorted({violation for run in runs for violation in run["soa"]})
    middle = results[mid_band, 512, False]
    gain = (results[mid_band, 480, False]["f"] - results[mid_band, 544, False]["f"]) / 64
    print(f"low_ghz = {min(table.values()) / 1e9:.4f}")
    print(f"high_ghz = {max(table.values()) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"span_step_ratio_min = {ratio:.3f}")
    print(f"collector_dc_mv = {collector * 1e3:.2f}")
    print(f"startup_ns = {results[mid_band, 512, True]['startup'] * 1e9:.3f}")
    print(f"soa_violations = {len(soa)}")
    print(f"f_mid_band{mid_band}_ghz = {middle['f'] / 1e9:.4f}")
    print(f"dac_gain_mhz_per_lsb = {gain / 1e6:.4f}")
    lower = (results[mid_band, 480, False]["f"] - middle["f"]) / 32
    upper = (middle["f"] - results[mid_band, 544, False]["f"]) / 32
    print(f"# dac gain {lower / 1e6:.4f} MHz/LSB over codes 480-512, {upper / 1e6:.4f} over 512-544")
    print(f"swing_v = {middle['amplitude']:.4f}")
    print(f"osc_current_ma = {middle['idd'] * 1e3:.3f}")
    print(f"osc_power_mw = {(middle['idd'] * corner.vdd + middle['idd_logic'] * corner.vdd_logic) * 1e3:.3f}")
    for device, quantity in soa:
        print(f"# soa {device} {quantity}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
