#!/usr/bin/env python3
"""CPU time of the ngspice run that calls this script (`shell python3 $ROOT/benches/cpu_time.py`).

ngspice's own rusage counts wall time only, so this reads the user and system time of the nearest
ngspice process among this script's ancestors from /proc, and prints them on a line without '=',
which sign-off takes for no figure. scripts/benchmarks.py reads that line.
"""

import os
import sys

PREFIX = "CPU time of this ngspice run:"


class CpuTimeError(Exception):
    pass


def stat_fields(text):
    """(pid, command, parent pid, user ticks, system ticks) of a /proc/PID/stat line.

    The command sits in parentheses and may itself hold spaces and parentheses, so the fields after
    it are counted from the last closing parenthesis.
    """
    try:
        opening, closing = text.index("("), text.rindex(")")
        pid = int(text[:opening])
        rest = text[closing + 1:].split()
        # After the command: state, parent pid, ... user time is field 14 and system time field 15
        return pid, text[opening + 1:closing], int(rest[1]), int(rest[11]), int(rest[12])
    except (ValueError, IndexError):
        raise CpuTimeError(f"not a /proc stat line: {text[:80]!r}")


def ngspice_times(start, read, name="ngspice", hops=16):
    """User and system ticks of the nearest process called name, from start upwards."""
    pid = start
    for _ in range(hops):
        if pid <= 1:
            break
        _, command, parent, user, system = stat_fields(read(pid))
        if command == name:
            return user, system
        pid = parent
    raise CpuTimeError(f"no {name} process among the ancestors of process {start}")


def read_stat(pid):
    try:
        with open(f"/proc/{pid}/stat") as handle:
            return handle.read()
    except OSError as error:
        raise CpuTimeError(f"cannot read the state of process {pid}: {error}")


def main():
    try:
        user, system = ngspice_times(os.getppid(), read_stat)
    except CpuTimeError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    hertz = os.sysconf("SC_CLK_TCK")
    print(f"{PREFIX} {user / hertz:.2f} s user, {system / hertz:.2f} s system", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
