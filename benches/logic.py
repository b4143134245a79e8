"""Logic bench: ilcm_logic in Icarus, closed around the model's plant by cocotb."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import simulate  # noqa: E402


def main():
    folder = simulate.run_folder()
    records = simulate.simulate("logic_cases", folder)
    simulate.report(records, simulate.child_cpu_minutes())


if __name__ == "__main__":
    main()
