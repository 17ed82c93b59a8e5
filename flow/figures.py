"""Flow figures of the trim controller"""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def route_violations(route_log):
    # Take the count of the last detailed-routing iteration
    counts = re.findall(r"Number of violations = (\d+)\.?", read_text(route_log))
    if not counts:
        raise FigureError(f"{route_log}: no 'Number of violations' line from detailed routing")
    return int(counts[-1])


def antenna_violations(route_log):
    # Take the antenna check that follows detailed routing
    text = read_text(route_log)
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FigureError(f"{route_log}: no antenna check result")
    return int(nets[-1]) + int(pins[-1])


def drc_violations(lyrdb):
    # Count the global density and coverage rules apart, because they hold for the whole chip
    # after its own fill and not for a block.
    try:
        root = ElementTree.fromstring(read_text(lyrdb))
    except ElementTree.ParseError as error:
        raise FigureError(f"{lyrdb}: not a KLayout report database ({error})") from None
    categories = root.find("categories")
    if root.tag != "report-database" or categories is None:
        raise FigureError(f"{lyrdb}: not a KLayout report database")
    density = set()
    for category in categories.iter("category"):
        about = (category.findtext("description") or "").lower()
        if "density" in about or "coverage" in about:
            density.add(category.findtext("name", "").strip())
    local = chip = 0
    items = root.find("items")
    for item in [] if items is None else items.findall("item"):
        if item.findtext("category", "").strip().strip("'") in density:
            chip += 1
        else:
            local += 1
    return local, chip


def corner_figures(timing_log):
    # Read one corner's slack, area and cell count, each printed exactly once
    text = read_text(timing_log)
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "electrical_violations", "area_um2", "cells"):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FigureError(f"{timing_log}: expected one line '{name} = number', found {len(values)}")
        try:
            figures[name] = float(values[0])
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise FigureError(f"{timing_log}: '{name} = {values[0]}' is not a finite number")
    return figures


def latch_cells(liberty):
    # Name every Liberty cell that holds a latch group
    names = set()
    current = None
    for line in read_text(liberty).splitlines():
        cell = re.match(r"\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", line)
        if cell:
            current = cell.group(1)
        elif current and re.match(r"\s*latch\s*\(", line):
            names.add(current)
    if current is None:
        raise FigureError(f"{liberty}: no cell groups")
    return names


def read_module(json_path, module):
    try:
        design = json.loads(read_text(json_path))
        return design["modules"][module]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise FigureError(f"{json_path}: no module {module} in a yosys JSON netlist") from None


def port_signature(module):
    return {name: (port["direction"], len(port["bits"])) for name, port in module.get("ports", {}).items()}


def port_mismatches(rtl, netlist):
    # Count ports missing on either side or differing in direction or width
    rtl_ports = port_signature(rtl)
    net_ports = port_signature(netlist)
    if not rtl_ports:
        raise FigureError("the RTL module has no ports")
    names = set(rtl_ports) | set(net_ports)
    return sorted(name for name in names if rtl_ports.get(name) != net_ports.get(name))


def netlist_latches(netlist, latch_names):
    # Count mapped latch cells and any generic latch yosys left behind
    found = []
    for name, cell in netlist.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind in latch_names or re.search(r"dlatch|_DLATCH", kind, re.IGNORECASE):
            found.append(f"{name} ({kind})")
    return sorted(found)


def worst(figures, name, corners):
    values = {corner: figures[corner][name] for corner in corners}
    corner = min(values, key=values.get)
    return values[corner], corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--module", default="trim_ctrl")
    parser.add_argument("--rtl-json", required=True)
    parser.add_argument("--netlist-json", action="append", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--timing", action="append", required=True, metavar="CORNER=LOG")
    args = parser.parse_args(argv)

    try:
        corners = {}
        for entry in args.timing:
            corner, separator, path = entry.partition("=")
            if not separator or not corner or not path:
                raise FigureError(f"--timing {entry}: give CORNER=LOG")
            corners[corner] = corner_figures(path)

        rtl = read_module(args.rtl_json, args.module)
        latch_names = latch_cells(args.liberty)
        mismatches, latches = [], []
        for path in args.netlist_json:
            netlist = read_module(path, args.module)
            mismatches += [f"{name} in {path}" for name in port_mismatches(rtl, netlist)]
            latches += [f"{name} in {path}" for name in netlist_latches(netlist, latch_names)]

        routing = route_violations(args.route_log)
        antenna = antenna_violations(args.route_log)
        drc, density = drc_violations(args.drc_report)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for name in mismatches:
        print(f"port differs from the RTL: {name}")
    for name in latches:
        print(f"latch in the netlist: {name}")

    print(f"route_violations = {routing + antenna + drc}")
    print(f"detailed_route_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"drc_density_violations = {density}")
    for label in ("setup", "hold"):
        value, corner = worst(corners, f"{label}_slack_ns", corners)
        print(f"{label}_slack_ns = {value:.4f}")
        print(f"worst {label} slack at {corner}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    electrical = max(figures["electrical_violations"] for figures in corners.values())
    print(f"electrical_violations = {electrical:.0f}")
    first = next(iter(corners.values()))
    if any(figures["cells"] != first["cells"] for figures in corners.values()):
        print("flow figures: the corners' sessions count different cells", file=sys.stderr)
        return 1
    print(f"area_um2 = {first['area_um2']:.2f}")
    print(f"cells = {first['cells']:.0f}")
    print(f"latches = {len(latches)}")
    print(f"port_mismatches = {len(mismatches)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
