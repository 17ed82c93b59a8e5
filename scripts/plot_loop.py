#!/usr/bin/env python3
"""Loop gain and phase of the charge amplifier."""

import argparse
import pathlib


def read_loop(path):
    """Frequency, magnitude in dB and phase in degrees from a wrdata file with vector names."""
    lines = pathlib.Path(path).read_text().split("\n")
    header = lines[0].split()
    if header[:3] != ["frequency", "magnitude", "phase"]:
        raise SystemExit(f"{path}: expected columns frequency magnitude phase, found {header}")
    columns = [[], [], []]
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise SystemExit(f"{path}: unparsed line {line.strip()!r}")
        for column, word in zip(columns, words):
            column.append(float(word))
    if len(columns[0]) < 2:
        raise SystemExit(f"{path}: fewer than two points")
    return columns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="loop_gain.txt of a loop_cv run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="the run that made the data")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"reading {arguments.data}")
    frequency, magnitude, phase = read_loop(arguments.data)

    # Draw magnitude above phase on one frequency axis
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    upper.semilogx(frequency, magnitude, color="black")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(arguments.title, fontsize=8)
    upper.grid(True, linewidth=0.3)
    lower.semilogx(frequency, phase, color="black")
    lower.set_ylabel("phase (degrees)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}, {len(frequency)} points")


if __name__ == "__main__":
    main()
