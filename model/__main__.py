"""Print the model's rows at one corner: python3 -m model [tt|slow|fast] [--typed]."""

import argparse
import sys
from pathlib import Path

from model import loop
from model.parameters import Parameters, load_corner_sets

MEASURED = Path(__file__).resolve().parent.parent / "tests/cases/logic_corners.json"


def parameter_set(name, typed=False, path=MEASURED):
    """Bench model's measured set of the corner; the typed-in sets only when asked for by name.

    The typed-in sets are older hand figures kept for the model's unit tests. At slow and fast every
    cold start and both ramps fail on them, while the measured sets lock."""
    if typed:
        return Parameters.corner_set(name), "typed-in test set"
    return load_corner_sets(path, (name,))[name], f"measured set of bench model ({Path(path).name})"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=("tt", "slow", "fast"))
    parser.add_argument("--typed", action="store_true", help="the typed-in test set instead of the measured one")
    parser.add_argument("--sets", default=str(MEASURED), help="file of measured sets from scripts/logic_corners.py")
    arguments = parser.parse_args(argv[1:])
    try:
        params, origin = parameter_set(arguments.corner, arguments.typed, arguments.sets)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    registers = loop.registers_for(params)
    figures, seconds = loop.rows(params, registers)
    print(f"# model rows at {arguments.corner} from the {origin}, register defaults with LATENCY {registers.latency}"
          f" and CENTRE_ANGLE {registers.centre_angle}")
    print(f"# {params.amplitude_note}")
    for row, value in figures.items():
        print(f"{row} = {value:.4g}" if isinstance(value, float) else f"{row} = {value}")
    for term, value in loop.jitter_terms_ps(params).items():
        print(f"jitter_{term}_ps = {value:.4g}")
    for row, value in seconds.items():
        print(f"# {row}: {value:.2f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
