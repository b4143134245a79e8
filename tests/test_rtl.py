import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_track_filter(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    program = tmp_path / "track_filter_tb.vvp"
    sources = [ROOT / "rtl/track_filter.sv", ROOT / "tests/rtl/track_filter_tb.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert summary, done.stdout + done.stderr
    assert done.returncode == 0 and int(summary.group(2)) == 0, done.stdout + done.stderr
    assert int(summary.group(1)) > 0
