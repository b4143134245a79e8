"""Whole ilcm loop at typical: warm start from the stored calibration, the logic in d_cosim does the rest."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import calibration, logic_cosim, ngrun  # noqa: E402
from measure.bus import code_at  # noqa: E402
from measure.edges import MeasureError, crossings, frequency_error_ppm, phase_error, settled_at  # noqa: E402
from measure.power import average_power_mw  # noqa: E402

CELLS = ["bias", "colpitts", "capbank", "varactor_dac", "ref_buffer", "injector", "tank_buffer", "cml_div23",
         "cml_div2", "cml_to_cmos", "tspc_div4", "replica", "bb_flop", "output_buffer"]
LEVELS = ["coil_pi.sp", "oscillator.sp", "divider.sp", "core.sp", "logic.sp"]

# a warm start's alignment offset: half of fL_min through FINE_GAIN's reset value (16 * 25 / 16)
ALIGN_OFFSET = 25

# The operating point goes straight to gmin stepping: the first plain Newton solve of the whole
# chain meets a singular matrix in the replica's latches.
OPTIONS = ".option noopiter"

# Start. Both resets are released before the kick, while the tank is still, so the TSPC
# divide-by-4 starts on the first edges the kick gives it and the divider's count is tied to
# the kick. The kick (a triangle of about 0.4 pC into the tank, near its swing) sets the tank's
# phase, and the reference's phase against the kick sets the output cycle that injection locks
# to, one slot for each output period the reference moves. The kick comes after the first
# 0.3 ns, in which the co-simulated logic's outputs are still low.
# The reference's first edge was set from two short runs of this deck: from 1.0 ns it locked
# three slots ahead, with the tank 74 to 90 ps ahead of its locked phase at injection, close to
# the 100 ps where it locks a slot over. 0.52 ns is two slots earlier, which leaves one hold
# for alignment, and 80 ps more, which puts the tank within about 10 ps of its locked phase.
RESET_NS = 0.05
KICK_NS = 0.35
KICK_MA = 20.0
KICK_PS = 20.0
REFERENCE_NS = 0.52
EDGE = 150e-12

# Injection comes on at about 46 ns, the fourth clk_logic edge after reset, the first read
# 8 cycles later is early, one hold and the next read start tracking at about 212 ns. The phase
# settles from the alignment offset's removal some 87 ns later (about 299 ns), so the last 64
# reference cycles (205 ns) begin at 315 ns, after it.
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


def reference(corner, delay_ns):
    """Reference through 50 Ohm with 150 ps linear edges.

    A B source is used instead of pulse because the pulse's breakpoints force steps so short
    that the bias cell's HBT stops the run with a time step too small."""
    period = 1 / corner.fref
    delay = delay_ns * 1e-9
    phase = f"((time-{delay:.6e})-{period:.6e}*floor((time-{delay:.6e})/{period:.6e}))"
    level = f"min(1,max(0,min({phase}/{EDGE:.3e},({period / 2:.6e}+{EDGE:.3e}-{phase})/{EDGE:.3e})))"
    return f"bref ref_src 0 v={{vdd_logic*{level}}}\nrref ref_src ref_in 50\n"


def kick():
    """Differential charge into the tank, a triangle with no breakpoints."""
    shape = f"max(0,1-abs(time-{KICK_NS * 1e-9:.4e})/{KICK_PS * 1e-12:.4e})"
    return f"bkick tank_n tank_p i={{{KICK_MA * 1e-3:.4e}*{shape}}}\n"


RECORDED = (["clk_out", "ref_in", "div_i", "xcore.replica_clk", "early", "hold", "inj_en", "locked",
             "lock_lost", "cal_fail"] + ngrun.bus("code", 10) + ngrun.bus("trim", 4))
SIGNALS = ["clk_out", "ref_in", "div_i", "replica_clk", "early", "hold", "inj_en", "locked", "lock_lost",
           "cal_fail", "i_vdd", "i_vddl"] + ngrun.bus("code", 10) + ngrun.bus("trim", 4)


def preset_lines(straps):
    """The logic's band, code and trim outputs at the straps' levels through the operating point.

    The co-simulated logic's outputs are low at the operating point and for about 0.25 ns after
    it, so without this the operating point would have band 0 and the DAC at code 0, and the
    varactor gates would spend tens of ns walking to the stored code. In reset the logic drives
    the straps' values."""
    levels = []
    for name, width in (("band", 3), ("code", 10), ("trim", 4)):
        levels += [f"v({net})={{vdd_logic*{(straps[name] >> k) & 1}}}"
                   for net, k in zip(ngrun.bus(name, width), reversed(range(width)))]
    return ".ic " + " ".join(levels)


