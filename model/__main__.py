"""Print the model's rows for one of its own corner sets: python3 -m model [tt|slow|fast]."""

import sys

from model import loop
from model.parameters import Parameters


def main(argv):
    name = argv[1] if len(argv) > 1 else "tt"
    params = Parameters.corner_set(name)
    registers = loop.registers_for(params)
    figures, seconds = loop.rows(params, registers)
    print(f"# model rows from the {name} set, register defaults with LATENCY {registers.latency}")
    for row, value in figures.items():
        print(f"{row} = {value:.4g}" if isinstance(value, float) else f"{row} = {value}")
    for term, value in loop.jitter_terms_ps(params).items():
        print(f"jitter_{term}_ps = {value:.4g}")
    for row, value in seconds.items():
        print(f"# {row}: {value:.2f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
