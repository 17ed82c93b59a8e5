#!/usr/bin/env python3
"""Results table from a sign-off run's spec/values.csv."""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

BEGIN = "<!-- results: written by scripts/results.py from the run's spec/values.csv -->"
END = "<!-- end of results -->"


def load_config(path):
    """Rows of a configuration and of the files that it includes, in order."""
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    if "include" in config:
        included = config["include"]
        for name in included if isinstance(included, list) else [included]:
            rows += load_config(name)[1]
    rows += config.get("spec", [])
    name = config.get("name", path.stem)
    return name, rows


def pending_keys(path):
    keys = set()
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: row {record['row']} at {record['where']} has no number: {record['value']!r}")
            values.setdefault(record["row"], []).append((number, record["where"], record["unit"], record["netlist"]))
    return values


def figure(number):
    if number == 0:
        return "0"
    if abs(number) < 1e-3:
        return f"{number:.2g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(number)))))
    return f"{number:.{min(digits, 4)}f}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"≥ {row['min']:g}"
    elif "max" in row:
        text = f"≤ {row['max']:g}"
    else:
        return "none"
    return f"{text} {unit}".strip()


def within(row, number):
    return ("min" not in row or number >= row["min"]) and ("max" not in row or number <= row["max"])


def margin(row, number):
    """Distance of a figure inside its nearest limit, negative outside."""
    distances = []
    if "min" in row:
        distances.append(number - row["min"])
    if "max" in row:
        distances.append(row["max"] - number)
    return min(distances) if distances else 0.0


def statistic(row, samples):
    numbers = [number for number, *_ in samples]
    kind = row.get("statistic")
    if not kind:
        return None
    if len(samples) == 1 and "sample" in samples[0][1]:
        return numbers[0]
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / max(len(numbers) - 1, 1))
    if kind == "sigma":
        return sigma
    if kind == "mean":
        return mean
    if kind == "3sigma":
        return 3 * sigma
    if kind == "sigma/mean":
        return sigma / mean
    raise SystemExit(f"row {row['name']}: statistic {kind} is not known here")


def report_texts(values_path):
    """Each spec item's text from the run's report.json, which also names rows that gave no value."""
    path = values_path.parent.parent / "report.json"
    if not path.exists():
        return {}
    with open(path) as handle:
        report = json.load(handle)
    spec = report.get("checks", {}).get("spec", {})
    return {item["name"]: item["text"] for item in spec.get("items", [])}


def table(configs, values_dir, pending):
    lines = ["| Row | Limit | Result | From | Status |", "|---|---|---|---|---|"]
    for config in configs:
        name, rows = load_config(config)
        values_path = pathlib.Path(values_dir.format(name=name))
        values = read_values(values_path) if values_path.exists() else {}
        texts = report_texts(values_path)
        for row in rows:
            key = f"{name}:spec:{row['name']}"
            samples = values.get(row["name"], [])
            listed = key in pending
            if not samples:
                text = texts.get(row["name"], "no figure in this run").split("; see ")[0]
                result, source, state = text.replace("|", "/"), "", "not measured"
            else:
                source = origin(row, {netlist for *_, netlist in samples})
                summary = statistic(row, samples)
                if summary is not None:
                    if len(samples) == 1:
                        result = f"{figure(summary)} ({samples[0][1]})"
                    else:
                        result = f"{row['statistic']} {figure(summary)} over {len(samples)} runs"
                    state = "met" if within(row, summary) else "missed"
                else:
                    low = min(samples)
                    high = max(samples)
                    failing = [sample for sample in samples if not within(row, sample[0])]
                    worst = min(samples, key=lambda sample: margin(row, sample[0]))
                    span = figure(low[0]) if low[0] == high[0] else f"{figure(low[0])} to {figure(high[0])}"
                    result = f"{span} ({len(samples)} runs), worst {figure(worst[0])} at {worst[1]}"
                    state = "missed" if failing else "met"
            if "min" not in row and "max" not in row and samples:
                state = "recorded"
            elif row.get("stretch"):
                state = f"stretch, {state}"
            if listed:
                state = f"{state}, pending"
            lines.append(f"| {name}: {row['name']}, {row.get('about', '')} | {limit_text(row)} | {result} | {source} | {state} |")
    return "\n".join(lines)


def unmeasured_rows(log_path):
    """Rows that a signoff sim log reports as not measured, with its text."""
    found = []
    for line in pathlib.Path(log_path).read_text().splitlines():
        match = re.match(r"row (\S+), not measured: (.*)$", line)
        if match:
            found.append((match.group(1), re.sub(r"; see \S+$", "", match.group(2))))
    return found