def deck(corner, behavioural, straps, record, stop_ns=STOP_NS):
    strap_band, band_ties = ngrun.ties("cal_band", straps["band"], 3)
    strap_code, code_ties = ngrun.ties("cal_code", straps["code"], 10)
    strap_trim, trim_ties = ngrun.ties("cal_trim", straps["trim"], 4)
    band_nets = " ".join(ngrun.bus("band", 3))
    code_nets = " ".join(ngrun.bus("code", 10))
    trim_nets = " ".join(ngrun.bus("trim", 4))
    saved = [f"v({name})" for name in RECORDED[:10]] + ["i(vdd)", "i(vddl)"] + [f"v({name})" for name in RECORDED[10:]]
    return f"""* ilcm loop at {corner.name}
{ngrun.header(corner)}{ngrun.SOA_LINES}{OPTIONS}
{models(behavioural)}
* DC supplies: the run starts from the operating point, so the bias and DAC nodes start settled
vdd vdd 0 {{vdd}}
vddl vdd_logic 0 {{vdd_logic}}

{reference(corner, REFERENCE_NS)}
* straps: a stored calibration, warm start
xtie_cal_valid cal_valid vdd_logic gnd sg13g2_tiehi
{band_ties}
{code_ties}
{trim_ties}
xtie_en en vdd_logic gnd sg13g2_tiehi
{preset_lines(straps)}

* resets
{ngrun.driven("rst", step_pwl(RESET_NS, 1.2, 0))}
{ngrun.driven("rst_n", step_pwl(RESET_NS, 0, 1.2))}
* tank kick
{kick()}
xcore ref_in en rst {band_nets} {code_nets} {trim_nets}
+ inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd core
xlogic clk_logic rst_n div_i div_q early cal_valid {strap_band}
+ {strap_code}
+ {strap_trim} {band_nets}
+ {code_nets} {trim_nets}
+ inj_en hold locked lock_lost cal_fail vdd_logic gnd logic
cload clk_out gnd 50f
bclock clock_ns 0 v={{time*1e9}}
* KLU: the same figures as the default solver at tt in about 10% less CPU time
.options klu

* A breakpoint, tstop's or that of a stop on time, cuts the step below 1e-23 s, where the bias
* cell's HBT stops the run. So the halt watches clock_ns, which sets none, and tstop lies beyond
* it. The quit keeps batch mode from resuming the halted run.
.control
save {" ".join(saved)} v(clock_ns)
stop when v(clock_ns) > {stop_ns}
tran {STEP} {stop_ns + 1}n 0 {STEP}
wrdata {record} {" ".join(saved)}
quit
.endc
.end
"""


def levels(wave, names, threshold):
    """Integer value of a bus at every sample, most significant bit first."""
    value = np.zeros(wave["time"].size, dtype=int)
    for name in names:
        value = 2 * value + (wave[name] > threshold)
    return value


def track_start(wave, threshold, code):
    """Time at which the code first leaves the alignment offset after injection is enabled."""
    enabled = crossings(wave["time"], wave["inj_en"], threshold)
    if enabled.size == 0:
        raise MeasureError("injection was never enabled")
    codes = levels(wave, ngrun.bus("code", 10), threshold)
    after = np.nonzero((wave["time"] > enabled[0] + 1e-9) & (codes < code + ALIGN_OFFSET // 2))[0]
    if after.size == 0:
        raise MeasureError("the code never left the alignment offset: tracking did not start")
    return enabled[0], wave["time"][after[0]]


def transient_log(log):
    """The part of the log after the operating point, where SOA reports come from accepted points."""
    marker = "Initial Transient Solution"
    if marker not in log:
        raise ngrun.SimulationError("no transient in the log")
    return log.split(marker, 1)[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    args = parser.parse_args()
    behavioural = args.behavioural or os.environ.get("ILCM_BEHAVIOURAL") == "1"
    corner = ngrun.corner_from_env()
    straps = calibration.stored(corner)
    print(f"# stored calibration at {corner.name} from benches/{calibration.origin(corner).name}")
    folder = ngrun.work_dir("loop")
    logic_cosim.stage(folder)
    period = 1 / corner.fref
    half = corner.vdd_logic / 2

    log = ngrun.run(deck(corner, behavioural, straps, "loop.txt", args.stop_ns), folder, "loop")
    wave = ngrun.read_columns(folder / "loop.txt", SIGNALS)

    # sequence as the logic ran it
    holds = crossings(wave["time"], wave["hold"], half).size
    try:
        enabled_at, tracking_at = track_start(wave, half, straps["code"])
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
    print(f"band = {straps['band']}")
    print(f"code_start = {straps['code']}")
    print(f"trim_start = {straps['trim']}")
    print(f"code_end = {code_at(wave['time'], [wave[name] for name in ngrun.bus('code', 10)], window[1], half)}")
    print(f"trim_end = {code_at(wave['time'], [wave[name] for name in ngrun.bus('trim', 4)], window[1], half)}")
    print(f"locked_end = {int(np.interp(end, wave['time'], wave['locked']) > half)}")
    print(f"lock_lost_end = {int(np.interp(end, wave['time'], wave['lock_lost']) > half)}")
    print(f"cal_fail_end = {int(np.interp(end, wave['time'], wave['cal_fail']) > half)}")
    print(f"soa_violations = {len(ngrun.soa_violations(transient_log(log)))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngrun.SimulationError, calibration.CalibrationError) as failure:
        print(f"# {failure}")
        sys.exit(1)
