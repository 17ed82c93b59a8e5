#!/usr/bin/env python3
"""Benchmarks block of the README from `time -p` outputs and the times in ngspice logs."""

import argparse
import pathlib
import re
import sys

BEGIN = "<!-- benchmarks: written by scripts/benchmarks.py from time -p outputs -->"
END = "<!-- end of benchmarks -->"


# An ngspice log: the wall time of `rusage totalcputime` and the line of benches/cpu_time.py
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = (\d+(?:\.\d+)?)")
CPU = re.compile(r"CPU time of this ngspice run: (\d+(?:\.\d+)?) s user, (\d+(?:\.\d+)?) s system")


def times(path):
    """The last real, user and sys seconds that a `time -p` output holds, or those of an ngspice log:
    its elapsed time and the CPU time that benches/cpu_time.py printed."""
    found, ngspice = {}, {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.fullmatch(r"(real|user|sys) (\d+(?:\.\d+)?)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
        match = ELAPSED.fullmatch(line.strip())
        if match:
            ngspice["real"] = float(match.group(1))
        match = CPU.fullmatch(line.strip())
        if match:
            ngspice["user"], ngspice["sys"] = float(match.group(1)), float(match.group(2))
    if found and ngspice:
        raise SystemExit(f"{path} holds both time -p lines and an ngspice run's times")
    if ngspice:
        missing = {"real", "user", "sys"} - ngspice.keys()
        if missing:
            raise SystemExit(f"{path}: no {', '.join(sorted(missing))} time of the ngspice run")
        return ngspice
    missing = {"real", "user", "sys"} - found.keys()
    if missing:
        raise SystemExit(f"{path}: no {', '.join(sorted(missing))} line from time -p")
    return found


def minutes(seconds):
    return f"{int(seconds // 60)} min {int(round(seconds % 60))} s"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--entry", nargs=3, action="append", required=True, metavar=("WHAT", "RUN", "TIMES"),
                        help="a benchmark, the run that made it and its time -p output or ngspice log, in table order")
    parser.add_argument("--niced", action="append", default=[], metavar="WHAT",
                        help="an entry that ran at low priority, whose wall time is left out")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()

    # Read every time -p output before the file is touched
    lines = ["| what | run | wall time | CPU time |", "|---|---|---|---|"]
    for what, run, path in arguments.entry:
        print(f"reading {path}", file=sys.stderr)
        found = times(path)
        wall = "not kept, because it ran at low priority beside other jobs" if what in arguments.niced \
            else minutes(found["real"])
        lines.append(f"| {what} | {run} | {wall} | {minutes(found['user'] + found['sys'])} |")
    unknown = set(arguments.niced) - {what for what, *_ in arguments.entry}
    if unknown:
        raise SystemExit(f"--niced names no entry: {', '.join(sorted(unknown))}")

    path = pathlib.Path(arguments.readme)
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path} has no benchmarks block")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(f"{head}{BEGIN}\n" + "\n".join(lines) + f"\n{END}{tail}")
    print(f"wrote the benchmarks block of {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
