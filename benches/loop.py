"""Whole ilcm loop at typical: warm start from the straps, the logic in d_cosim does the rest."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import logic_cosim, ngrun  # noqa: E402
from measure.bus import code_at  # noqa: E402
from measure.edges import MeasureError, crossings, frequency_error_ppm, phase_error, settled_at  # noqa: E402
from measure.power import average_power_mw  # noqa: E402

CELLS = ["bias", "colpitts", "capbank", "varactor_dac", "ref_buffer", "injector", "tank_buffer", "cml_div23",
         "cml_div2", "cml_to_cmos", "tspc_div4", "replica", "bb_flop", "output_buffer"]
LEVELS = ["coil_pi.sp", "oscillator.sp", "divider.sp", "core.sp", "logic.sp"]

# straps: a stored calibration of band 3, code 484, and the trim code nearest zero error in
# python3 benches/replica.py at tt
BAND = 3
CODE = 484
TRIM = 0
# the logic's alignment offset (register ALIGN_OFFSET at its reset value)
ALIGN_OFFSET = 32

# Divider slot. The dividers' reset release starts the TSPC divide-by-4 and so moves the
# divided edge in steps of four output cycles, and the reference's phase against the
# free-running oscillator picks the output cycle that injection locks to. Together they
# leave the divided edge one slot ahead of the replica clock, so alignment ends after a
# single hold. With the trimmed replica a first reference edge at 3.0 ns started the
# divider in the right slot, which alignment cannot end on (failure note on the loop deck
# started in the right slot); 3.2 ns, one output period later, starts it one slot ahead.
# The logic's reset goes with the dividers', so the logic starts on clk_logic's first edges.
RESET_NS = 20.0
LOGIC_RESET_NS = 20.0
REFERENCE_DELAY_NS = 3.2

# Tracking starts about 230 ns in and the phase settles from the alignment offset's removal some
# 80 ns later (settle_ns 80.3 at tt), so the last 64 reference cycles (205 ns) begin after it.
STOP_NS = 520.0
STEP = 4e-12
SETTLED_PS = 3.0
WINDOW = 64


def models(behavioural):
    spice = ngrun.ROOT / "spice"
    if behavioural:
        text = f'.include "{spice}/behavioural.sp"\n.include "{spice}/core.sp"\n.include "{spice}/logic.sp"\n'
    else:
        text = ngrun.cells(CELLS) + "".join(f'.include "{spice}/{name}"\n' for name in LEVELS)
    return text + f'.include "{ngrun.STDCELLS}"\n'


def step_pwl(at_ns, low, high):
    return f"0 {low} {at_ns}n {low} {at_ns + 0.05}n {high}"


RECORDED = (["clk_out", "ref_in", "div_i", "xcore.replica_clk", "early", "hold", "inj_en", "locked",
             "lock_lost", "cal_fail"] + ngrun.bus("code", 10) + ngrun.bus("trim", 4))
SIGNALS = ["clk_out", "ref_in", "div_i", "replica_clk", "early", "hold", "inj_en", "locked", "lock_lost",
           "cal_fail", "i_vdd", "i_vddl"] + ngrun.bus("code", 10) + ngrun.bus("trim", 4)


def deck(corner, behavioural, record, stop_ns=STOP_NS):
    strap_band, band_ties = ngrun.ties("cal_band", BAND, 3)
    strap_code, code_ties = ngrun.ties("cal_code", CODE, 10)
    strap_trim, trim_ties = ngrun.ties("cal_trim", TRIM, 4)
    band_nets = " ".join(ngrun.bus("band", 3))
    code_nets = " ".join(ngrun.bus("code", 10))
    trim_nets = " ".join(ngrun.bus("trim", 4))
    period = 1 / corner.fref
    return f"""* ilcm loop at {corner.name}
{ngrun.header(corner)}{ngrun.SOA_LINES}{models(behavioural)}
* supplies ramp in 2 ns and the run starts with uic: the whole loop's operating point does not converge
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})

* reference: 50 Ohm source, 150 ps edges
vref ref_src 0 pulse(0 {{vdd_logic}} {REFERENCE_DELAY_NS}n 150p 150p {period / 2 - 150e-12:.6e} {period:.6e})
rref ref_src ref_in 50

* straps: a stored calibration, warm start
xtie_cal_valid cal_valid vdd_logic gnd sg13g2_tiehi
{band_ties}
{code_ties}
{trim_ties}
xtie_en en vdd_logic gnd sg13g2_tiehi

* resets
{ngrun.driven("rst", step_pwl(RESET_NS, 1.2, 0))}
{ngrun.driven("rst_n", step_pwl(LOGIC_RESET_NS, 0, 1.2))}

