import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import calibration  # noqa: E402


class Corner:
    def __init__(self, name, process):
        self.name, self.process = name, process


def write(path, corners):
    path.write_text(json.dumps({"corners": corners}))
    return path


ENTRY = {"band": 3, "code": 470, "trim": 2, "holds": 1}


def test_generated_corner_first_then_provisional(tmp_path):
    generated = write(tmp_path / "generated.json", {"tt": ENTRY})
    provisional = write(tmp_path / "provisional.json", {"tt": dict(ENTRY, code=479), "fast": dict(ENTRY, band=7)})
    assert calibration.stored(Corner("tt", "tt"), generated, provisional)["code"] == 470
    assert calibration.origin(Corner("tt", "tt"), generated, provisional) == generated
    assert calibration.stored(Corner("fast", "ff"), generated, provisional)["band"] == 7
    assert calibration.origin(Corner("fast", "ff"), generated, provisional) == provisional
    assert calibration.stored(Corner("fast_hot_low", "ff"), generated, provisional)["band"] == 7


def test_missing_corner_garbled_file_or_fraction_fails(tmp_path):
    generated = write(tmp_path / "generated.json", {"tt": ENTRY})
    provisional = write(tmp_path / "provisional.json", {})
    with pytest.raises(calibration.CalibrationError):
        calibration.stored(Corner("slow", "ss"), generated, provisional)
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(calibration.CalibrationError):
        calibration.stored(Corner("tt", "tt"), tmp_path / "garbled.json", provisional)
    fraction = write(tmp_path / "fraction.json", {"tt": dict(ENTRY, code=470.5)})
    with pytest.raises(calibration.CalibrationError):
        calibration.stored(Corner("tt", "tt"), fraction, provisional)


def test_no_generated_file_takes_the_provisional_one(tmp_path):
    provisional = write(tmp_path / "provisional.json", {"slow": dict(ENTRY, band=0)})
    missing = tmp_path / "calibration.json"
    assert calibration.stored(Corner("slow", "ss"), missing, provisional)["band"] == 0
    assert calibration.origin(Corner("slow", "ss"), missing, provisional) == provisional
