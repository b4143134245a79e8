"""Subcircuits and their instances, read from SPICE netlist text."""

import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: tuple


def _grouped(line):
    # no spaces inside {expressions} or 'expressions', so each parameter stays one word
    return re.sub(r"\{[^}]*\}|'[^']*'", lambda hit: re.sub(r"\s+", "", hit.group(0)), line)


def _lines(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError("netlist starts with a continuation line")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return [_grouped(line) for line in joined]


def _instance(words):
    # the model or subcircuit is the last word before the name=value parameters
    plain = [k for k, word in enumerate(words) if "=" not in word]
    last = plain[-1]
    if last < 2:
        raise ValueError(f"instance {words[0]} has no nodes")
    return Instance(words[0], tuple(words[1:last]), words[last])


def subcircuits(*texts):
    """Every subcircuit in the texts as {lower-case name: Subcircuit}; X instances only."""
    found = {}
    for text in texts:
        current = None
        for line in _lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {current[0]} has no .ends")
                if len(words) < 2:
                    raise ValueError(".subckt without a name")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = (words[1], tuple(ports), [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends outside a subcircuit")
                name, ports, instances = current
                found[name.lower()] = Subcircuit(name, ports, tuple(instances))
                current = None
            elif current is not None and keyword.startswith("x"):
                current[2].append(_instance(words))
        if current is not None:
            raise ValueError(f"subcircuit {current[0]} has no .ends")
    return found


def cell_instances(text, cell, models):
    """Ports of one subcircuit and its instances of the given models as {name: nodes}."""
    table = subcircuits(text)
    if cell.lower() not in table:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    wanted = {model.lower() for model in models}
    subcircuit = table[cell.lower()]
    devices = {item.name: item.nodes for item in subcircuit.instances if item.model.lower() in wanted}
    return list(subcircuit.ports), devices


def flatten(table, cell, instance, models, binding=None):
    """Every instance of the given models below one placed cell, with hierarchical names.

    Names come out in lower case, as ngspice prints its vectors. A node that is not bound to a port
    of its cell is named through the instance path (xdiv.xd23.ck_p); node 0 is global. Without a
    binding, the top cell's ports keep their own names."""
    wanted = {model.lower() for model in models}
    found = []

    def walk(path, name, nets):
        if name.lower() not in table:
            raise ValueError(f"no subcircuit {name} in the netlist")
        subcircuit = table[name.lower()]
        if len(nets) != len(subcircuit.ports):
            raise ValueError(f"{path} binds {len(nets)} nodes to {len(subcircuit.ports)} ports of {name}")
        local = {port.lower(): net for port, net in zip(subcircuit.ports, nets)}

        def node(word):
            word = word.lower()
            if word in local:
                return local[word]
            return "0" if word == "0" else f"{path}.{word}"

        for item in subcircuit.instances:
            child = f"{path}.{item.name.lower()}"
            if item.model.lower() in wanted:
                found.append(Device(child, item.model, tuple(node(word) for word in item.nodes)))
            elif item.model.lower() in table:
                walk(child, item.model, [node(word) for word in item.nodes])

    if cell.lower() not in table:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    ports = table[cell.lower()].ports
    walk(instance.lower(), cell, [net.lower() for net in (binding if binding is not None else ports)])
    return found


def with_ports(text, cell, name, extra):
    """One subcircuit's text under a new name, with inner nodes brought out as extra ports.

    A bench uses it to hold inner nodes of a cell, which ngspice cannot reach from outside."""
    table = subcircuits(text)
    if cell.lower() not in table:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    nodes = {node.lower() for item in table[cell.lower()].instances for node in item.nodes}
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*", text)
    lines = body.group(0).splitlines()
    header = [lines[0]]
    while len(header) < len(lines) and lines[len(header)].lstrip().startswith("+"):
        header.append(lines[len(header)])
    ports = [port.lower() for port in table[cell.lower()].ports]
    for node in extra:
        if node.lower() in ports:
            raise ValueError(f"{node} is already a port of {cell}")
        if node.lower() not in nodes:
            raise ValueError(f"{cell} has no node {node}")
    words = " ".join(line.lstrip("+ ") if k else line for k, line in enumerate(header)).split()
    if any("=" in word or word.lower() == "params:" for word in words):
        raise ValueError(f"{cell} takes parameters, which this copy does not carry")
    renamed = f".subckt {name} {' '.join(words[2:] + list(extra))}"
    return "\n".join([renamed] + lines[len(header):])
