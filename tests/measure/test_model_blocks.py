"""Tests of the model's block figures, parameter file and agreement figure."""

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import blocks  # noqa: E402
import model_bench  # noqa: E402
import step_measure  # noqa: E402
import write_params  # noqa: E402

GAIN = 26e-6
RATE = 500.0
COARSE = 1150.0
FINE = 72.0
HALF = 36.0
CM = 0.45
OFFSET = -4.0


def trim_of(kind, code):
    if kind == "coarse":
        return COARSE * code * (1 + 0.001 * code)
    if kind == "fine":
        return FINE * code
    if kind == "half":
        return HALF
    if kind == "zero":
        return OFFSET
    return 0.0


def synthetic(swap=False, sign=1.0, frames=None, fine_scale=1.0):
    """Outputs of an ideal channel through a block schedule: known gain, droop and trim per code."""
    frames = frames or blocks.schedule()
    rows = []
    stop = blocks.stop_time(frames)
    index = 0
    t = 0.0
    while t <= stop:
        difference = 0.0
        for kind, code, accel, rise, length in frames:
            if rise <= t < rise + length / 2:
                trim = trim_of(kind, code) * (fine_scale if kind in ("fine", "half") else 1.0)
                net = sign * trim + blocks.SENSITIVITY_AF_PER_G * accel
                difference = GAIN * net * math.exp(-RATE * (t - rise))
        outp, outn = CM - difference / 2, CM + difference / 2
        if swap:
            outp, outn = outn, outp
        rows.append((t, outp, outn))
        index += 1
        t = index * 0.25e-6
    return rows


def write_table(rows, path, garble=False):
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(mod)\n")
        for number, (t, outp, outn) in enumerate(rows):
            words = [f"{t:.12e}", f"{outp:.12e}", f"{outn:.12e}", "0"]
            if garble and number == 50:
                words[2] = "0.4.5"
            handle.write(" ".join(words) + "\n")


class BlocksTest(unittest.TestCase):
    def measure(self, rows, **options):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_blocks.txt")
            write_table(rows, path, **options)
            return blocks.measure(step_measure.read_table(path), blocks.schedule(), 0.5)

    def test_known_gain_droop_and_codes(self):
        print("block figures of an ideal channel with 26 uV/aF, 2 ms droop and known codes")
        figures = self.measure(synthetic())
        self.assertAlmostEqual(figures["gain_uv_af"], 26.0, delta=0.05)
        self.assertAlmostEqual(figures["droop_rate"], RATE, delta=5.0)
        self.assertAlmostEqual(figures["output_cm"], CM, delta=1e-6)
        for code in (1, 7, 16, 31):
            self.assertAlmostEqual(figures[f"coarse_trim_af_{code}"], trim_of("coarse", code), delta=2.0)
            self.assertAlmostEqual(figures[f"fine_trim_af_{code}"], trim_of("fine", code), delta=0.5)
        self.assertAlmostEqual(figures["half_trim_af"], HALF, delta=0.5)
        self.assertAlmostEqual(figures["input_offset_af"], OFFSET, delta=0.5)
        self.assertAlmostEqual(figures["fine_step_af"], FINE, delta=0.5)
        self.assertAlmostEqual(figures["fine_span_coarse_steps"], (31 * FINE + HALF) / (COARSE * 1.031), delta=0.01)

    def test_swapped_outputs_fail(self):
        print("outputs swapped: the gain frame's step is negative and must fail")
        with self.assertRaises(blocks.BlocksError):
            self.measure(synthetic(swap=True))

    def test_trim_on_wrong_sign_reads_negative(self):
        print("plate charge of the wrong sign reads as a negative trim")
        figures = self.measure(synthetic(sign=-1.0))
        self.assertLess(figures["coarse_trim_af_31"], -30000)

    def test_garbled_table_fails(self):
        print("garbled table must fail")
        with self.assertRaises(step_measure.MeasureError):
            self.measure(synthetic(), garble=True)

    def test_missing_table_fails(self):
        print("missing table must fail")
        with self.assertRaises(step_measure.MeasureError):
            step_measure.read_table("/nonexistent/model_blocks.txt")


