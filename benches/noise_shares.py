#!/usr/bin/env python3
"""Noise shares of the charge amplifier's blocks and mechanisms."""

import argparse
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23

# Blocks by instance path, first match wins
BLOCKS = [
    ("input pair", r"xamp\.xota\.xm[12]$"),
    ("OTA other", r"xamp\.xota\."),
    ("servo sinks", r"xamp\.xservo\.xms[pn]$"),
    ("servo amplifier", r"xamp\.xservo\."),
    ("CMFB", r"xamp\.xcmfb\."),
    ("pseudo-resistors", r"xamp\.xrf[pn]\."),
    ("feedback and load capacitors", r"xamp\.xc[fl][pn]\."),
    ("bridge capacitors", r"xfixture\.xcb[pn]\."),
    ("trim path", r"xfixture\.(xdac_|xbuffer_|xtrim\.|xcref|rref_line|vref_source)"),
    ("sampler", r"(xfixture\.(xcds\.|xload_cmp|ccmp_)|^sampling capacitors$)"),
    ("bias", r"xfixture\.(xbias\.|iref|rref$)"),
    ("bench sources", r"(xfixture\.rexc|rrst$|xfixture\.rexcb)"),
]

# Mechanisms by the suffix that the models give each part
MECHANISMS = [
    ("flicker", r"(flicker|1/f)"),
    ("gate-current shot", r"^(igs|igd)$"),
    ("junction shot", r"(^ib[sd]$|shot)"),
    ("thermal", r""),
]


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and values of an ASCII raw file, in file order, duplicate names kept."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        first = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ASCII raw file")
    numbers = []
    for line in lines[first:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise NoiseError(f"{path}: not a number: {line.strip()}")
    if points < 1 or len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    columns = [[numbers[point * count + index] for point in range(points)] for index in range(count)]
    return names, columns


def parts(names, columns):
    """Each noise source's spectrum, as (instance path, part, spectrum), and the total spectrum."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseError("the plot has no frequency or onoise_spectrum")
    frequency = columns[names.index("frequency")]
    total = columns[names.index("onoise_spectrum")]
    vectors = [(name[len("onoise_"):], column) for name, column in zip(names, columns)
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    keys = {key for key, column in vectors}
    sources = []
    for key, column in vectors:
        if any(other.startswith(key + "_") for other in keys):
            continue
        owners = [other for other in keys if key.startswith(other + "_")]
        device = max(owners, key=len) if owners else key
        part = key[len(device) + 1:]
        sources.append((instance_path(device), part, column))
    return frequency, total, sources


def instance_path(device):
    """xamp.xota.xm1 from n.xamp.xota.xm1.nsg13_lv_pmos, xfixture.rexc from r.xfixture.rexc."""
    words = device.split(".")
    if words[0] == "n" and len(words) > 2:
        words = words[1:-1]
    elif len(words[0]) == 1 and len(words) > 1:
        words = words[1:]
    return ".".join(words)


def classify(path, part):
    block = next((name for name, pattern in BLOCKS if re.search(pattern, path)), "other")
    mechanism = next(name for name, pattern in MECHANISMS if re.search(pattern, part))
    return block, mechanism


def spot_powers(frequency, total, sources):
    """Noise power of each source at the first point, and the total."""
    return [(path, part, column[0] ** 2) for path, part, column in sources], total[0] ** 2


def decision_powers(frequency, total, sources, period_half):
    """Noise power of each source through the two-sample transfer, trapezoid over frequency."""
    weights = [2 - 2 * math.cos(2 * math.pi * f * period_half) for f in frequency]

    def fold(column):
        weighted = [value ** 2 * weight for value, weight in zip(column, weights)]
        return sum(0.5 * (weighted[index] + weighted[index - 1]) * (frequency[index] - frequency[index - 1])
                   for index in range(1, len(frequency)))

    if len(frequency) < 2:
        raise NoiseError("the swept plot has fewer than two points")
    return [(path, part, fold(column)) for path, part, column in sources], fold(total)


def shares(powers, total):
    """Per cent of the total for each (block, mechanism); refuses parts that do not add up."""
    added = sum(power for path, part, power in powers)
    if total <= 0 or abs(added - total) > 0.01 * total:
        raise NoiseError(f"the parts add up to {added:.4g} against a total of {total:.4g}")
    table = {}
    for path, part, power in powers:
        key = classify(path, part)
        table[key] = table.get(key, 0) + 100 * power / added
    return table


def format_table(spot, decision, floor=0.01):
    """A table with one row per block and mechanism above the floor, largest decision share first."""
    keys = [key for key in set(spot) | set(decision) if max(spot.get(key, 0), decision.get(key, 0)) >= floor]
    keys.sort(key=lambda key: (-decision.get(key, 0), -spot.get(key, 0)))
    lines = ["noise share | block | mechanism | spot_pct | decision_pct"]
    for block, mechanism in keys:
        lines.append(f"noise share | {block} | {mechanism} | {spot.get((block, mechanism), 0):.2f}"
                     f" | {decision.get((block, mechanism), 0):.2f}")
    return "\n".join(lines)


def parse_table(text):
    """The table's rows as {(block, mechanism): (spot_pct, decision_pct)}."""
    rows = {}
    header = False
    for line in text.split("\n"):
        if not line.startswith("noise share |"):
            continue
        cells = [cell.strip() for cell in line.split("|")[1:]]
        if cells == ["block", "mechanism", "spot_pct", "decision_pct"]:
            header = True
            continue
        if len(cells) != 4:
            raise NoiseError(f"garbled share row: {line}")
        try:
            rows[(cells[0], cells[1])] = (float(cells[2]), float(cells[3]))
        except ValueError:
            raise NoiseError(f"garbled share row: {line}")
    if not header or not rows:
        raise NoiseError("no noise share table")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spot", help="ASCII raw file of the spot noise at 25 kHz")
    parser.add_argument("band", help="ASCII raw file of the swept noise")
    parser.add_argument("--period-half", type=float, default=17.5e-6, help="time between the two samples")
    parser.add_argument("--sample-cap", type=float, default=300e-15, help="sampling capacitor a side")
    parser.add_argument("--temp", type=float, help="temperature in C, SIGNOFF_TEMP if not given")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        temp = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("noise_shares: no temperature given and SIGNOFF_TEMP unset", file=sys.stderr)
        return 1
    try:
        print("noise_shares: reading the spot and swept noise", file=sys.stderr)
        spot_powers_, spot_total = spot_powers(*parts(*read_raw(os.path.join(folder, args.spot))))
        spot = shares(spot_powers_, spot_total)

        frequency, total, sources = parts(*read_raw(os.path.join(folder, args.band)))
        band_powers, band_total = decision_powers(frequency, total, sources, args.period_half)
        sampling = 2 * BOLTZMANN * (273.15 + temp) / args.sample_cap
        decision = shares(band_powers + [("sampling capacitors", "kT/C", sampling)], band_total + sampling)
        print(format_table(spot, decision))
    except NoiseError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
