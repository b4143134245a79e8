"""Largest voltages across a cell's MOS and HBT terminals, from recorded node voltages."""

import numpy as np

from measure.netlist import cell_instances, subcircuits

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
HBT_MODELS = ("npn13G2",)


def cell_devices(netlist, cell, models):
    """Ports of the subcircuit and its instances of the given models as {name: nodes}."""
    return cell_instances(netlist, cell, models)


def mos_devices(netlist, cell):
    """Ports and MOS instances as {name: (drain, gate, source, body)}; a cell without MOS is an error."""
    ports, devices = cell_devices(netlist, cell, MOS_MODELS)
    if not devices:
        raise ValueError(f"subcircuit {cell} holds no MOS device")
    return ports, devices


def _stack(name, nodes, voltages):
    missing = [node for node in nodes if node not in voltages]
    if missing:
        raise KeyError(f"{name}: no voltage for {', '.join(missing)}")
    values = [np.asarray(voltages[node], dtype=float) for node in nodes]
    shape = np.broadcast_shapes(*(value.shape for value in values))
    stack = np.vstack([np.broadcast_to(value, shape).reshape(1, -1) for value in values])
    if not np.all(np.isfinite(stack)):
        raise ValueError(f"{name}: voltage holds a NaN or an infinity")
    return stack


def peak_hbt(devices, voltages):
    """Worst HBT and its largest |VCE| or |VBE| over the record; devices map to (c, b, e, substrate)."""
    worst, peak = None, -np.inf
    for name, nodes in devices.items():
        collector, base, emitter = _stack(name, nodes[:3], voltages)
        across = max(np.abs(collector - emitter).max(), np.abs(base - emitter).max())
        if across > peak:
            worst, peak = name, float(across)
    if worst is None:
        raise ValueError("no HBT to check")
    return worst, peak


def peak_across(devices, voltages):
    """Worst device and its largest voltage between any two terminals over the record."""
    worst, peak = None, -np.inf
    for name, nodes in devices.items():
        stack = _stack(name, nodes, voltages)
        across = (stack.max(axis=0) - stack.min(axis=0)).max()
        if across > peak:
            worst, peak = name, float(across)
    if worst is None:
        raise ValueError("no MOS device to check")
    return worst, peak


def cell_nodes(netlist, cell, port_nets, instance):
    """A cell's MOS and HBT devices, and the bench vector of each of their nodes.

    port_nets maps the cell's ports, in order, to the bench's nets; inner nodes are read through instance."""
    ports, mos = cell_devices(netlist, cell, MOS_MODELS)
    _, hbt = cell_devices(netlist, cell, HBT_MODELS)
    if list(port_nets) != ports:
        raise ValueError(f"{cell} ports {ports} differ from the bench's {list(port_nets)}")
    nodes = sorted({node for group in (mos, hbt) for terminals in group.values() for node in terminals} - {"gnd"})
    vectors = {node: f"v({port_nets[node]})" if node in port_nets else f"v({instance}.{node})" for node in nodes}
    return mos, hbt, vectors


# the kit's model cards: thin oxide 1.6 V on every pair, thick oxide 3.0 V except its junctions
PAIRS = {"gs": (1, 2), "gd": (1, 0), "gb": (1, 3), "ds": (0, 2), "db": (0, 3), "sb": (2, 3)}
LV_LIMITS = dict.fromkeys(PAIRS, 1.6)
HV_LIMITS = {"gs": 3.0, "gd": 3.0, "gb": 3.0, "ds": 3.0, "db": 1.6, "sb": 1.6}
KIT_MOS_LIMITS = {"sg13_lv_nmos": LV_LIMITS, "sg13_lv_pmos": LV_LIMITS,
                  "sg13_hv_nmos": HV_LIMITS, "sg13_hv_pmos": HV_LIMITS}


def mos_overstress(devices, voltages, limits=None):
    """Every MOS terminal pair beyond its limit over the record.

    devices holds (name, model, (drain, gate, source, body)); returns (name, pair, peak, limit)
    for each pair over its limit, so one device can appear more than once."""
    limits = KIT_MOS_LIMITS if limits is None else limits
    found = []
    for name, model, nodes in devices:
        if model.lower() not in limits:
            raise ValueError(f"{name}: no limits for model {model}")
        stack = _stack(name, nodes[:4], voltages)
        for pair, (first, second) in PAIRS.items():
            peak = float(np.abs(stack[first] - stack[second]).max())
            limit = limits[model.lower()][pair]
            if peak > limit:
                found.append((name, pair, peak, limit))
    return found


def top_instances(text):
    """A deck's own X instances, outside every subcircuit, as measure.netlist.Instance."""
    lines, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        word = stripped.split(" ", 1)[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside and (word.startswith("x") or (word.startswith("+") and lines and lines[-1][:1].lower() in "x+")):
            lines.append(stripped)
    if not lines:
        raise ValueError("the deck places no subcircuit")
    return subcircuits(".subckt deck\n" + "\n".join(lines) + "\n.ends\n")["deck"].instances
