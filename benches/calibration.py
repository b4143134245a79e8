"""Stored calibration of each corner (band, code, trim, slot), as scripts/calibration.py writes it.

A corner with no generated calibration (no benches/calibration.json, or a settling run that reached no
slow gear) takes the typed-in provisional one, which signoff/pending lists."""

import json
from pathlib import Path

PATH = Path(__file__).resolve().parent / "calibration.json"
PROVISIONAL = Path(__file__).resolve().parent / "calibration_provisional.json"
FIELDS = ("band", "code", "trim", "holds")


class CalibrationError(RuntimeError):
    pass


def corner_key(corner):
    """tt, slow or fast: a crossing takes the set of its MOS process."""
    if corner.name in ("tt", "slow", "fast"):
        return corner.name
    return {"tt": "tt", "ss": "slow", "ff": "fast"}[corner.process]


def _entry(path, corner):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CalibrationError(f"{path}: {error}") from error
    return table.get("corners", {}).get(corner_key(corner))


def origin(corner, path=PATH, provisional=PROVISIONAL):
    """Which file the corner's calibration comes from."""
    if Path(path).exists() and _entry(path, corner) is not None:
        return Path(path)
    return Path(provisional)


def stored(corner, path=PATH, provisional=PROVISIONAL):
    """The corner's stored band, code, trim and holds; a missing file, corner or field fails."""
    source = origin(corner, path, provisional)
    entry = _entry(source, corner)
    if entry is None:
        raise CalibrationError(f"neither {path} nor {provisional} has a calibration for {corner.name}")
    missing = [field for field in FIELDS if not isinstance(entry.get(field), int)]
    if missing:
        raise CalibrationError(f"{source}: {corner.name} lacks {', '.join(missing)}")
    return {field: entry[field] for field in FIELDS}
