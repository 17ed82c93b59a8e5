"""Tests of the step, gain and residual measurement."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import step_measure  # noqa: E402

GAIN = 26e-6
ENABLE = 10e-6
DONE = 500e-6
# In a low phase of mod, as in the calibration deck
ACCEL_AT = 632e-6
# Level of each low phase after the falling edge, and the pedestal that the Cf reset's release
# leaves before the next rising edge; a reading that took its low sample there would move by
# about 100 aF
LOW_LEVEL = 0.002
PEDESTAL = 0.0045


def synthetic(residual_af=80.0, swap=False, done=True, accel=(0.0, 1.0), accel_at=ACCEL_AT):
    """Outputs of an ideal channel with the Cf reset in every frame: the residual step on a low level,
    the reset from R12 to R13, and a pedestal from R13 to the next rising edge."""
    rows = []
    steps = 3200
    for index in range(steps + 1):
        t = index * 0.25e-6
        phase = (t - 1.25e-6) % 40e-6
        high = 0 <= phase < 20e-6 and t >= 1.25e-6
        a = accel[0] if t < accel_at else accel[1]
        step = GAIN * (residual_af + 200.0 * a)
        if high:
            difference = LOW_LEVEL + step
        elif phase < 31.25e-6:
            difference = LOW_LEVEL
        elif phase < 33.75e-6:
            difference = 0.0
        else:
            difference = PEDESTAL
        outp, outn = 0.4 - difference / 2, 0.4 + difference / 2
        if swap:
            outp, outn = outn, outp
        rows.append({
            "time": t, "v(outp)": outp, "v(outn)": outn, "v(mod)": 1.2 if high else 0.0,
            "v(done)": 1.2 if done and t >= DONE else 0.0, "v(acc)": a, "v(vdd)": 1.2,
            "i(vdd)": -10e-6, "i(vref)": -4e-6, "v(vref)": 0.5, "v(ibias)": 0.6,
            "v(en)": 1.2 if t >= ENABLE else 0.0,
        })
    return rows


def write(rows, path, garble=False, drop=None):
    names = [name for name in rows[0] if name != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for number, row in enumerate(rows):
            words = [f"{row[name]:.12e}" for name in names]
            if garble and number == 100:
                words[1] = "1.2.3"
            handle.write(" ".join(words) + "\n")


class StepMeasureTest(unittest.TestCase):
    def run_on(self, rows, **options):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            write(rows, path, **options)
            return step_measure.measure(step_measure.read_table(path), ENABLE)

    def test_known_residual_and_gain(self):
        print("known residual of 80 aF, read at R4 and R11 past the reset's pedestal")
        figures = self.run_on(synthetic(80.0))
        self.assertAlmostEqual(figures["gain_uv_af"], 26.0, delta=0.05)
        self.assertAlmostEqual(figures["residual_af"], 80.0, delta=0.5)
        self.assertAlmostEqual(figures["done_periods"], (DONE - ENABLE) / 40e-6, delta=0.01)

    def test_negative_residual_keeps_its_sign(self):
        print("negative residual")
        figures = self.run_on(synthetic(-120.0))
        self.assertAlmostEqual(figures["residual_af"], -120.0, delta=0.5)

    def test_swapped_outputs_give_negative_gain(self):
        print("swapped outputs")
        figures = self.run_on(synthetic(80.0, swap=True))
        self.assertAlmostEqual(figures["gain_uv_af"], -26.0, delta=0.05)

    def test_first_two_frames_after_done_are_skipped(self):
        print("a residual that still moves in the first two frames after done is not read")
        rows = synthetic(80.0)
        for row in rows:
            if DONE <= row["time"] < DONE + 80e-6 and row["v(mod)"] > 0.6:
                shift = GAIN * 500.0 / 2
                row["v(outp)"] -= shift
                row["v(outn)"] += shift
        figures = self.run_on(rows)
        self.assertAlmostEqual(figures["residual_af"], 80.0, delta=0.5)
        self.assertEqual(figures["residual_frames"], 1)

    def test_first_frame_after_the_step_counts(self):
        print("the frame that follows a step in a low phase is at the new acceleration at once")
        rows = [row for row in synthetic(80.0) if row["time"] <= 672e-6]
        figures = self.run_on(rows)
        self.assertAlmostEqual(figures["gain_uv_af"], 26.0, delta=0.05)
        self.assertAlmostEqual(figures["residual_af"], 80.0, delta=0.5)

    def test_step_in_a_high_phase_fails(self):
        print("an acceleration step in a high phase of mod splits a frame and must fail")
        with self.assertRaises(step_measure.MeasureError):
            self.run_on(synthetic(80.0, accel_at=650e-6))

    def test_gain_from_both_signs_of_acceleration(self):
        print("gain from -1 g and +1 g")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            write(synthetic(40.0, accel=(-1.0, 1.0)), path)
            figures = step_measure.measure(step_measure.read_table(path))
        self.assertAlmostEqual(figures["gain_uv_af"], 26.0, delta=0.05)
        self.assertNotIn("residual_af", figures)

    def test_supply_power(self):
        print("supply power and current")
        figures = self.run_on(synthetic())
        self.assertAlmostEqual(figures["power_uw"], 12.0 + 2.0 + 0.6, delta=0.01)
        self.assertAlmostEqual(figures["supply_ua"], 15.0, delta=0.01)

    def test_missing_column_fails(self):
        print("missing column")
        with self.assertRaises(step_measure.MeasureError):
            self.run_on(synthetic(), drop="v(acc)")

    def test_garbled_line_fails(self):
        print("garbled line")
        with self.assertRaises(step_measure.MeasureError):
            self.run_on(synthetic(), garble=True)

    def test_done_that_never_rises_fails(self):
        print("done never rises")
        with self.assertRaises(step_measure.MeasureError):
            self.run_on(synthetic(done=False))

    def test_enable_taken_from_the_record(self):
        print("enable time from v(en)")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            write(synthetic(80.0), path)
            figures = step_measure.measure(step_measure.read_table(path), "record")
        self.assertAlmostEqual(figures["done_periods"], (DONE - ENABLE) / 40e-6, delta=0.01)

    def test_enable_that_never_rises_fails(self):
        print("en never rises")
        rows = synthetic(80.0)
        for row in rows:
            row["v(en)"] = 0.0
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            write(rows, path)
            with self.assertRaises(step_measure.MeasureError):
                step_measure.measure(step_measure.read_table(path), "record")

    def test_missing_file_fails(self):
        print("missing file")
        self.assertEqual(step_measure.main(["/nonexistent/run.txt", "--enable", "1e-5"]), 1)


if __name__ == "__main__":
    unittest.main()
