"""Figure from a logic simulation log."""

import argparse
import re
import sys


class FigureError(Exception):
    pass


def read_figure(text, name, status):
    """Return the count that the log prints once as 'name = N', or raise FigureError."""
    if status != 0:
        raise FigureError(f"the simulation exited with {status}")

    # Reject simulator errors that leave the exit status at zero
    for line in text.splitlines():
        if re.match(r"^\s*(FATAL|ERROR|VVP error|.*: error:)", line):
            raise FigureError(f"the log reports an error: {line.strip()}")

    # Take exactly one well-formed summary line
    lines = [line.strip() for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise FigureError(f"no line '{name} = number' was printed")
    if len(lines) > 1:
        raise FigureError(f"{len(lines)} lines '{name} = ...' were printed: {', '.join(lines)}")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise FigureError(f"the summary line is not a count: {lines[0]}")
    return int(match.group(1))


def total(runs, name):
    """Sum of the figure over (log path, exit status) pairs; every log must give it."""
    if not runs:
        raise FigureError("no log was given")
    count = 0
    for path, status in runs:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise FigureError(f"cannot read {path}: {error}")
        try:
            count += read_figure(text, name, status)
        except FigureError as error:
            raise FigureError(f"{path}: {error}")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name")
    parser.add_argument("--run", nargs=2, action="append", default=[], metavar=("LOG", "STATUS"),
                        help="a simulation's log and exit status; the figure is summed over the runs")
    options = parser.parse_args()

    try:
        runs = []
        for path, status in options.run:
            if not re.fullmatch(r"-?\d+", status):
                raise FigureError(f"exit status {status} of {path} is not a number")
            runs.append((path, int(status)))
        count = total(runs, options.name)
    except FigureError as error:
        print(f"{options.name}: {error}", file=sys.stderr)
        return 1
    print(f"{options.name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