class FineStepTest(unittest.TestCase):
    def measure(self, rows, frames, **options):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_blocks.txt")
            write_table(rows, path, **options)
            return blocks.measure_fine_step(step_measure.read_table(path), frames)

    def test_schedule(self):
        print("short schedule: 25 g, fine code 31, half step, 25 g, about 0.2 ms")
        frames = blocks.fine_step_schedule()
        self.assertEqual([(kind, code) for kind, code, *_ in frames], [("gain", 0), ("fine", 31), ("half", 0), ("gain", 0)])
        self.assertAlmostEqual(blocks.stop_time(frames), 201.25e-6, delta=1e-12)

    def test_sources_hold_fine_31_from_the_first_frame(self):
        print("the fine range takes code 31 at the first frame's code change, its plates enabled a frame later")
        lines = "\n".join(blocks.sources(blocks.fine_step_schedule()))
        first_change = blocks.FIRST_RISE + blocks.CODE_CHANGE
        fine4 = lines[lines.index("vfine4 "):lines.index("rfine4 ")]
        self.assertIn(f"{first_change:.9g} 0 {first_change + blocks.EDGE:.9g} {{vdd}}", fine4)
        enable = lines[lines.index("vsel_fp "):lines.index("rsel_fp ")]
        second_change = first_change + blocks.FRAME
        self.assertIn(f"{second_change:.9g} 0 {second_change + blocks.EDGE:.9g} {{vdd}}", enable)
        self.assertNotIn(f"{first_change:.9g} 0", enable)

    def test_known_fine_step(self):
        print("fine step of an ideal channel through the short schedule")
        frames = blocks.fine_step_schedule()
        figures = self.measure(synthetic(frames=frames), frames)
        self.assertAlmostEqual(figures["fine_trim_af_31"], 31 * FINE, delta=1.0)
        self.assertAlmostEqual(figures["half_trim_af"], HALF, delta=0.5)
        self.assertAlmostEqual(figures["fine_step_af"], FINE, delta=0.05)

    def test_doubled_fine_unit_doubles_the_step(self):
        print("a fine unit of twice the size reads twice the fine step, over the 80 aF limit")
        frames = blocks.fine_step_schedule()
        figures = self.measure(synthetic(frames=frames, fine_scale=2.0), frames)
        self.assertAlmostEqual(figures["fine_step_af"], 2 * FINE, delta=0.1)
        self.assertGreater(figures["fine_step_af"], 80)

    def test_swapped_outputs_fail(self):
        print("outputs swapped in the short run: the gain frames' step is negative and must fail")
        frames = blocks.fine_step_schedule()
        with self.assertRaises(blocks.BlocksError):
            self.measure(synthetic(swap=True, frames=frames), frames)

    def test_schedule_without_fine_31_fails(self):
        print("a schedule without fine code 31 must fail")
        frames = blocks.timed([("gain", 0, blocks.GAIN_G), ("half", 0, 0.0), ("gain", 0, blocks.GAIN_G)])
        with self.assertRaises(blocks.BlocksError):
            self.measure(synthetic(frames=frames), frames)


