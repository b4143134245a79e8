"""The logic in d_cosim stepping its code through the kit's buffers."""

import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ngrun  # noqa: E402

VVP = ngrun.ROOT / "build/rtl/logic.vvp"
PRESET = 500
LATENCY = 5
CYCLES = 48
ENABLE_AT = 6

# early for each logic cycle once enabled
PATTERN = [1] * 20 + [0] * 12 + [1, 0] * 8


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


def source(net, pwl):
    return f"v{net} src_{net} 0 pwl({pwl})\nr{net} src_{net} {net} 50\n"


def level_pwl(levels, period, edge=100e-12):
    """One level a clock period, changing between clock edges."""
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = k * period
            points.append(f"{at:.6e} {levels[k - 1]} {at + edge:.6e} {levels[k]}")
    return " ".join(points)


def stimulus():
    """rst_n, en and early for each logic cycle."""
    early = [PATTERN[0]] * ENABLE_AT + PATTERN
    early = early + [early[-1]] * (CYCLES - len(early))
    enable = [0] * ENABLE_AT + [1] * (CYCLES - ENABLE_AT)
    reset = [0] * 2 + [1] * (CYCLES - 2)
    return reset, enable, early


def deck(corner, period, record):
    high = corner.vdd_logic
    reset, enable, early = stimulus()
    ties = "\n".join(f"xtie{k} preset{k} vdd_logic gnd {'sg13g2_tiehi' if (PRESET >> k) & 1 else 'sg13g2_tielo'}"
                     for k in reversed(range(10)))
    codes = " ".join(f"code{k}" for k in reversed(range(10)))
    presets = " ".join(f"preset{k}" for k in reversed(range(10)))
    return f"""* logic in d_cosim at {corner.name}
{ngrun.header(corner)}{ngrun.SOA_LINES}.include "{ngrun.STDCELLS}"
.include "{ngrun.ROOT}/spice/logic.sp"

* Start from a supply ramp with uic. An operating point's Newton steps pass through
* voltages far beyond the kit's limits, and ngspice reports each of them as a violation.
vddl vdd_logic 0 pwl(0 0 1n {{vdd_logic}})

* clk_logic from a 50 Ohm source with 150 ps edges, the inputs changing between its edges
vclk src_clk 0 pulse(0 {high} {period / 2:.6e} 150p 150p {period / 2 - 150e-12:.6e} {period:.6e})
rclk src_clk clk_logic 50
{source("early", level_pwl([level * high for level in early], period))}{source("en", level_pwl([level * high for level in enable], period))}{source("rst_n", level_pwl([level * high for level in reset], period))}{ties}

xlogic clk_logic early rst_n en {presets}
+ {codes} vdd_logic gnd logic

* each code bit loaded by the varactor DAC's input, a kit inverter's gate
{chr(10).join(f"xload{k} load{k} code{k} vdd_logic gnd sg13g2_inv_1" for k in reversed(range(10)))}

.control
tran 5p {CYCLES * period:.6e} 0 20p uic
wrdata {record} v(clk_logic) {" ".join(f"v(code{k})" for k in reversed(range(10)))} v(xlogic.slow_gear)
.endc
.end
"""


def expected_codes():
    """The filter's code after each edge, read before the next one.

    Reset release, two retiming flops, then one step every LATENCY edges. The output
    is the preset itself while the inputs read at that time disable tracking.
    """
    reset, enable, early = stimulus()
    reset_sync = [0, 0]
    sync = [0, 0]
    pace = 0
    register = 512
    after = []
    for k in range(CYCLES):
        if not reset[k]:
            reset_sync = [0, 0]
            sync = [0, 0]
            pace = 0
            register = 512
        elif not reset_sync[1]:
            reset_sync = [1, reset_sync[0]]
        else:
            reset_sync = [1, 1]
            if not enable[k]:
                register = PRESET
                pace = 0
            elif pace == LATENCY - 1:
                register = min(register + 1, 1023) if sync[1] else max(register - 1, 0)
                pace = 0
            else:
                pace += 1
            sync = [early[k], sync[0]]
        read = min(k + 1, CYCLES - 1)
        tracking = reset[read] and enable[read] and reset_sync[1]
        after.append(register if tracking else PRESET)
    return after


def main():
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("logic_cosim")
    stage(folder)
    period = 4 / corner.fref
    record = "logic_cosim.txt"
    log = ngrun.run(deck(corner, period, record), folder, "logic_cosim")
    names = ["clk_logic"] + [f"code{k}" for k in reversed(range(10))] + ["slow_gear"]
    wave = ngrun.read_columns(folder / record, names)

    # code read from the buffers a quarter period before each rising edge
    high = corner.vdd_logic
    read_at = period / 2 + np.arange(1, CYCLES) * period - period / 4
    index = np.searchsorted(wave["time"], read_at)
    levels = np.array([wave[f"code{k}"][index] for k in reversed(range(10))])
    if np.any((levels > 0.1 * high) & (levels < 0.9 * high)):
        raise SystemExit("a code bit sits between the rails when it is read")
    codes = ((levels > high / 2).astype(int) * (1 << np.arange(9, -1, -1))[:, None]).sum(axis=0)
    expected = np.array(expected_codes()[:CYCLES - 1])
    steps = np.diff(codes[ENABLE_AT:])

    print(f"code_steps = {np.count_nonzero(steps)}")
    print(f"code_steps_expected = {np.count_nonzero(np.diff(expected[ENABLE_AT:]))}")
    print(f"code_largest_step = {np.abs(steps).max()}")
    print(f"code_final = {codes[-1]}")
    print(f"code_final_expected = {expected[-1]}")
    print(f"code_mismatches = {np.count_nonzero(codes != expected)}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    if np.any(codes != expected) or np.abs(steps).max() > 1 or not np.any(steps):
        raise SystemExit("the code read from the buffers does not follow the filter")


if __name__ == "__main__":
    main()
