"""Tests of the sweep table, the transistor points and the sweep summary."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import plot_sweep  # noqa: E402

HEADER = "case imbalance offset_mv noise_seed residual_af done_periods pol coarse fine\n"
VALUES = """row,where,value,unit,netlist
trim_tt,tt imbalance=-0.2,-34.1485,aF,schematic
trim_tt,tt imbalance=0,-35.5073,aF,schematic
trim_tt,tt imbalance=0,-35.5073,aF,schematic
trim_small,tt imbalance=0.0836,-21.8087,aF,schematic
trim_small,slow_cold imbalance=0.02,-39.106,aF,schematic
trim_mismatch,tt imbalance=-0.2 sample 5,-418.6,aF,schematic
trim_tt,tt imbalance=0.2 sample 2,99.0,aF,schematic
cv_gain,tt,25.78,uV/aF,schematic
"""


class SweepTest(unittest.TestCase):
    def write(self, folder, name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_summary_both_orders(self):
        print("summary of known residuals picks the signed worst in either order")
        for order in ((100.0, -200.0, 600.0), (600.0, -200.0, 100.0), (-600.0, 200.0, 100.0)):
            with tempfile.TemporaryDirectory() as folder:
                lines = [f"{index} {0.1 * index:.3f} 0.5 1 {value} 12.0 1 3 4\n" for index, value in enumerate(order)]
                rows = plot_sweep.read_sweep(self.write(folder, "sweep.txt", HEADER + "".join(lines)))
            figures = plot_sweep.summary(rows)
            self.assertEqual(figures["cases"], 3)
            self.assertEqual(figures["worst_af"], max(order, key=abs))
            self.assertEqual(figures["beyond_150_af"], 2)
            self.assertEqual(figures["beyond_500_af"], 1)
            self.assertAlmostEqual(figures["mean_af"], sum(order) / 3)

    def test_unfinished_case_fails(self):
        print("a case with no residual must fail")
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "sweep.txt", HEADER + "0 0.1 0.5 1 nan nan 0 0 0\n")
            with self.assertRaises(plot_sweep.SweepError):
                plot_sweep.read_sweep(path)

    def test_garbled_and_missing_sweep_fail(self):
        print("a garbled or missing sweep table must fail")
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "sweep.txt", HEADER + "0 0.1 0.5 1 12.0.1 12 0 0 0\n")
            with self.assertRaises(plot_sweep.SweepError):
                plot_sweep.read_sweep(path)
            with self.assertRaises(plot_sweep.SweepError):
                plot_sweep.read_sweep(os.path.join(folder, "absent.txt"))

    def test_transistor_points_at_tt_only(self):
        print("transistor points: trim_tt and trim_small at tt, no mismatch samples, once each")
        with tempfile.TemporaryDirectory() as folder:
            points = plot_sweep.read_transistors(self.write(folder, "values.csv", VALUES))
        self.assertEqual(points, [(-0.2, -34.1485), (0.0, -35.5073), (0.0836, -21.8087)])

    def test_missing_transistor_rows_fail(self):
        print("values without the transistor rows, or no file, must fail")
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "values.csv", "row,where,value,unit,netlist\ncv_gain,tt,25,uV/aF,schematic\n")
            with self.assertRaises(plot_sweep.SweepError):
                plot_sweep.read_transistors(path)
            with self.assertRaises(plot_sweep.SweepError):
                plot_sweep.read_transistors(os.path.join(folder, "absent.csv"))

    def test_missing_points_fail_unless_optional(self):
        print("missing transistor points fail the sweep unless they are optional")
        self.assertEqual(plot_sweep.exit_status("values.csv", False), 1)
        self.assertEqual(plot_sweep.exit_status("values.csv", True), 0)
        self.assertEqual(plot_sweep.exit_status(None, False), 0)


if __name__ == "__main__":
    unittest.main()
