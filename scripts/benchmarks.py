#!/usr/bin/env python3
"""Benchmarks block of the README from `time -p` outputs."""

import argparse
import pathlib
import re
import sys

BEGIN = "<!-- benchmarks: written by scripts/benchmarks.py from time -p outputs -->"
END = "<!-- end of benchmarks -->"


def times(path):
    """The last real, user and sys seconds that a `time -p` output holds."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.fullmatch(r"(real|user|sys) (\d+(?:\.\d+)?)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = {"real", "user", "sys"} - found.keys()
    if missing:
        raise SystemExit(f"{path}: no {', '.join(sorted(missing))} line from time -p")
    return found


def minutes(seconds):
    return f"{int(seconds // 60)} min {int(round(seconds % 60))} s"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ci", required=True, help="time -p output of .ci/run")
    parser.add_argument("--ci-run", required=True, help="name of that run")
    parser.add_argument("--calibration", required=True, help="time -p output of one calibration's ngspice run")
    parser.add_argument("--calibration-run", required=True, help="name of that run")
    parser.add_argument("--calibration-niced", action="store_true",
                        help="the calibration ran at low priority, so its wall time is left out")
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()

    ci = times(arguments.ci)
    calibration = times(arguments.calibration)
    print(f"reading {arguments.ci} and {arguments.calibration}", file=sys.stderr)
    calibration_wall = ("not kept, because it ran at low priority beside other jobs" if arguments.calibration_niced
                        else minutes(calibration["real"]))
    body = "\n".join([
        "| what | run | wall time | CPU time |",
        "|---|---|---|---|",
        f"| .ci/run on {arguments.cores} cores | {arguments.ci_run} | {minutes(ci['real'])} | "
        f"{minutes(ci['user'] + ci['sys'])} |",
        f"| one calibration on one core | {arguments.calibration_run} | {calibration_wall} | "
        f"{minutes(calibration['user'] + calibration['sys'])} |",
    ])
    path = pathlib.Path(arguments.readme)
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path} has no benchmarks block")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")
    print(f"wrote the benchmarks block of {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
