"""Tests of the real-number channel model with the controller in Icarus."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import step_measure  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")
SOURCES = [os.path.join(ROOT, "model", "wenlock_channel.sv"), os.path.join(ROOT, "model", "channel_tb.sv"),
           os.path.join(ROOT, "rtl", "trim_ctrl.sv")]


class ChannelModelTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RuntimeError("iverilog and vvp must be on PATH")
        cls.folder = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.folder, "channel_tb.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-o", cls.binary] + SOURCES, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{result.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_model(self, imbalance, params=PARAMS, extra=("+noiseless",)):
        table = os.path.join(self.folder, f"run_{imbalance}.txt")
        result = subprocess.run(["vvp", "-n", self.binary, f"+params={params}", f"+imbalance={imbalance}",
                                 f"+table={table}", *extra], capture_output=True, text=True)
        return result, table

    def params_without(self, name):
        """A copy of the tt parameter file without one parameter."""
        path = os.path.join(self.folder, f"without_{name}.params")
        with open(PARAMS) as source, open(path, "w") as target:
            target.writelines(line for line in source if not line.startswith(f"{name} "))
        return path

    def codes(self, output):
        line = [text for text in output.splitlines() if "done at" in text][0]
        words = dict(word.split(" ") for word in line.split(", ")[1:])
        return int(words["pol"]), int(words["coarse"]), int(words["fine"])

    def test_trim_side_and_residual(self):
        for imbalance, pol in (("0.1", 1), ("-0.1", 0)):
            print(f"imbalance {imbalance}: trim on the side pol = {pol}, residual within one fine step")
            result, table = self.run_model(imbalance)
            self.assertEqual(result.returncode, 0, result.stdout)
            self.assertNotIn("FATAL", result.stdout)
            found_pol, coarse, fine = self.codes(result.stdout)
            self.assertEqual(found_pol, pol)
            self.assertEqual(coarse, 12)
            figures = step_measure.measure(step_measure.read_table(table), "record")
            self.assertLess(abs(figures["residual_af"]), 75.0)
            self.assertGreater(figures["gain_uv_af"], 20.0)
            self.assertLess(figures["gain_uv_af"], 32.0)
            self.assertLess(figures["done_periods"], 13.0)

    def test_missing_parameter_stops(self):
        print("a parameter file without cds_gain must stop the model")
        result, table = self.run_model("0.1", self.params_without("cds_gain"))
        self.assertIn("cds_gain is missing", result.stdout)
        self.assertIn("FATAL", result.stdout)

    def test_noise_figure_needed_only_with_noise(self):
        print("a file without decision_noise serves a noiseless run and stops a noisy one")
        quiet = self.params_without("decision_noise")
        result, table = self.run_model("0.1", quiet)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("FATAL", result.stdout)
        noisy, table = self.run_model("0.1", quiet, extra=("+seed=1",))
        self.assertIn("decision_noise is missing", noisy.stdout)

    def test_missing_file_stops(self):
        print("a missing parameter file must stop the model")
        result, table = self.run_model("0.1", os.path.join(self.folder, "absent.params"))
        self.assertIn("cannot open", result.stdout)
        self.assertIn("FATAL", result.stdout)

    def test_noise_is_seeded(self):
        print("the output noise repeats with its seed")
        outputs = []
        for seed in ("3", "3", "4"):
            table = os.path.join(self.folder, f"noise_{seed}.txt")
            subprocess.run(["vvp", "-n", self.binary, f"+params={PARAMS}", "+imbalance=0.05", f"+table={table}",
                            f"+seed={seed}"], capture_output=True, text=True, check=True)
            with open(table) as handle:
                outputs.append(handle.read())
        self.assertEqual(outputs[0], outputs[1])
        self.assertNotEqual(outputs[0], outputs[2])


if __name__ == "__main__":
    unittest.main()
