"""Stored calibration of each corner (band, code, trim, holds), as scripts/calibration.py writes it.

A corner with no generated calibration (no benches/calibration.json, or one without that corner) takes
the typed-in provisional one, which signoff/pending lists. A generated file that git does not hold as
committed is refused, so a hand run's result never becomes the calibration unseen."""

import json
import subprocess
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


def committed(path=PATH):
    """Fail unless the file is tracked and equal to HEAD; an absent file passes."""
    path = Path(path)
    if not path.exists():
        return

    def git(*arguments):
        try:
            return subprocess.run(["git", *arguments], cwd=path.parent, capture_output=True, text=True)
        except OSError as error:
            raise CalibrationError(f"git cannot answer for {path}: {error}") from error

    if git("rev-parse", "--verify", "--quiet", "HEAD").returncode != 0:
        raise CalibrationError(f"git cannot answer for {path}: no repository or no commit")
    if git("ls-files", "--error-unmatch", "--", path.name).returncode != 0:
        raise CalibrationError(f"{path} is not tracked by git; commit it or delete it")
    differs = git("diff", "--quiet", "HEAD", "--", path.name).returncode
    if differs == 1:
        raise CalibrationError(f"{path} differs from HEAD; commit it or restore it")
    if differs != 0:
        raise CalibrationError(f"git cannot answer for {path}")


def _entry(path, corner):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CalibrationError(f"{path}: {error}") from error
    if not isinstance(table, dict) or not isinstance(table.get("corners", {}), dict):
        raise CalibrationError(f"{path}: no table of corners")
    return table.get("corners", {}).get(corner_key(corner))


def origin(corner, path=PATH, provisional=PROVISIONAL):
    """Which file the corner's calibration comes from."""
    committed(path)
    if Path(path).exists() and _entry(path, corner) is not None:
        return Path(path)
    return Path(provisional)


def stored(corner, path=PATH, provisional=PROVISIONAL):
    """The corner's stored band, code, trim and holds; a missing file, corner or field fails."""
    source = origin(corner, path, provisional)
    entry = _entry(source, corner)
    if entry is None:
        raise CalibrationError(f"neither {path} nor {provisional} has a calibration for {corner.name}")
    missing = [field for field in FIELDS if not isinstance(entry.get(field), int) or isinstance(entry.get(field), bool)]
    if missing:
        raise CalibrationError(f"{source}: {corner.name} lacks {', '.join(missing)}")
    return {field: entry[field] for field in FIELDS}
