import json
import subprocess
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


def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@localhost", *arguments],
                   cwd=folder, check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    """A throw-away repository with one commit."""
    folder = tmp_path / "repository"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / "README").write_text("calibration store\n")
    git(folder, "add", "README")
    git(folder, "commit", "-q", "-m", "start")
    return folder


def commit(folder, *paths):
    git(folder, "add", *(str(path.relative_to(folder)) for path in paths))
    git(folder, "commit", "-q", "-m", "files")


ENTRY = {"band": 3, "code": 470, "trim": 2, "holds": 1}


def test_generated_corner_first_then_provisional(repository):
    generated = write(repository / "generated.json", {"tt": ENTRY})
    provisional = write(repository / "provisional.json", {"tt": dict(ENTRY, code=479), "fast": dict(ENTRY, band=7)})
    commit(repository, generated)
    assert calibration.stored(Corner("tt", "tt"), generated, provisional)["code"] == 470
    assert calibration.origin(Corner("tt", "tt"), generated, provisional) == generated
    assert calibration.stored(Corner("fast", "ff"), generated, provisional)["band"] == 7
    assert calibration.origin(Corner("fast", "ff"), generated, provisional) == provisional
    assert calibration.stored(Corner("fast_hot_low", "ff"), generated, provisional)["band"] == 7


def test_missing_corner_garbled_file_or_fraction_fails(repository):
    generated = write(repository / "generated.json", {"tt": ENTRY})
    provisional = write(repository / "provisional.json", {})
    garbled = repository / "garbled.json"
    garbled.write_text("{")
    fraction = write(repository / "fraction.json", {"tt": dict(ENTRY, code=470.5)})
    flag = write(repository / "flag.json", {"tt": dict(ENTRY, holds=True)})
    commit(repository, generated, garbled, fraction, flag)
    with pytest.raises(calibration.CalibrationError):
        calibration.stored(Corner("slow", "ss"), generated, provisional)
    for path in (garbled, fraction, flag):
        with pytest.raises(calibration.CalibrationError):
            calibration.stored(Corner("tt", "tt"), path, provisional)


def test_no_generated_file_takes_the_provisional_one(tmp_path):
    # no generated file needs no git
    provisional = write(tmp_path / "provisional.json", {"slow": dict(ENTRY, band=0)})
    missing = tmp_path / "calibration.json"
    calibration.committed(missing)
    assert calibration.stored(Corner("slow", "ss"), missing, provisional)["band"] == 0
    assert calibration.origin(Corner("slow", "ss"), missing, provisional) == provisional


def test_committed_file_passes(repository):
    generated = write(repository / "calibration.json", {"tt": ENTRY})
    commit(repository, generated)
    calibration.committed(generated)


def test_untracked_file_fails_even_for_a_corner_it_lacks(repository):
    generated = write(repository / "calibration.json", {"tt": ENTRY})
    provisional = write(repository / "provisional.json", {"slow": dict(ENTRY, band=0)})
    with pytest.raises(calibration.CalibrationError, match="not tracked"):
        calibration.committed(generated)
    with pytest.raises(calibration.CalibrationError):
        calibration.stored(Corner("slow", "ss"), generated, provisional)


def test_file_that_differs_from_head_fails(repository):
    generated = write(repository / "calibration.json", {"tt": ENTRY})
    commit(repository, generated)
    write(generated, {"tt": dict(ENTRY, code=471)})
    with pytest.raises(calibration.CalibrationError, match="differs"):
        calibration.committed(generated)

    # staged is not committed
    git(repository, "add", "calibration.json")
    with pytest.raises(calibration.CalibrationError, match="differs"):
        calibration.committed(generated)
    with pytest.raises(calibration.CalibrationError):
        calibration.stored(Corner("tt", "tt"), generated, repository / "provisional.json")


def test_file_outside_any_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    generated = write(tmp_path / "calibration.json", {"tt": ENTRY})
    with pytest.raises(calibration.CalibrationError, match="git cannot answer"):
        calibration.committed(generated)


def test_repository_without_a_commit_fails(tmp_path):
    git(tmp_path, "init", "-q")
    generated = write(tmp_path / "calibration.json", {"tt": ENTRY})
    with pytest.raises(calibration.CalibrationError, match="git cannot answer"):
        calibration.committed(generated)
