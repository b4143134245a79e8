"""The logic in d_cosim behind the kit's buffers, against the same RTL run alone in Icarus."""

import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ngrun  # noqa: E402

VVP = ngrun.ROOT / "build/rtl/logic.vvp"
REFERENCE = ngrun.ROOT / "tests/rtl/cosim_reference_tb.sv"
RTL = [ngrun.ROOT / "rtl" / name for name in (
    "track_filter.sv", "freq_counter.sv", "band_search.sv", "lock_detect.sv", "ref_monitor.sv", "registers.sv",
    "sequencer.sv", "ilcm_logic.sv", "cosim/ilcm_logic_cosim.sv")]

# straps as in tests/rtl/cosim_reference_tb.sv
BAND = 3
CODE = 500
TRIM = 8
CYCLES = 64
RESET_CYCLES = 2

# early for each cycle from reset release: early through alignment's first read, so one
# hold, then late, then runs of each sign for tracking
EARLY = [1] * 14 + [0] * 16 + [1] * 20 + [0] * 12

OUTPUTS = ([f"band{k}" for k in reversed(range(3))] + [f"code{k}" for k in reversed(range(10))]
           + [f"trim{k}" for k in reversed(range(4))] + ["inj_en", "hold", "locked", "lock_lost", "cal_fail"])


def cosim_library():
    """ngspice's Icarus shim, beside its code models."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SystemExit("ngspice is not on PATH")
    folder = Path(ngspice).resolve().parent.parent / "lib/ngspice"
    missing = [name for name in ("ivlng.so", "ivlng.vpi") if not (folder / name).is_file()]
    if missing:
        raise SystemExit(f"d_cosim's Icarus library is missing in {folder}: {' '.join(missing)}")
    return folder


def stage(folder):
    """Copy the compiled logic into a run folder, where spice/logic.sp looks for it."""
    cosim_library()
    if not VVP.is_file():
        raise SystemExit(f"{VVP} is missing: run make rtl")
    shutil.copyfile(VVP, Path(folder) / "logic.vvp")


def stimulus():
    """rst_n and early for each cycle."""
    reset = [0] * RESET_CYCLES + [1] * (CYCLES - RESET_CYCLES)
    early = [EARLY[0]] * RESET_CYCLES + EARLY
    return reset, (early + [early[-1]] * CYCLES)[:CYCLES]


def level_pwl(levels, period, high, edge=100e-12):
    """One level a cycle, changing at the start of the cycle, half a period before its rising edge."""
    points = [f"0 {levels[0] * high}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = k * period
            points.append(f"{at:.6e} {levels[k - 1] * high} {at + edge:.6e} {levels[k] * high}")
    return " ".join(points)


def source(net, pwl):
    return f"v{net} src_{net} 0 pwl({pwl})\nr{net} src_{net} {net} 50\n"


def deck(corner, period, record):
    high = corner.vdd_logic
    reset, early = stimulus()
    quarter = period / 4
    divided = (f"vdiv_i src_div_i 0 pulse(0 {high} {period / 32:.6e} 50p 50p {quarter / 2 - 50e-12:.6e} {quarter:.6e})\n"
               f"rdiv_i src_div_i div_i 50\n"
               f"vdiv_q src_div_q 0 pulse(0 {high} {period / 32 + quarter / 4:.6e} 50p 50p {quarter / 2 - 50e-12:.6e} "
               f"{quarter:.6e})\nrdiv_q src_div_q div_q 50\n")
    straps = " ".join([f"cal_band{k}" for k in reversed(range(3))] + [f"cal_code{k}" for k in reversed(range(10))]
                      + [f"cal_trim{k}" for k in reversed(range(4))])
    return f"""* logic in d_cosim at {corner.name}
{ngrun.header(corner)}{ngrun.SOA_LINES}.include "{ngrun.STDCELLS}"
.include "{ngrun.ROOT}/spice/logic.sp"

* Start from a supply ramp with uic. An operating point's Newton steps pass through
* voltages far beyond the kit's limits, and ngspice reports each of them as a violation.
vddl vdd_logic 0 pwl(0 0 1n {{vdd_logic}})

