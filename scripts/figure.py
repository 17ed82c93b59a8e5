#!/usr/bin/env python3
"""One row's figure at one corner from a sign-off run's spec/values.csv."""

import argparse
import sys

import results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="sign-off configuration that holds the row")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("row")
    parser.add_argument("corner")
    arguments = parser.parse_args()

    rows = {row["name"]: row for row in results.load_config(arguments.config)[1]}
    if arguments.row not in rows:
        raise SystemExit(f"{arguments.config} has no row {arguments.row}")
    samples = [sample for sample in results.read_values(arguments.values).get(arguments.row, [])
               if results.corner_of(sample[1]) == arguments.corner]
    if not samples:
        raise SystemExit(f"{arguments.values} has no figure of {arguments.row} at {arguments.corner}")
    summary = results.statistic(rows[arguments.row], samples)
    if summary is None:
        if len(samples) != 1:
            raise SystemExit(f"{arguments.row} has {len(samples)} figures at {arguments.corner} and no statistic")
        summary = samples[0][0]
    print(f"{arguments.row} at {arguments.corner} from {arguments.values}: {summary:.6g}", file=sys.stderr)
    print(f"{summary:.6g}")


if __name__ == "__main__":
    main()
