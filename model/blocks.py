#!/usr/bin/env python3
"""Frame schedule, code sources and figures of the channel block run (benches/model_blocks.sp)."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import step_measure  # noqa: E402

SENSITIVITY_AF_PER_G = 200.0
GAIN_G = 25.0
COARSE_STEP_AF = 36800.0 / 32
FINE_STEP_AF = 2300.0 / 32
CODES = 32

# Frames follow the calibration's schedule, so that each code's plate charge is read as a decision
# sees it: codes change and the Cf reset closes at R12, the reset opens at R13, and the high
# sample is taken at R4.
FIRST_RISE = 41.25e-6
FRAME = 40e-6
RESET_CLOSE = -8.75e-6
RESET_OPEN = -6.25e-6
CODE_CHANGE = -8.75e-6
BEFORE = -0.25e-6
DROOP_EARLY = 9.0e-6
DROOP_LATE = 19.5e-6
SAMPLE = 11.25e-6
EDGE = 5e-9


class BlocksError(Exception):
    pass


def against(kind, code):
    """Acceleration in g set against a code's nominal trim, so that the output stays within its swing."""
    if kind == "coarse":
        return -code * COARSE_STEP_AF / SENSITIVITY_AF_PER_G
    if kind == "fine":
        return -code * FINE_STEP_AF / SENSITIVITY_AF_PER_G
    if kind == "half":
        return -0.5 * FINE_STEP_AF / SENSITIVITY_AF_PER_G
    return 0.0


def timed(plan):
    """Frames of a plan of (kind, code, acceleration), one a period from the first rise."""
    frames = []
    rise = FIRST_RISE
    for kind, code, acceleration in plan:
        frames.append((kind, code, acceleration, rise, FRAME))
        rise += FRAME
    return frames


def schedule():
    """Frames of the model's block run in order: (kind, code, acceleration in g, rise time, length)."""
    plan = [("droop", 0, GAIN_G), ("gain", 0, GAIN_G), ("zero", 0, 0.0)]
    plan += [("coarse", code, against("coarse", code)) for code in range(1, CODES)]
    plan.append(("half", 0, against("half", 0)))
    plan += [("fine", code, against("fine", code)) for code in range(1, CODES)]
    plan.append(("gain", 0, GAIN_G))
    return timed(plan)


def fine_step_schedule():
    """Frames of the short fine-step run: a gain frame on each side of fine code 31 and the half step."""
    return timed([("gain", 0, GAIN_G), ("fine", CODES - 1, against("fine", CODES - 1)),
                  ("half", 0, against("half", 0)), ("gain", 0, GAIN_G)])


def stop_time(frames):
    kind, code, acceleration, rise, length = frames[-1]
    return rise + length


def pwl(name, node, points, high="{vdd}", low="0", edge=EDGE, resistance=100, invert=False):
    """A PWL source through its source resistance, from (time, 0 or 1) steps."""
    def level(value):
        return high if bool(value) != invert else low

    state = 0
    text = [f"0 {level(0)}"]
    for when, new in points:
        if new == state:
            continue
        text.append(f"{when:.9g} {level(state)} {when + edge:.9g} {level(new)}")
        state = new
    lines = [f"v{name} {name}_source 0 pwl(" + text[0]]
    lines += [f"+ {pair}" for pair in text[1:]]
    lines[-1] += ")"
    lines.append(f"r{name} {name}_source {node} {resistance}")
    return lines


def sources(frames):
    """SPICE lines of mod, excb, amp_rst, the codes, the plate enables and the acceleration."""
    mod, amp_rst, acceleration = [], [], []
    bits = {f"{range_name}{bit}": [] for range_name in ("coarse", "fine") for bit in range(5)}
    select = {"sel_cp": [], "sel_fp": [], "half": []}

    # A buffer woken from code 0 settles slowly, so each range takes the code of its first frame at
    # the first code change and holds it, plates disabled, until its own frames come.
    coarse, fine, half = 1, 0, 1
    first = next((frame for frame in frames if frame[0] in ("fine", "half")), None)
    if first and first[0] == "fine":
        fine, half = first[1], 0
    for kind, code, accel, rise, length in frames:
        change = rise + CODE_CHANGE
        mod += [(rise, 1), (rise + length / 2, 0)]
        amp_rst += [(rise + RESET_CLOSE, 1), (rise + RESET_OPEN, 0)]
        acceleration.append((change, accel))
        if kind == "coarse":
            coarse = code
        elif kind == "fine":
            fine, half = code, 0
        elif kind == "half":
            fine, half = 0, 1
        for bit in range(5):
            bits[f"coarse{bit}"].append((change, (coarse >> bit) & 1))
            bits[f"fine{bit}"].append((change, (fine >> bit) & 1))
        select["half"].append((change, half))
        select["sel_cp"].append((change, int(kind == "coarse")))
        select["sel_fp"].append((change, int(kind in ("fine", "half"))))

    lines = ["* Code schedule of the block run, written by model/blocks.py"]
    lines += pwl("mod", "mod", mod)
    lines += pwl("exc", "rotor", mod, high="{vexc}", edge=20e-9, resistance="1k")
    lines += pwl("excb", "excb", mod, high="{vexc}", edge=20e-9, resistance="1k", invert=True)
    lines += pwl("amp_rst", "amp_rst", amp_rst)
    for name, points in list(bits.items()) + list(select.items()):
        lines += pwl(name, name, points)
    lines.append("vacc acc 0 pwl(0 0")
    level = 0.0
    for when, new in acceleration:
        if new != level:
            lines.append(f"+ {when:.9g} {level:.9g} {when + 1e-6:.9g} {new:.9g}")
            level = new
    lines[-1] += ")"
    lines.append(f".param stop_at={stop_time(frames):.9g}")
    return lines