def listing(configs, values_path, command, log_path=None):
    """Every figure of a run with its limit, as an RST table."""
    rows = {}
    for config in configs:
        rows.update({row["name"]: row for row in load_config(config)[1]})
    values = read_values(values_path)
    lines = [f".. Written by scripts/results.py --listing from the spec/values.csv of ``{command}``.", "",
             f"Made by ``{command}``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Where", "     - Value", "     - Limit", "     - Status"]
    for name, samples in values.items():
        row = rows.get(name)
        for number, where, unit, netlist in samples:
            state = ("met" if within(row, number) else "missed") if row else "no limit"
            limit = limit_text(row) if row else ""
            lines += [f"   * - {name}", f"     - {where}", f"     - {figure(number)} {unit}",
                      f"     - {limit}", f"     - {state} ({netlist})"]
    if log_path:
        missing = unmeasured_rows(log_path)
        lines += ["", "Rows without a value in that run:", ""]
        lines += [f"- {name}: {text}" for name, text in missing] or ["- none"]
    return "\n".join(lines)


def origin(row, netlists):
    """Where a row's figures come from, in the words of the documents' From column."""
    if row.get("figure", "").startswith("model.residual"):
        return "model against transistors"
    words = {"configured": "command bench"}
    return ", ".join(sorted(words.get(netlist, netlist) for netlist in netlists))


def corner_of(where):
    return where.split()[0].rstrip(",")


def corner_table(configs, values_dir, corners):
    """Every row's least, typical and greatest figure at each corner, as an RST table.

    The typical figure is the median of the runs without mismatch at that corner, or of all its
    runs where every run has a seed. A row with a statistic gives it as the typical figure.
    """
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Row"] + [f"     - {title}" for title in ("Corner", "Min", "Typ", "Max", "Unit", "Limit", "From")]
    for config in configs:
        name, rows = load_config(config)
        values_path = pathlib.Path(values_dir.format(name=name))
        values = read_values(values_path) if values_path.exists() else {}
        texts = report_texts(values_path)
        for row in rows:
            samples = values.get(row["name"], [])
            title = f"{row.get('about', row['name'])} ({name}: {row['name']})"
            if not samples:
                text = texts.get(row["name"], "no figure in this run").split("; see ")[0]
                lines += [f"   * - {title}", "     - ", "     - ", f"     - {text}", "     - ",
                          f"     - {row.get('unit', '')}", f"     - {limit_text(row)}", "     - no figure"]
                continue
            first = True
            for corner in corners:
                here = [sample for sample in samples if corner_of(sample[1]) == corner]
                if not here:
                    continue
                numbers = sorted(number for number, *_ in here)
                summary = statistic(row, here)
                if summary is not None:
                    low, typical, high = "", f"{row['statistic']} {figure(summary)}", ""
                else:
                    nominal = sorted(number for number, where, *_ in here if "sample" not in where) or numbers
                    middle = nominal[len(nominal) // 2] if len(nominal) % 2 else \
                        (nominal[len(nominal) // 2 - 1] + nominal[len(nominal) // 2]) / 2
                    low, typical, high = figure(numbers[0]), figure(middle), figure(numbers[-1])
                    if len(numbers) > 1:
                        typical += f" ({len(numbers)} runs)"
                sources = origin(row, {netlist for *_, netlist in here})
                lines += [f"   * - {title if first else ''}", f"     - {corner}", f"     - {low}", f"     - {typical}",
                          f"     - {high}", f"     - {row.get('unit', '')}", f"     - {limit_text(row)}",
                          f"     - {sources}"]
                first = False
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="sign-off configurations, in table order")
    parser.add_argument("--run", required=True, help="name of the run that made the values")
    parser.add_argument("--values", default="build/signoff/{name}/spec/values.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", help="rewrite the results block of this file in place")
    parser.add_argument("--listing", metavar="COMMAND",
                        help="list every figure of --values with its limit, for a run made by COMMAND")
    parser.add_argument("--log", help="signoff sim log whose rows without a value join the listing")
    parser.add_argument("--datasheet", help="rewrite the results block of this RST file with a table by corner")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    arguments = parser.parse_args()

    if arguments.datasheet:
        path = pathlib.Path(arguments.datasheet)
        text = path.read_text()
        begin, end = ".. results: written by scripts/results.py", ".. end of results"
        if begin not in text or end not in text:
            raise SystemExit(f"{path} has no results block to rewrite")
        head, rest = text.split(begin, 1)
        tail = rest.split(end, 1)[1]
        body = corner_table(arguments.configs, arguments.values, arguments.corners.split(","))
        path.write_text(f"{head}{begin} from the spec/values.csv of {arguments.run}\n\n"
                        f"Figures of {arguments.run}.\n\n{body}\n\n{end}{tail}")
        print(f"rewrote the results block of {path}", file=sys.stderr)
        return

    if arguments.listing:
        print(listing(arguments.configs, arguments.values, arguments.listing, arguments.log))
        return

    print(f"reading {len(arguments.configs)} configurations", file=sys.stderr)
    body = table(arguments.configs, arguments.values, pending_keys(arguments.pending))
    block = f"{BEGIN}\nFigures of {arguments.run}.\n\n{body}\n{END}"
    if not arguments.readme:
        print(block)
        return
    path = pathlib.Path(arguments.readme)
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path} has no results block to rewrite")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    path.write_text(head + block + tail)
    print(f"rewrote the results block of {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