* clk_logic and the divided pair from 50 Ohm sources, the inputs changing between clock edges
vclk src_clk 0 pulse(0 {high} {period / 2:.6e} 150p 150p {period / 2 - 150e-12:.6e} {period:.6e})
rclk src_clk clk_logic 50
{divided}{source("early", level_pwl(early, period, high))}{source("rst_n", level_pwl(reset, period, high))}
* straps: warm start
xtie_cal_valid cal_valid vdd_logic gnd sg13g2_tiehi
{ngrun.ties("cal_band", BAND, 3)[1]}
{ngrun.ties("cal_code", CODE, 10)[1]}
{ngrun.ties("cal_trim", TRIM, 4)[1]}

xlogic clk_logic rst_n div_i div_q early cal_valid {straps}
+ {" ".join(OUTPUTS)} vdd_logic gnd logic

* each output loaded by a kit inverter's gate, as the DAC, bank and divider inputs are
{chr(10).join(f"xload_{name} load_{name} {name} vdd_logic gnd sg13g2_inv_1" for name in OUTPUTS)}

.control
tran 5p {CYCLES * period:.6e} 0 20p uic
wrdata {record} {" ".join(f"v({name})" for name in OUTPUTS)}
.endc
.end
"""


def reference(folder):
    """The outputs of the same RTL alone in Icarus, one row of bits a cycle."""
    reset, early = stimulus()
    path = Path(folder) / "stimulus.txt"
    path.write_text("".join(f"{r}{e}\n" for r, e in zip(reset, early)))
    program = Path(folder) / "cosim_reference.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_reference_tb", "-o", str(program), str(REFERENCE),
                    *map(str, RTL)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+stimulus={path}", f"+cycles={CYCLES}"],
                          check=True, capture_output=True, text=True)
    rows = [line for line in done.stdout.splitlines() if set(line) <= {"0", "1"} and len(line) == len(OUTPUTS)]
    if len(rows) != CYCLES:
        raise SystemExit(f"the Icarus reference gave {len(rows)} rows for {CYCLES} cycles")
    return np.array([[int(bit) for bit in row] for row in rows])


def main():
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("logic_cosim")
    stage(folder)
    period = 4 / corner.fref
    record = "logic_cosim.txt"
    log = ngrun.run(deck(corner, period, record), folder, "logic_cosim")
    wave = ngrun.read_columns(folder / record, OUTPUTS)

    # every output read a quarter period after each falling clock edge
    high = corner.vdd_logic
    read_at = np.arange(CYCLES) * period + period / 4
    index = np.searchsorted(wave["time"], read_at)
    levels = np.array([wave[name][index] for name in OUTPUTS]).T
    if np.any((levels > 0.1 * high) & (levels < 0.9 * high)):
        raise SystemExit("an output sits between the rails when it is read")
    seen = (levels > high / 2).astype(int)
    expected = reference(folder)

    # the straps' levels settle through the ties in the first cycle
    mismatches = int(np.count_nonzero(np.any(seen[1:] != expected[1:], axis=1)))
    code = lambda bits: int("".join(map(str, bits[3:13])), 2)  # noqa: E731
    holds = int(np.count_nonzero(np.diff(seen[:, OUTPUTS.index("hold")]) == 1))
    print(f"cycle_mismatches = {mismatches}")
    print(f"holds = {holds}")
    print(f"holds_expected = {int(np.count_nonzero(np.diff(expected[:, OUTPUTS.index('hold')]) == 1))}")
    print(f"code_final = {code(seen[-1])}")
    print(f"code_final_expected = {code(expected[-1])}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    if mismatches:
        bad = np.nonzero(np.any(seen != expected, axis=1))[0]
        print(f"# first mismatch in cycle {bad[0]}: seen {''.join(map(str, seen[bad[0]]))}, "
              f"expected {''.join(map(str, expected[bad[0]]))}")
        sys.exit(1)


if __name__ == "__main__":
    main()
