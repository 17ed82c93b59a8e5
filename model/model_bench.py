#!/usr/bin/env python3
"""Block extraction of the channel, the real-number model's calibration and its agreement with the transistors."""

import argparse
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blocks  # noqa: E402
import step_measure  # noqa: E402
import write_params  # noqa: E402

IMBALANCES = ["-0.2", "0", "0.2"]
# Ramp of benches/offset.sp: +-span over ramp_time, strobed every 2.5 us
OFFSET_SPAN_MV = 10.0
OFFSET_RAMP_TIME = 400e-6
OFFSET_STROBE_PERIOD = 2.5e-6
NARROW_SPAN_MV = 1.0
VREF = 0.5
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
NGSPICE_FAILURE = re.compile(r"(\berror\b|aborted|timestep too small|singular matrix)", re.IGNORECASE)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


class BenchError(Exception):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")


def inline(text, folder, seen=()):
    """The deck with every include of a project file or of the run folder written out in place."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = os.path.expandvars(match.group(1))
        for base in (folder, ROOT):
            path = target if os.path.isabs(target) else os.path.join(base, target)
            if os.path.exists(path):
                break
        else:
            raise BenchError(f"included file {target} does not exist")
        if path.startswith(ROOT + os.sep) or path.startswith(folder + os.sep):
            if path in seen:
                raise BenchError(f"{target} includes itself")
            lines.append(f"* from {target}")
            lines.append(inline(read(path), folder, seen + (path,)))
        else:
            lines.append(f".include {path}")
    return "\n".join(lines).replace("$ROOT", ROOT)


def compose(deck, folder, name, params=None):
    """Header, netlist of the blocks, then the deck with its own .param lines overridden."""
    params = params or {}
    header = read(environment("SIGNOFF_HEADER"))
    netlist = read(environment("SIGNOFF_NETLIST"))
    body = []
    for line in read(os.path.join(ROOT, deck)).splitlines():
        match = PARAM.match(line)
        if match and match.group(1) in params:
            line = f".param {match.group(1)}={params[match.group(1)]}"
        body.append(line)
    title = body[0] if body and body[0].startswith("*") else f"* {name}"
    text = "\n".join([title, header, netlist, inline("\n".join(body[1:]), folder)]) + "\n"
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def ngspice(deck, folder, name, product):
    """Run one deck on one thread; a failure or a missing product stops the bench."""
    log = os.path.join(folder, f"{name}.log")
    started = time.time()
    progress(f"ngspice {name}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = read(log)
    failures = [line for line in text.splitlines() if NGSPICE_FAILURE.search(line)
                and "no error" not in line.lower()]
    if result.returncode != 0 or failures:
        tail = "\n".join((failures or text.splitlines())[-5:])
        raise BenchError(f"ngspice {name} failed (exit {result.returncode}):\n{tail}")
    if product and not os.path.exists(os.path.join(folder, product)):
        raise BenchError(f"ngspice {name} wrote no {product}")
    progress(f"ngspice {name} finished in {time.time() - started:.0f} s")
    return text


def printed(text, name, source):
    """The last value that a deck printed as 'name = number'."""
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not values:
        raise BenchError(f"{source} printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise BenchError(f"{source} printed {name} = {values[-1]}")


def comparator_offset(folder, vcmc):
    """Comparator offset at the sampler's common mode, refined on a narrow ramp where it fits."""
    # The ramp of benches/offset.sp moves 0.125 mV between strobes, about 5 aF at the sensor,
    # which is as much as the model must resolve near a tie, so a small offset is taken again
    # on a ramp ten times narrower.
    params = {"vcm": f"{vcmc:.6g}"}
    log = ngspice(compose("benches/offset.sp", folder, "offset", params), folder, "offset", None)
    offset = printed(log, "offset_mv", "the comparator run")
    span = OFFSET_SPAN_MV
    if abs(offset) < NARROW_SPAN_MV * 0.8:
        span = NARROW_SPAN_MV
        params["span"] = f"{span}m"
        log = ngspice(compose("benches/offset.sp", folder, "offset_narrow", params), folder, "offset_narrow", None)
        offset = printed(log, "offset_mv", "the narrow comparator run")

    # The deck reads the ramp at the first high decision, so the offset lies up to one strobe's
    # step below it: take the middle of that step.
    return offset - strobe_step_mv(span) / 2


def strobe_step_mv(span_mv):
    return 2 * span_mv * OFFSET_STROBE_PERIOD / OFFSET_RAMP_TIME


def block_run(folder, frames):
    """The channel through a schedule of frames (benches/model_blocks.sp); its table of outputs."""
    with open(os.path.join(folder, "model_codes.spice"), "w") as handle:
        handle.write("\n".join(blocks.sources(frames)) + "\n")
    deck = compose("benches/model_blocks.sp", folder, "model_blocks", {"vexc": VREF})
    ngspice(deck, folder, "model_blocks", "model_blocks.txt")
    try:
        return step_measure.read_table(os.path.join(folder, "model_blocks.txt"))
    except step_measure.MeasureError as error:
        raise BenchError(f"block run: {error}")


def fine_step(folder):
    """Fine step from the short block run: fine code 31 and the half step between two gain frames."""
    frames = blocks.fine_step_schedule()
    try:
        return blocks.measure_fine_step(block_run(folder, frames), frames)
    except (blocks.BlocksError, step_measure.MeasureError) as error:
        raise BenchError(f"block run: {error}")


