"""Bring-up bench: the C bring-up code through ctypes on ilcm_logic, closed around the model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import bringup_c  # noqa: E402
import simulate  # noqa: E402


def main():
    folder = simulate.run_folder()
    try:
        library = bringup_c.build(folder)
    except RuntimeError as error:
        raise SystemExit(str(error))
    records = simulate.simulate("bringup_cases", folder, {"ILCM_BRINGUP_LIB": str(library)})
    simulate.report(records, simulate.child_cpu_minutes())


if __name__ == "__main__":
    main()