xcore ref_in en rst {band_nets} {code_nets} {trim_nets}
+ inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd core
xlogic clk_logic rst_n div_i div_q early cal_valid {strap_band}
+ {strap_code}
+ {strap_trim} {band_nets}
+ {code_nets} {trim_nets}
+ inj_en hold locked lock_lost cal_fail vdd_logic gnd logic
cload clk_out gnd 50f
* KLU: the same figures as the default solver at tt in about 10% less CPU time
.options klu
.control
tran {STEP} {stop_ns}n 0 {STEP} uic
wrdata {record} {" ".join(f"v({name})" for name in RECORDED[:10])} i(vdd) i(vddl) {" ".join(f"v({name})" for name in RECORDED[10:])}
.endc
.end
"""


def levels(wave, names, threshold):
    """Integer value of a bus at every sample, most significant bit first."""
    value = np.zeros(wave["time"].size, dtype=int)
    for name in names:
        value = 2 * value + (wave[name] > threshold)
    return value


def track_start(wave, threshold):
    """Time at which the code first leaves the alignment offset after injection is enabled."""
    enabled = crossings(wave["time"], wave["inj_en"], threshold)
    if enabled.size == 0:
        raise MeasureError("injection was never enabled")
    codes = levels(wave, ngrun.bus("code", 10), threshold)
    after = np.nonzero((wave["time"] > enabled[0] + 1e-9) & (codes < CODE + ALIGN_OFFSET // 2))[0]
    if after.size == 0:
        raise MeasureError("the code never left the alignment offset: tracking did not start")
    return enabled[0], wave["time"][after[0]]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    args = parser.parse_args()
    behavioural = args.behavioural or os.environ.get("ILCM_BEHAVIOURAL") == "1"
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("loop")
    logic_cosim.stage(folder)
    period = 1 / corner.fref
    half = corner.vdd_logic / 2

    log = ngrun.run(deck(corner, behavioural, "loop.txt", args.stop_ns), folder, "loop")
    wave = ngrun.read_columns(folder / "loop.txt", SIGNALS)

    # sequence as the logic ran it
    holds = crossings(wave["time"], wave["hold"], half).size
    try:
        enabled_at, tracking_at = track_start(wave, half)
    except MeasureError:
        print(f"# {holds} holds issued by the end of the run")
        raise

    # last 64 reference cycles
    ref_edges = crossings(wave["time"], wave["ref_in"], half)
    out_edges = crossings(wave["time"], wave["clk_out"], half)
    div_edges = crossings(wave["time"], wave["div_i"], half)
    clock_edges = crossings(wave["time"], wave["replica_clk"], half)
    error_ppm = frequency_error_ppm(out_edges, ref_edges, 16, WINDOW)
    window = ref_edges[-WINDOW - 1], ref_edges[-1]

    # flop clock's lead on the divided edge, from tracking on
    clock_edges = clock_edges[clock_edges > tracking_at]
    lead = phase_error(div_edges, clock_edges, period)
    inside = clock_edges >= window[0]
    if inside.sum() < 2:
        raise MeasureError("fewer than two flop clock edges in the last 64 reference cycles")
    final = lead[inside].mean()
    settled = settled_at(clock_edges, lead, final, SETTLED_PS * 1e-12)

    power = (average_power_mw(wave["time"], corner.vdd, -wave["i_vdd"], *window)
             + average_power_mw(wave["time"], corner.vdd_logic, -wave["i_vddl"], *window))
    end = wave["time"][-1]

    print(f"freq_error_ppm = {abs(error_ppm):.3f}")
    print(f"freq_error_signed_ppm = {error_ppm:.3f}")
    print(f"phase_error_ps = {final * 1e12:.2f}")
    print(f"phase_spread_ps = {np.ptp(lead[inside]) * 1e12:.2f}")
    print(f"settle_ns = {(settled - tracking_at) * 1e9:.1f}")
    print(f"settled_before_window = {int(settled <= window[0])}")
    print(f"power_mw = {power:.3f}")
    print(f"inj_en_ns = {enabled_at * 1e9:.1f}")
    print(f"track_start_ns = {tracking_at * 1e9:.1f}")
    print(f"holds = {holds}")
    print(f"code_start = {CODE}")
    print(f"code_end = {code_at(wave['time'], [wave[name] for name in ngrun.bus('code', 10)], window[1], half)}")
    print(f"trim_end = {code_at(wave['time'], [wave[name] for name in ngrun.bus('trim', 4)], window[1], half)}")
    print(f"locked_end = {int(np.interp(end, wave['time'], wave['locked']) > half)}")
    print(f"lock_lost_end = {int(np.interp(end, wave['time'], wave['lock_lost']) > half)}")
    print(f"cal_fail_end = {int(np.interp(end, wave['time'], wave['cal_fail']) > half)}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngrun.SimulationError) as failure:
        print(f"# {failure}")
        sys.exit(1)