def extract(folder):
    """Figures of the block runs, then the parameter file."""
    frames = blocks.schedule()
    try:
        figures = blocks.measure(block_run(folder, frames), frames, VREF)
    except (blocks.BlocksError, step_measure.MeasureError) as error:
        raise BenchError(f"block run: {error}")

    # The sampler's bench drifts its input by default, which would read as an offset
    log = ngspice(compose("benches/cds.sp", folder, "cds", {"drift": 0}), folder, "cds", None)
    figures["cds_gain"] = printed(log, "cds_gain", "the sampler run")
    figures["cds_offset_mv"] = printed(log, "cds_offset_mv", "the sampler run")
    figures["vcmc"] = printed(log, "vcmc_level", "the sampler run")
    figures["offset_mv"] = comparator_offset(folder, figures["vcmc"])

    # The bench's own model runs are noiseless, so it runs no noise deck and its parameter file has no
    # decision noise; write_params.py --noise adds the noise bench's figure of the same corner.
    path = os.path.join(folder, "model.params")
    try:
        params = write_params.parameters(figures)
    except write_params.ParamsError as error:
        raise BenchError(str(error))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    bench = os.path.basename(os.path.dirname(folder.rstrip(os.sep)))
    with open(path, "w") as handle:
        write_params.write(params, handle, [
            "Generated by model/write_params.py from the block runs of "
            f"`signoff sim signoff/wenlock.toml {bench} --corner {corner}`; do not edit.",
            f"Corner {corner}, seed {seed}. Units are SI: F, V, 1/s.",
            "No decision noise, so only noiseless runs (+noiseless) can use this file; "
            "write_params.py --noise adds it from the noise bench's log.",
        ])
    progress(f"wrote {path}")
    return figures, params, path


def model_residuals(folder, params_path):
    """The model's own residual at each imbalance, measured as calib measures the transistors."""
    binary = os.path.join(folder, "channel_tb.vvp")
    sources = [os.path.join(ROOT, "model", "wenlock_channel.sv"), os.path.join(ROOT, "model", "channel_tb.sv"),
               os.path.join(ROOT, "rtl", "trim_ctrl.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr[-2000:]}")
    residuals = {}
    for imbalance in IMBALANCES:
        table = os.path.join(folder, f"model_{imbalance}.txt")
        # The transistor run is noiseless, so the model is compared without its noise term
        result = subprocess.run(["vvp", "-n", binary, f"+params={params_path}", f"+imbalance={imbalance}",
                                 f"+table={table}", "+noiseless"], capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout:
            raise BenchError(f"model run at imbalance {imbalance} failed:\n{result.stdout[-2000:]}")
        try:
            figures = step_measure.measure(step_measure.read_table(table), "record")
        except step_measure.MeasureError as error:
            raise BenchError(f"model run at imbalance {imbalance}: {error}")
        if "residual_af" not in figures:
            raise BenchError(f"model run at imbalance {imbalance} gave no residual")
        residuals[imbalance] = figures["residual_af"]
        progress(f"model at imbalance {imbalance}: residual {figures['residual_af']:.2f} aF")
    return residuals


def transistor_residuals(folder):
    """One whole-channel calibration at each imbalance, one after the other."""
    residuals = {}
    for imbalance in IMBALANCES:
        name = f"calib_{imbalance}"
        deck = compose("benches/calib.sp", folder, name, {"imbalance": imbalance})
        text = read(deck).replace("wrdata calib.txt", f"wrdata {name}.txt")
        with open(deck, "w") as handle:
            handle.write(text)
        ngspice(deck, folder, name, f"{name}.txt")
        try:
            figures = step_measure.measure(step_measure.read_table(os.path.join(folder, f"{name}.txt")), "record")
        except step_measure.MeasureError as error:
            raise BenchError(f"calibration at imbalance {imbalance}: {error}")
        if "residual_af" not in figures:
            raise BenchError(f"calibration at imbalance {imbalance} gave no residual")
        residuals[imbalance] = figures["residual_af"]
        progress(f"transistors at imbalance {imbalance}: residual {figures['residual_af']:.2f} aF")
    return residuals


def agreement(model, transistors):
    """Largest absolute difference over the imbalances, and the model's residual of largest magnitude."""
    if set(model) != set(transistors) or not model:
        raise BenchError("the model and transistor runs cover different imbalances")
    error = max(abs(model[key] - transistors[key]) for key in model)
    worst = max(model.values(), key=abs)
    return error, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["full", "fine_step"],
                        help="full: block runs, parameter file, model and transistor calibrations; "
                        "fine_step: the short block run of fine code 31 and the half step")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        folder = environment("SIGNOFF_DIR")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(kit=os.path.join(environment("PDK_ROOT"), "ihp-sg13g2")))
        if args.action == "fine_step":
            for name, value in fine_step(folder).items():
                print(f"{name} = {value:.6g}")
        else:
            figures, params, params_path = extract(folder)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            for name, value in params:
                print(f"param_{name} = {value:.6e}")
            model = model_residuals(folder, params_path)
            transistors = transistor_residuals(folder)
            error, worst = agreement(model, transistors)
            for imbalance in IMBALANCES:
                label = imbalance.replace("-", "minus_").replace(".", "p")
                print(f"model_residual_af_{label} = {model[imbalance]:.6g}")
                print(f"transistor_residual_af_{label} = {transistors[imbalance]:.6g}")
            print(f"residual_error_af = {error:.6g}")
            print(f"residual_af = {worst:.6g}")
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    progress(f"finished in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
