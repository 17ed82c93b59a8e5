#!/usr/bin/env python3
"""Live operating point of a small-signal bench, from a power-up of its closed loop."""

import argparse
import os
import re
import subprocess
import sys

OPTIONS = ".option abstol=1e-16 gmin=1e-18 gminsteps=0 srcsteps=0 itl1=2000"


class LiveOpError(Exception):
    pass


def split_control(text):
    """The deck without its control block, and the lines of that block."""
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, flags=re.M | re.S | re.I)
    if not match:
        raise LiveOpError("the deck has no control block")
    circuit = text[:match.start()] + text[match.end():]
    circuit = re.sub(r"^\.end\s*$", "", circuit, flags=re.M | re.I)
    return circuit, match.group(1).strip("\n").splitlines()


def element_line(circuit, name):
    pattern = re.compile(rf"^{re.escape(name)}\s+(\S+)\s+(\S+)\s", flags=re.M | re.I)
    match = pattern.search(circuit)
    if not match:
        raise LiveOpError(f"element {name} is not in the deck")
    return match


def closed_loop(circuit, close, remove, supply, stop):
    """The circuit with its loop breaks shorted and its supply ramped, for a power-up transient."""
    for name in close:
        match = element_line(circuit, name)
        line_end = circuit.index("\n", match.start())
        circuit = circuit[:match.start()] + f"rclosed_{name} {match.group(1)} {match.group(2)} 1" + circuit[line_end:]
    for name in remove:
        match = element_line(circuit, name)
        line_end = circuit.index("\n", match.start())
        circuit = circuit[:match.start()] + f"* {name} left out of the power-up" + circuit[line_end:]
    pattern = re.compile(rf"^({re.escape(supply)}\s+\S+\s+\S+)\s+\{{vdd\}}\s*$", flags=re.M | re.I)
    if not pattern.search(circuit):
        raise LiveOpError(f"supply {supply} is not a plain {{vdd}} source")
    circuit = pattern.sub(r"\1 pwl(0 0 10u {vdd})", circuit, count=1)
    return circuit + f"""
.option method=gear reltol=1e-4 abstol=1e-14
.tran 0.2u {stop} {stop * 0.999:g} 2u uic
.control
run
set wr_vecnames
set wr_singlescale
wrdata live_state.txt all
.endc
.end
"""


def operating_options(reltol=None):
    """Newton from the nodesets alone: tight tolerances, no gmin or source stepping."""
    if reltol is None:
        return OPTIONS
    if not 0 < reltol < 1:
        raise LiveOpError(f"reltol {reltol} is not between 0 and 1")
    return f"{OPTIONS} reltol={reltol:g}"


def nodesets(path):
    """A .nodeset line for every node voltage at the last point of a wrdata file."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            last = None
            for line in handle:
                if line.strip():
                    last = line
    except OSError as error:
        raise LiveOpError(f"cannot read {path}: {error}")
    if not names or last is None:
        raise LiveOpError(f"{path} holds no data")
    values = last.split()
    if len(values) != len(names):
        raise LiveOpError(f"{path}: {len(values)} values for {len(names)} columns")
    lines = []
    for name, value in zip(names, values):
        if name == "time" or "#" in name:
            continue
        try:
            number = float(value)
        except ValueError:
            raise LiveOpError(f"{path}: {name} is not a number: {value}")
        lines.append(f".nodeset v({name})={number:.12g}")
    if not lines:
        raise LiveOpError(f"{path} holds no node voltage")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the run's deck")
    parser.add_argument("--close", action="append", default=[], help="loop break to short for the power-up")
    parser.add_argument("--remove", action="append", default=[], help="element to leave out of the power-up")
    parser.add_argument("--supply", default="vdd", help="DC supply source to ramp")
    # 1 ms is about five times the longest power-on settling of the nominal corners (row startup).
    # The outputs' difference still wanders with Rf's leakage there, as it does at 3 ms, and Newton
    # from the nodesets of 1 ms converged at tt and fast_hot in every small-signal bench (design notes,
    # CPU time of the sign-off).
    parser.add_argument("--stop", type=float, default=1e-3, help="length of the power-up in seconds")
    parser.add_argument("--reltol", type=float, help="relative tolerance of the operating point that the deck solves next")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        with open(args.deck) as handle:
            text = handle.read()
        circuit = split_control(text)[0]
        for stale in ("live.sp", "live_state.txt"):
            if os.path.exists(stale):
                os.remove(stale)

        print(f"live_op: powering up {args.deck} with its loop closed", file=sys.stderr)
        with open("live_powerup.sp", "w") as handle:
            handle.write(closed_loop(circuit, args.close, args.remove, args.supply, args.stop))
        result = subprocess.run([args.ngspice, "-b", "live_powerup.sp"], capture_output=True, text=True)
        with open("live_powerup.log", "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or not os.path.exists("live_state.txt"):
            raise LiveOpError("the power-up transient failed; see live_powerup.log")

        print("live_op: writing live.sp, the deck with the power-up's node voltages", file=sys.stderr)
        with open("live.sp", "w") as handle:
            handle.write(circuit.rstrip("\n") + "\n\n* Node voltages at the end of the power-up\n")
            handle.write("\n".join(nodesets("live_state.txt")) + "\n")
            handle.write(operating_options(args.reltol) + "\n.end\n")
    except LiveOpError as error:
        print(f"live_op: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