class ParamsTest(unittest.TestCase):
    def figures_text(self, drop=None, extra=""):
        lines = ["vref = 0.5", "gain_uv_af = 25", "droop_rate = 100", "output_cm = 0.45", "input_offset_af = 2",
                 "cds_gain = 0.92", "cds_offset_mv = 0.2", "offset_mv = -1.5", "half_trim_af = 36"]
        lines += [f"coarse_trim_af_{code} = {1150 * code}" for code in range(32)]
        lines += [f"fine_trim_af_{code} = {72 * code}" for code in range(32)]
        return "\n".join(line for line in lines if not line.startswith(f"{drop} ")) + "\n" + extra

    def params(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "figures.log")
            with open(path, "w") as handle:
                handle.write(text)
            return dict(write_params.parameters(write_params.read_figures([path])))

    def test_known_values(self):
        print("parameters from known figures: Cf from vref over the gain, SI units")
        params = self.params(self.figures_text())
        self.assertAlmostEqual(params["feedback_cap"], 0.5 / 25e12, delta=1e-18)
        self.assertAlmostEqual(params["comparator_offset"], -1.5e-3, delta=1e-9)
        self.assertAlmostEqual(params["sampler_offset"], 0.2e-3, delta=1e-9)
        self.assertAlmostEqual(params["coarse_trim_31"], 31 * 1150e-18, delta=1e-21)
        self.assertAlmostEqual(params["half_trim"], 36e-18, delta=1e-21)
        self.assertEqual(len(params), 7 + 64 + 1)
        self.assertNotIn("decision_noise", params)

    def test_decision_noise_when_measured(self):
        print("decision noise in F when the noise run gave one")
        params = self.params(self.figures_text(extra="decision_noise_af = 34.9\n"))
        self.assertAlmostEqual(params["decision_noise"], 34.9e-18, delta=1e-22)

    def test_noise_log_adds_decision_noise(self):
        print("--noise takes decision_noise_af from the noise bench's log; without it the file has none")
        with tempfile.TemporaryDirectory() as folder:
            figures, noise, output = (os.path.join(folder, name) for name in ("figures.log", "noise.log", "out"))
            with open(figures, "w") as handle:
                handle.write(self.figures_text())
            with open(noise, "w") as handle:
                handle.write("gain_uv_af = 25.3\ndecision_noise_af = 34.9\n")
            self.assertEqual(write_params.main([figures, "--noise", noise, "-o", output]), 0)
            with open(output) as handle:
                text = handle.read()
            self.assertIn("decision_noise 3.490000e-17", text)
            self.assertIn(f"Decision noise from {noise}", text)
            self.assertEqual(write_params.main([figures, "-o", output]), 0)
            with open(output) as handle:
                self.assertNotIn("decision_noise", handle.read())

    def test_noise_log_without_decision_noise_fails(self):
        print("a noise log without decision_noise_af must fail, not leave the noise out")
        with tempfile.TemporaryDirectory() as folder:
            figures, noise, output = (os.path.join(folder, name) for name in ("figures.log", "noise.log", "out"))
            with open(figures, "w") as handle:
                handle.write(self.figures_text())
            with open(noise, "w") as handle:
                handle.write("sum_error_mv = 36\n")
            self.assertEqual(write_params.main([figures, "--noise", noise, "-o", output]), 1)

    def test_missing_figure_fails(self):
        print("a missing figure must fail")
        with self.assertRaises(write_params.ParamsError):
            self.params(self.figures_text(drop="fine_trim_af_17"))

    def test_garbled_figure_fails(self):
        print("a garbled figure must fail")
        with self.assertRaises(write_params.ParamsError):
            self.params(self.figures_text(extra="cds_gain = 0.9x\n"))

    def test_conflicting_figure_fails(self):
        print("a figure printed twice with two values must fail")
        with self.assertRaises(write_params.ParamsError):
            self.params(self.figures_text(extra="cds_gain = 0.5\n"))

    def test_negative_gain_fails(self):
        print("a negative gain must fail")
        with self.assertRaises(write_params.ParamsError):
            self.params(self.figures_text().replace("gain_uv_af = 25", "gain_uv_af = -25"))


class AgreementTest(unittest.TestCase):
    def test_largest_difference_both_orders(self):
        print("agreement picks the largest difference and the model's largest residual, in both orders")
        model = {"-0.2": 10.0, "0": -50.0, "0.2": 30.0}
        transistors = {"-0.2": -20.0, "0": -40.0, "0.2": 35.0}
        self.assertEqual(model_bench.agreement(model, transistors), (30.0, -50.0))
        self.assertEqual(model_bench.agreement(transistors, model), (30.0, -40.0))

    def test_signed_worst(self):
        print("the model's residual keeps its sign")
        self.assertEqual(model_bench.agreement({"0": 60.0, "0.2": -20.0}, {"0": 0.0, "0.2": 0.0})[1], 60.0)
        self.assertEqual(model_bench.agreement({"0": -60.0, "0.2": 20.0}, {"0": 0.0, "0.2": 0.0})[1], -60.0)

    def test_different_imbalances_fail(self):
        print("runs over different imbalances must fail")
        with self.assertRaises(model_bench.BenchError):
            model_bench.agreement({"0": 1.0}, {"0.2": 1.0})

    def test_strobe_step(self):
        print("strobe step of the offset ramp: 0.125 mV at 10 mV, 12.5 uV at 1 mV")
        self.assertAlmostEqual(model_bench.strobe_step_mv(10.0), 0.125)
        self.assertAlmostEqual(model_bench.strobe_step_mv(1.0), 0.0125)

    def test_printed_missing_fails(self):
        print("a deck that printed no figure must fail")
        with self.assertRaises(model_bench.BenchError):
            model_bench.printed("gain = 1\n", "cds_gain", "test")
        self.assertEqual(model_bench.printed("cds_gain = 9.2e-01\n", "cds_gain", "test"), 0.92)


if __name__ == "__main__":
    unittest.main()
