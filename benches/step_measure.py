#!/usr/bin/env python3
"""Step, gain and residual of the charge amplifier from a whole-channel run."""

import argparse
import math
import os
import sys

PERIOD = 40e-6
SENSITIVITY_AF_PER_G = 200.0
# Sample points from the rising excitation edge, the sampler's own: high at R4, low at R11
HIGH = 11.25e-6
LOW = 28.75e-6
# The first two frames after done are skipped before the residual is read
AFTER_DONE = 2 * PERIOD


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns by name from an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(words)}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"column {name} is missing")


def value_at(times, values, when):
    """Linear interpolation; a time outside the record is an error."""
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"sample at {when * 1e6:.2f} us lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, rising=True):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def frame_steps(times, difference, rises, start, stop):
    """V_hi - V_lo of every frame that rises at or after start and takes its low sample by stop."""
    steps = []
    for rise in rises:
        if rise >= start and rise + LOW <= stop:
            high = value_at(times, difference, rise + HIGH)
            low = value_at(times, difference, rise + LOW)
            steps.append(high - low)
    return steps


def mean(values):
    return sum(values) / len(values)


def enable_rise(table):
    """First rise of en through half the final supply."""
    times = column(table, "time")
    rises = crossings(times, column(table, "v(en)"), column(table, "v(vdd)")[-1] / 2)
    if not rises:
        raise MeasureError("en never rose")
    return rises[0]


def measure(table, enable_time=None, settle=PERIOD):
    times = column(table, "time")
    if enable_time == "record":
        enable_time = enable_rise(table)
    difference = [n - p for n, p in zip(column(table, "v(outn)"), column(table, "v(outp)"))]
    supply = column(table, "v(vdd)")
    half_supply = supply[-1] / 2
    rises = crossings(times, column(table, "v(mod)"), half_supply)
    acceleration = column(table, "v(acc)")
    if len(rises) < 3:
        raise MeasureError("fewer than three rising excitation edges in the record")

    figures = {}
    start = times[0]
    if enable_time is not None:
        done_rises = crossings(times, column(table, "v(done)"), half_supply)
        if not done_rises:
            raise MeasureError("done never rose")
        figures["done_periods"] = (done_rises[0] - enable_time) / PERIOD
        start = done_rises[0]

    # Group frames by the acceleration they saw, once settled after each change. In a calibration the
    # acceleration changes in a low phase of mod, where the rotor sits at 0 V and moves no charge, so
    # the first frame after the change is wholly at the new acceleration and needs no settling; a
    # change in a high phase would split a frame, and is an error.
    changes = [t for t, a, b in zip(times[1:], acceleration, acceleration[1:]) if abs(b - a) > 1e-3]
    mod = column(table, "v(mod)")
    levels = {}
    edges = [start] + sorted(set(round(t, 9) for t in changes if t > start)) + [times[-1]]
    for begin, end in zip(edges, edges[1:]):
        wait = settle
        if enable_time is not None and begin == start:
            wait = AFTER_DONE
        elif enable_time is not None:
            if value_at(times, mod, begin) > half_supply:
                raise MeasureError(f"the acceleration changed at {begin * 1e6:.2f} us, in a high phase of mod")
            wait = 0.0
        steps = frame_steps(times, difference, rises, begin + wait, end)
        if steps:
            level = round(value_at(times, acceleration, (begin + end) / 2), 3)
            levels.setdefault(level, []).extend(steps)
    if len(levels) < 2:
        raise MeasureError(f"need settled frames at two accelerations, found {sorted(levels)}")

    low_level, high_level = min(levels), max(levels)
    gain = (mean(levels[high_level]) - mean(levels[low_level])) / ((high_level - low_level) * SENSITIVITY_AF_PER_G)
    if not math.isfinite(gain) or gain == 0:
        raise MeasureError("gain is zero")
    figures["gain_uv_af"] = gain * 1e6
    if 0.0 in levels:
        figures["residual_af"] = mean(levels[0.0]) / gain
        figures["residual_frames"] = len(levels[0.0])

    # Average supply power over whole frames at rest, after done
    if enable_time is not None:
        rest = [r for r in rises if r > start + settle]
        if len(rest) < 2:
            raise MeasureError("no whole frame after done for the supply current")
        begin, end = rest[0], rest[-1]
        currents = {name: column(table, name) for name in ("i(vdd)", "i(vref)")}
        reference = column(table, "v(ibias)")
        vref = column(table, "v(vref)")
        drawn = 0.0
        charge = 0.0
        for index in range(1, len(times)):
            width = min(times[index], end) - max(times[index - 1], begin)
            if width <= 0:
                continue
            pair = (index - 1, index)
            supply_current = -sum(currents["i(vdd)"][i] for i in pair) / 2
            reference_current = -sum(currents["i(vref)"][i] for i in pair) / 2
            power = (supply_current * sum(supply[i] for i in pair) / 2
                     + reference_current * sum(vref[i] for i in pair) / 2
                     + 1e-6 * sum(reference[i] for i in pair) / 2)
            drawn += power * width
            charge += (supply_current + reference_current + 1e-6) * width
        figures["power_uw"] = drawn / (end - begin) * 1e6
        figures["supply_ua"] = charge / (end - begin) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file of the run")
    parser.add_argument("--enable", help="time at which en rises, for a calibration run, or 'record' to take it from v(en)")
    args = parser.parse_args(argv)
    # A run under signoff leaves its files in its own folder
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(args.table):
        args.table = os.path.join(folder, args.table)
    print(f"reading {args.table}", file=sys.stderr)
    try:
        enable = args.enable
        if enable not in (None, "record"):
            enable = float(enable)
        figures = measure(read_table(args.table), enable)
    except MeasureError as error:
        print(f"step_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
