#!/usr/bin/env python3
"""Plot of a whole-channel calibration: the output step of each frame and the done flag."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import step_measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="calib.txt of a calibration run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="Calibration at the typical corner")
    args = parser.parse_args()

    print(f"reading {args.table}")
    table = step_measure.read_table(args.table)
    times = step_measure.column(table, "time")
    difference = [n - p for n, p in zip(step_measure.column(table, "v(outn)"), step_measure.column(table, "v(outp)"))]
    rises = step_measure.crossings(times, step_measure.column(table, "v(mod)"), 0.6)
    done = step_measure.crossings(times, step_measure.column(table, "v(done)"), 0.6)

    # Step of each frame, V_hi - V_lo at R4 and R11
    frames, steps = [], []
    for rise in rises:
        found = step_measure.frame_steps(times, difference, [rise], times[0], times[-1])
        if found:
            frames.append(rise * 1e6)
            steps.append(found[0] * 1e3)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot([t * 1e6 for t in times], [d * 1e3 for d in difference], linewidth=0.6)
    upper.set_ylabel("outn - outp (mV)")
    upper.set_title(args.title, fontsize=10)
    # Show the last decisions; the untrimmed frames sit at the edge of the axis
    limit = 30
    clipped = [max(-limit, min(limit, step)) for step in steps]
    lower.plot(frames, clipped, "o-", markersize=3)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylim(-limit * 1.1, limit * 1.1)
    lower.set_ylabel("step (mV), clipped at 30")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        if done:
            axis.axvline(done[0] * 1e6, color="red", linewidth=0.8, linestyle="--")
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
