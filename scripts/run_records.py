"""One record a corner from a named run folder, and the write of the file generated from them."""

import argparse
import json
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


def one_a_corner(run, filename, corner_of, error):
    """Each corner's record under the run folder, found at any depth; one a corner.

    corner_of(record) names the record's corner, or None for a record that is not wanted."""
    found = {}
    for path in sorted(Path(run).rglob(filename)):
        try:
            record = json.loads(path.read_text())
        except ValueError as failure:
            raise error(f"{path}: {failure}") from failure
        corner = corner_of(record) if isinstance(record, dict) else None
        if corner not in CORNERS:
            continue
        if corner in found:
            raise error(f"two runs at {corner}: {found[corner][0].parent} and {path.parent}")
        found[corner] = (path, record)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise error(f"{run} has no run at {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def generate(argv, description, default_run, output, build, error):
    """Command line of a generator: build(run, name) gives the file's contents; an error writes nothing."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", nargs="?", default=str(default_run),
                        help=f"folder of the runs, {default_run} by default, or a signoff run folder (build/signoff/NAME)")
    parser.add_argument("--name", help="how the run is named in the file (the folder by default)")
    parser.add_argument("--output", default=str(output))
    arguments = parser.parse_args(argv)
    run = Path(arguments.run).resolve()
    try:
        text = json.dumps(build(run, arguments.name or str(run)), indent=1) + "\n"
    except error as failure:
        print(f"{Path(sys.argv[0]).name}: {failure}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0
