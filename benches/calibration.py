"""Stored calibration of each corner (band, code, trim, slot), as scripts/calibration.py writes it."""

import json
from pathlib import Path

PATH = Path(__file__).resolve().parent / "calibration.json"
FIELDS = ("band", "code", "trim", "holds")


class CalibrationError(RuntimeError):
    pass


def corner_key(corner):
    """tt, slow or fast: a crossing takes the set of its MOS process."""
    if corner.name in ("tt", "slow", "fast"):
        return corner.name
    return {"tt": "tt", "ss": "slow", "ff": "fast"}[corner.process]


def stored(corner, path=PATH):
    """The corner's stored band, code, trim and holds; a missing file, corner or field fails."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CalibrationError(f"{path}: {error}") from error
    entry = table.get("corners", {}).get(corner_key(corner))
    if entry is None:
        raise CalibrationError(f"{path} has no calibration for {corner.name}")
    missing = [field for field in FIELDS if not isinstance(entry.get(field), int)]
    if missing:
        raise CalibrationError(f"{path}: {corner.name} lacks {', '.join(missing)}")
    return {field: entry[field] for field in FIELDS}
