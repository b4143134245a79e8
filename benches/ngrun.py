"""ngspice runs for the ilcm benches, under signoff or by hand."""

import dataclasses
import datetime
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vdd_logic: float
    temp: float
    fref: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


# signoff's corners, and the crossings the specification's ranges allow
CORNERS = {
    "tt": Corner("tt", "tt", 1.5, 1.2, 27, 312.5e6),
    "slow": Corner("slow", "ss", 1.425, 1.14, 125, 318.75e6, "wcs", "wcs", "wcs"),
    "fast": Corner("fast", "ff", 1.575, 1.26, -40, 306.25e6, "bcs", "bcs", "bcs"),
    "slow_cold": Corner("slow_cold", "ss", 1.425, 1.14, -40, 318.75e6, "wcs", "wcs", "wcs"),
    "fast_hot_low": Corner("fast_hot_low", "ff", 1.425, 1.14, 125, 306.25e6, "bcs", "bcs", "bcs"),
    "passives_slow": Corner("passives_slow", "ff", 1.575, 1.26, 27, 312.5e6, "wcs", "wcs", "bcs"),
    "passives_fast": Corner("passives_fast", "ss", 1.425, 1.14, 27, 312.5e6, "bcs", "bcs", "wcs"),
}


def corner_from_env(default="tt"):
    """The corner signoff gives through SIGNOFF_*, or a named one for runs by hand."""
    if "SIGNOFF_CORNER" not in os.environ:
        corner = CORNERS[os.environ.get("ILCM_CORNER", default)]
        # ILCM_TEMP runs the corner at another temperature (make drift)
        if "ILCM_TEMP" in os.environ:
            corner = dataclasses.replace(corner, temp=float(os.environ["ILCM_TEMP"]))
        return corner
    env = os.environ
    return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                  float(env["SIGNOFF_VDD_LOGIC"]), float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_FREF"]),
                  env.get("SIGNOFF_RES", "typ"), env.get("SIGNOFF_CAP", "typ"), env.get("SIGNOFF_HBT", "typ"))


def header(corner):
    """Model and parameter lines: signoff's header where it gives one, else the same for this corner."""
    if "SIGNOFF_HEADER" in os.environ:
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[corner.process]
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[corner.process]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{corner.res}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f".param vdd_logic={corner.vdd_logic}",
        f".param fref={corner.fref}",
    ]) + "\n"


def cells(names):
    """Leaf netlists: signoff's where it gives them, else build/netlist."""
    if "SIGNOFF_NETLIST" in os.environ:
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{ROOT}/build/netlist/{name}.spice"\n' for name in names)


def cell_netlist(name):
    """Text holding a leaf cell's subcircuit: signoff's netlist where it gives one, else build/netlist."""
    return Path(os.environ.get("SIGNOFF_NETLIST") or ROOT / f"build/netlist/{name}.spice").read_text()


def work_dir(bench):
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    corner = corner_from_env()
    name = f"{corner.name}_t{corner.temp:g}" if "ILCM_TEMP" in os.environ else corner.name
    folder = ROOT / "build/runs" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_record(bench, corner):
    """Bench, corner, commit and time of this run, for generators that read its results."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None

    status = git("status", "--porcelain", "--untracked-files=no")
    return {"bench": bench, "corner": corner.name, "commit": git("rev-parse", "HEAD"),
            "modified": None if status is None else bool(status),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def bus(name, width):
    """Net names of a bus, most significant bit first."""
    return [f"{name}{k}" for k in reversed(range(width))]


def ties(name, value, width):
    """Static logic levels through the kit's tie cells: the bus's nets and the tie instances."""
    nets = bus(name, width)
    lines = [f"xtie_{net} {net} vdd_logic gnd {'sg13g2_tiehi' if (value >> k) & 1 else 'sg13g2_tielo'}"
             for net, k in zip(nets, reversed(range(width)))]
    return " ".join(nets), "\n".join(lines)


def driven(net, pwl):
    """A bench control reaching the IP through a kit buffer, as the logic's outputs do."""
    return (f"vsrc_{net} src_{net} 0 pwl({pwl})\n"
            f"rsrc_{net} src_{net} drv_{net} 1k\n"
            f"xbuf_{net} {net} drv_{net} vdd_logic gnd sg13g2_buf_1\n")


