"""Tests of the logic bench's input files."""

import os
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")
MISSES = os.path.join(ROOT, "tests", "cases", "logic_known_misses.txt")
SOURCES = [os.path.join(ROOT, path) for path in
           ("model/wenlock_channel.sv", "rtl/trim_ctrl.sv", "tests/logic/logic_tb.sv")]


class LogicInputTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = os.path.join(cls.folder.name, "logic_tb")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary, *SOURCES], check=True,
                       capture_output=True, text=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_bench(self, params, misses):
        return subprocess.run(["vvp", "-n", self.binary, f"+params={params}", f"+misses={misses}", "+seed=1"],
                              capture_output=True, text=True, timeout=600)

    def write_params(self, drop=None, garble=None):
        path = os.path.join(self.folder.name, "changed.params")
        with open(PARAMS) as source, open(path, "w") as target:
            for line in source:
                name = line.split()[0] if line.strip() else ""
                if name == drop:
                    continue
                if name == garble:
                    line = f"{name}\n"
                target.write(line)
        return path

    def assert_stops(self, result, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stdout + result.stderr)
        self.assertNotIn("failures =", result.stdout)

    def test_missing_params_file(self):
        print("a missing parameter file stops the bench")
        self.assert_stops(self.run_bench(os.path.join(self.folder.name, "absent.params"), MISSES), "FATAL")

    def test_missing_parameter(self):
        print("a parameter missing from the file stops the bench")
        self.assert_stops(self.run_bench(self.write_params(drop="half_trim"), MISSES), "half_trim")

    def test_garbled_line(self):
        print("a line without a value stops the bench")
        self.assert_stops(self.run_bench(self.write_params(garble="fine_trim_7"), MISSES), "unreadable line")

    def test_missing_misses_file(self):
        print("a missing list of misses stops the bench")
        self.assert_stops(self.run_bench(PARAMS, os.path.join(self.folder.name, "absent.txt")), "absent.txt")


if __name__ == "__main__":
    unittest.main()
