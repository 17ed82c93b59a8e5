#!/usr/bin/env python3
"""Residual against imbalance from the model sweep, with the transistor calibrations of a signoff run."""

import argparse
import csv
import math
import os
import sys

TRANSISTOR_ROWS = ("trim_tt", "trim_small")
LIMIT_AF = 150.0
MISMATCH_LIMIT_AF = 500.0


class SweepError(Exception):
    pass


def read_sweep(path):
    """Rows of the sweep table; an unfinished case or a garbled line is an error."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise SweepError(f"{path} holds no cases")
    names = lines[0]
    for needed in ("imbalance", "residual_af", "offset_mv"):
        if needed not in names:
            raise SweepError(f"{path} has no column {needed}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SweepError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        row = dict(zip(names, words))
        try:
            values = {name: float(row[name]) for name in ("imbalance", "residual_af", "offset_mv")}
        except ValueError:
            raise SweepError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values.values()):
            raise SweepError(f"{path} line {number}: case {row.get('case', '?')} has no residual")
        rows.append(values)
    return rows


def read_transistors(path):
    """(imbalance, residual) of rows trim_tt and trim_small at tt without mismatch, once each."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}")
    points = {}
    for row in table:
        if row.get("row") not in TRANSISTOR_ROWS:
            continue
        words = (row.get("where") or "").split()
        if not words or words[0] != "tt" or any(word.startswith("sample") for word in words):
            continue
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if set(settings) != {"imbalance"}:
            continue
        try:
            points[float(settings["imbalance"])] = float(row["value"])
        except (KeyError, ValueError):
            raise SweepError(f"{path}: unreadable row {row}")
    if not points:
        raise SweepError(f"{path} has no rows {' or '.join(TRANSISTOR_ROWS)} at tt")
    return sorted(points.items())


def summary(rows):
    residuals = [row["residual_af"] for row in rows]
    count = len(residuals)
    mean = sum(residuals) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in residuals) / count)
    return {
        "cases": count,
        "worst_af": max(residuals, key=abs),
        "mean_af": mean,
        "sigma_af": sigma,
        "beyond_150_af": sum(abs(value) > LIMIT_AF for value in residuals),
        "beyond_500_af": sum(abs(value) > MISMATCH_LIMIT_AF for value in residuals),
    }


def exit_status(missing, optional):
    """Missing transistor points fail the sweep unless they were made optional."""
    return 0 if not missing or optional else 1


def plot(rows, points, missing, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.scatter([row["imbalance"] for row in rows], [row["residual_af"] for row in rows], s=1, alpha=0.25,
                 color="tab:blue", linewidths=0, rasterized=True,
                 label=f"model, {len(rows)} cases with noise and comparator offset")
    if points:
        axes.scatter([p[0] for p in points], [p[1] for p in points], s=28, marker="D", color="tab:red",
                     zorder=3, label="transistors, trim_tt and trim_small at tt")
    else:
        axes.plot([], [], " ", label=f"transistor points missing: {missing}")
    for limit, style, label in ((LIMIT_AF, "--", "trim limit"), (MISMATCH_LIMIT_AF, ":", "trim_mismatch limit")):
        axes.axhline(limit, color="gray", linestyle=style, linewidth=0.8, label=f"{label}, {limit:.0f} aF")
        axes.axhline(-limit, color="gray", linestyle=style, linewidth=0.8)
    axes.set_xlabel("imbalance")
    axes.set_ylabel("residual after calibration (aF)")
    axes.set_title(title, fontsize=9)
    legend = axes.legend(loc="upper right", fontsize=7, framealpha=0.9)
    # Show the faint sweep dots at a readable size in the legend
    dots = legend.legend_handles[0]
    dots.set_sizes([12])
    dots.set_alpha(1.0)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="table written by model/sweep_tb.sv")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--transistors", required=True, help="spec/values.csv of a signoff run")
    parser.add_argument("--optional-transistors", action="store_true",
                        help="draw without the transistor points when the file is missing, and pass")
    parser.add_argument("--title", default="Real-number model at tt: residual after calibration")
    args = parser.parse_args(argv)
    try:
        rows = read_sweep(args.sweep)
    except SweepError as error:
        print(f"plot_sweep: {error}", file=sys.stderr)
        return 1
    points, missing = [], None
    try:
        points = read_transistors(args.transistors)
    except SweepError as error:
        missing = args.transistors
        print(f"plot_sweep: {error}", file=sys.stderr)
    plot(rows, points, missing, args.output, args.title)
    print(f"wrote {args.output} ({os.path.getsize(args.output) // 1024} kB)")
    for name, value in summary(rows).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for imbalance, residual in points:
        print(f"transistors at imbalance {imbalance:+.4f}: {residual:.2f} aF")
    status = exit_status(missing, args.optional_transistors)
    if status:
        print("plot_sweep: the transistor points are missing", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
