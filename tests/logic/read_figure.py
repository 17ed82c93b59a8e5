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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("name")
    parser.add_argument("--status", type=int, default=0, help="exit status of the simulation")
    options = parser.parse_args()

    try:
        with open(options.log) as handle:
            text = handle.read()
        count = read_figure(text, options.name, options.status)
    except (OSError, FigureError) as error:
        print(f"{options.name}: {error}", file=sys.stderr)
        return 1
    print(f"{options.name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