def measure(table, frames, vref):
    """Gain, droop, output common mode and the plate charge of every code, as figures."""
    times = step_measure.column(table, "time")
    outp = step_measure.column(table, "v(outp)")
    outn = step_measure.column(table, "v(outn)")
    difference = [n - p for n, p in zip(outn, outp)]

    def at(when):
        return step_measure.value_at(times, difference, when)

    figures = {"vref": vref}
    kind, code, accel, rise, length = frames[0]
    if kind != "droop":
        raise BlocksError("the first frame must be the droop frame")
    before = at(rise + BEFORE)
    early = at(rise + DROOP_EARLY) - before
    late = at(rise + DROOP_LATE) - before
    if early <= 0 or late <= 0:
        raise BlocksError(f"the gain frame's step is not positive ({early:.4g} V, {late:.4g} V)")
    droop_rate = math.log(early / late) / (DROOP_LATE - DROOP_EARLY)
    step = at(rise + SAMPLE) - before
    gain = step * math.exp(droop_rate * SAMPLE) / (accel * SENSITIVITY_AF_PER_G)
    figures["gain_uv_af"] = gain * 1e6
    figures["droop_rate"] = droop_rate
    if droop_rate > 0:
        figures["rf_cf_ms"] = 1e3 / droop_rate
    figures["output_cm"] = (step_measure.value_at(times, outp, rise + BEFORE)
                            + step_measure.value_at(times, outn, rise + BEFORE)) / 2

    figures["coarse_trim_af_0"] = 0.0
    figures["fine_trim_af_0"] = 0.0
    figures.update(code_trims(at, frames[1:]))
    if "input_offset_af" not in figures:
        raise BlocksError("no frame with every plate at vss")
    for name in ("coarse", "fine"):
        for code in range(CODES):
            if f"{name}_trim_af_{code}" not in figures:
                raise BlocksError(f"no frame for {name} code {code}")
    figures["coarse_step_af"] = figures["coarse_trim_af_31"] / 31
    figures["fine_step_af"] = figures["fine_trim_af_31"] / 31
    figures["fine_span_coarse_steps"] = (figures["fine_trim_af_31"] + figures["half_trim_af"]) / figures["coarse_step_af"]
    worst = 0.0
    for code in range(1, CODES):
        ideal = code * figures["fine_step_af"]
        worst = max(worst, abs(figures[f"fine_trim_af_{code}"] - ideal))
    figures["fine_inl_af"] = worst
    return figures


def code_trims(at, frames):
    """Trim of each code frame from its step over that of the gain frames at the same sample time,
    plus the acceleration set against it; at gives outn - outp at a time."""
    steps = []
    for kind, code, accel, rise, length in frames:
        steps.append((kind, code, accel, at(rise + SAMPLE) - at(rise + BEFORE)))
    gain_steps = [(step, accel) for kind, code, accel, step in steps if kind == "gain"]
    if not gain_steps:
        raise BlocksError("no gain frame among the code frames")
    frame_gain = sum(step / (accel * SENSITIVITY_AF_PER_G) for step, accel in gain_steps) / len(gain_steps)
    if frame_gain <= 0:
        raise BlocksError("the gain frames' step is not positive")
    trims = {}
    for kind, code, accel, step in steps:
        trim = step / frame_gain - accel * SENSITIVITY_AF_PER_G
        if kind in ("coarse", "fine"):
            trims[f"{kind}_trim_af_{code}"] = trim
        elif kind == "half":
            trims["half_trim_af"] = trim
        elif kind == "zero":
            trims["input_offset_af"] = trim
    return trims


def measure_fine_step(table, frames):
    """Fine step of the short run: the trim of fine code 31 over 31, and the half step's trim."""
    times = step_measure.column(table, "time")
    difference = [n - p for n, p in zip(step_measure.column(table, "v(outn)"), step_measure.column(table, "v(outp)"))]
    trims = code_trims(lambda when: step_measure.value_at(times, difference, when), frames)
    last = f"fine_trim_af_{CODES - 1}"
    for name in (last, "half_trim_af"):
        if name not in trims:
            raise BlocksError(f"the short run has no frame for {name}")
    return {last: trims[last], "half_trim_af": trims["half_trim_af"], "fine_step_af": trims[last] / (CODES - 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="action", required=True)
    write = sub.add_parser("sources", help="write the code sources for the deck")
    write.add_argument("output")
    read = sub.add_parser("measure", help="print the figures of a finished run")
    read.add_argument("table")
    read.add_argument("--vref", type=float, default=0.5)
    args = parser.parse_args(argv)
    frames = schedule()
    if args.action == "sources":
        with open(args.output, "w") as handle:
            handle.write("\n".join(sources(frames)) + "\n")
        print(f"wrote {len(frames)} frames to {args.output}", file=sys.stderr)
        return 0
    try:
        figures = measure(step_measure.read_table(args.table), frames, args.vref)
    except (BlocksError, step_measure.MeasureError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
