"""Tests of the logic bench's figure reader."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(__file__))
import read_figure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "read_figure.py")

LOG = """search over the imbalances
  pass  imbalance +0.1000 residual
  FAIL  imbalance -0.2000 residual: 61.2 aF
failures = 3
"""


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


class ReadFigureTest(unittest.TestCase):
    def test_known_count(self):
        print("known count of 3 failures")
        self.assertEqual(read_figure.read_figure(LOG, "failures", 0), 3)
        self.assertEqual(read_figure.read_figure("unknown_outputs = 0\n", "unknown_outputs", 0), 0)
        self.assertEqual(read_figure.read_figure("unknown_outputs = 14\n", "unknown_outputs", 0), 14)

    def test_other_name_ignored(self):
        print("a figure of another name is not taken")
        with self.assertRaises(read_figure.FigureError):
            read_figure.read_figure("unknown_outputs = 0\n", "failures", 0)

    def test_two_lines_in_both_orders(self):
        print("two summary lines fail in both orders")
        for first, second in ((0, 5), (5, 0)):
            text = f"failures = {first}\nfailures = {second}\n"
            with self.assertRaises(read_figure.FigureError):
                read_figure.read_figure(text, "failures", 0)

    def test_garbled_counts(self):
        print("garbled, negative and fractional counts fail")
        for value in ("3x", "-1", "2.5", "nan", ""):
            with self.assertRaises(read_figure.FigureError, msg=value):
                read_figure.read_figure(f"failures = {value}\n", "failures", 0)

    def test_crash_fails(self):
        print("a simulation that exits non-zero fails, with or without a summary")
        with self.assertRaises(read_figure.FigureError):
            read_figure.read_figure(LOG, "failures", 1)
        with self.assertRaises(read_figure.FigureError):
            read_figure.read_figure("failures = 0\n", "failures", 134)

    def test_error_lines_fail(self):
        print("a log that reports a simulator error fails")
        for line in ("FATAL: tests/logic/logic_tb.sv:10: cannot read the parameters",
                     "ERROR: model/wenlock_channel.sv:40: parameter gain missing",
                     "VVP error: out of memory",
                     "tests/logic/logic_tb.sv:12: error: Unknown module type"):
            with self.assertRaises(read_figure.FigureError, msg=line):
                read_figure.read_figure(f"{line}\nfailures = 0\n", "failures", 0)

    def test_sum_over_runs(self):
        print("the figure is summed over two runs, in both orders")
        with tempfile.TemporaryDirectory() as folder:
            first = os.path.join(folder, "first.log")
            second = os.path.join(folder, "second.log")
            with open(first, "w") as handle:
                handle.write(LOG)
            with open(second, "w") as handle:
                handle.write("failures = 4\n")
            self.assertEqual(read_figure.total([(first, 0), (second, 0)], "failures"), 7)
            self.assertEqual(read_figure.total([(second, 0), (first, 0)], "failures"), 7)
            with self.assertRaises(read_figure.FigureError):
                read_figure.total([(first, 0), (second, 1)], "failures")
            with self.assertRaises(read_figure.FigureError):
                read_figure.total([], "failures")

    def test_script_missing_log(self):
        print("the script fails on a missing log")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(LOG)
            result = run_script("failures", "--run", os.path.join(folder, "run.log"), "0",
                                "--run", os.path.join(folder, "absent.log"), "0")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_script_prints_figure(self):
        print("the script prints the figure and fails on a crash or a garbled status")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as handle:
                handle.write(LOG)
            good = run_script("failures", "--run", path, "0")
            crashed = run_script("failures", "--run", path, "2")
            garbled = run_script("failures", "--run", path, "x")
            empty = run_script("failures")
        self.assertEqual(good.returncode, 0)
        self.assertEqual(good.stdout, "failures = 3\n")
        for result in (crashed, garbled, empty):
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

if __name__ == "__main__":
    unittest.main()