# SOA checks are off in the kit's libraries and .spiceinit
SOA_LINES = ".param SWSOA=1\n.option warn=1 maxwarns=100000\n"


def _spiceinit(folder):
    if "SPICE_USERINIT_DIR" in os.environ:
        return {}
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


class SimulationError(RuntimeError):
    pass


FATAL = re.compile(r"(?im)^\s*(error\b|.*\bfatal\b|.*singular matrix|.*timestep too small|.*could not find|.*unknown subckt)")


def run(deck, folder, name, timeout=None):
    """Run one deck in batch mode; returns the log. Any error line or a non-zero exit raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", **_spiceinit(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FATAL.search(log):
        bad = FATAL.search(log)
        raise SimulationError(f"{path}: ngspice exit {done.returncode}" + (f": {bad.group(0).strip()}" if bad else ""))
    return log


OP_FAILED = re.compile(r"(?i)operating point could not be simulated|transient op failed")
CONTROL = re.compile(r"(?ms)^\.control\b.*?^\.endc\b")


def operating_point_deck(deck, raw):
    """The deck with its control block replaced by a plain operating point written to raw."""
    if not CONTROL.search(deck):
        raise SimulationError("the deck has no .control block")
    return CONTROL.sub(f".control\nop\nset filetype=binary\nwrite {raw} all\nquit\n.endc", deck, count=1)


def nodeset_lines(voltages, per_line=8):
    """A .nodeset card, continued over lines, from {vector: volts}; branch currents and device-internal
    nodes (names with #) are left out."""
    items = [f"{name}={value:.6g}" for name, value in voltages.items()
             if name.startswith("v(") and "#" not in name]
    if not items:
        raise SimulationError("the operating point has no node voltages")
    rows = [" ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]
    return ".nodeset " + "\n+ ".join(rows) + "\n"


def with_nodeset(deck, card):
    """The card placed just before the deck's control block."""
    found = CONTROL.search(deck)
    if not found:
        raise SimulationError("the deck has no .control block")
    return deck[:found.start()] + card + deck[found.start():]


def run_guided(deck, folder, name, timeout=None):
    """Run a deck whose transient starts from an operating point with .ic. Where that operating point
    fails, the plain one (which ignores .ic) is solved first, and the deck runs again with every node
    set to it. Gmin stepping of the whole chain's operating point with .ic failed at some codes at
    slow although the plain one solved."""
    folder = Path(folder)
    try:
        return run(deck, folder, name, timeout)
    except SimulationError:
        log = (folder / f"{name}.log").read_text()
        if not OP_FAILED.search(log):
            raise
        (folder / f"{name}_unguided.log").write_text(log)
    from measure.raw import read_raw
    run(operating_point_deck(deck, f"{name}_op.raw"), folder, f"{name}_op", timeout)
    point = {vector: values[0] for vector, values in read_raw(folder / f"{name}_op.raw").items() if vector != "time"}
    return run(with_nodeset(deck, nodeset_lines(point)), folder, name, timeout)


def soa_violations(log):
    """Distinct device and quantity pairs beyond the kit's limits at accepted transient points.

    Only ngspice's own check counts ("Instance: ... Time: ..."), which runs on accepted time points.
    The PSP model's reports ("OSDI(debug)") come from Newton iterates too, most of which are never a
    solution, so MOS devices are not counted here."""
    found = set()
    for line in log.splitlines():
        hit = re.search(r"Instance: (\S+) .*Time: \S+ \|?(\w+)\|?=\S+ has exceeded", line)
        if hit:
            found.add((hit.group(1), hit.group(2)))
    return sorted(found)


def read_columns(path, names):
    """wrdata output as {name: array}; wrdata repeats the time column before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    columns = {"time": data[:, 0]}
    for k, name in enumerate(names):
        columns[name] = data[:, 2 * k + 1]
    return columns


def ngspice_exists():
    return shutil.which("ngspice") is not None
