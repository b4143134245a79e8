"""ngspice's binary raw files, real transient data."""

from pathlib import Path

import numpy as np


def unquoted(name):
    """v(a[0]) for the v("a[0]") that ngspice writes where the deck quoted a bracketed node."""
    if name.startswith('v("') and name.endswith('")'):
        return f"v({name[3:-2]})"
    return name


def read_raw(path):
    """Vectors of a binary raw file as {name: array}; names are lower case, the scale comes first."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ValueError(f"{path}: no binary section")
    fields = {}
    names = []
    lines = data[:at].decode("ascii", errors="replace").splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [unquoted(entry.split()[1].lower()) for entry in lines[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", "").lower():
        raise ValueError(f"{path}: complex data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: header lacks the variable or point count") from error
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[at + len(marker):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, k].copy() for k, name in enumerate(names)}
