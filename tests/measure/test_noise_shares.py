"""Tests of the noise shares."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import noise_shares  # noqa: E402

PAIR = "onoise_n.xamp.xota.xm1.nsg13_lv_pmos"


def raw(columns):
    """An ASCII raw file of named columns, one value list each."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{columns[name][point]:.15e}")
    return "\n".join(lines) + "\n"


def spot(flicker, shot, resistor, total=None):
    if total is None:
        total = (flicker ** 2 + shot ** 2 + resistor ** 2) ** 0.5
    return raw({"frequency": [25e3], "inoise_spectrum": [1.0], PAIR: [(flicker ** 2 + shot ** 2) ** 0.5],
                PAIR + "_flicker": [flicker], PAIR + "_igs": [shot], "onoise_r.xfixture.rexc": [resistor],
                "onoise_spectrum": [total]})


class NoiseSharesTest(unittest.TestCase):
    def write(self, text):
        path = os.path.join(tempfile.mkdtemp(), "noise.raw")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def table(self, text):
        return noise_shares.shares(*noise_shares.spot_powers(*noise_shares.parts(*noise_shares.read_raw(self.write(text)))))

    def test_known_shares(self):
        print("shares of 3, 4 and 5 units")
        table = self.table(spot(3e-8, 4e-8, 5e-8))
        self.assertAlmostEqual(table[("input pair", "flicker")], 18, places=6)
        self.assertAlmostEqual(table[("input pair", "gate-current shot")], 32, places=6)
        self.assertAlmostEqual(table[("bench sources", "thermal")], 50, places=6)
        self.assertEqual(len(table), 3)

    def test_order_follows_the_decision_share(self):
        print("rows ordered by share, both orders")
        for first, second in (((3e-8, 4e-8), ("gate-current shot", "flicker")), ((4e-8, 3e-8), ("flicker", "gate-current shot"))):
            table = self.table(spot(first[0], first[1], 1e-9))
            rows = noise_shares.format_table(table, table).split("\n")
            self.assertIn(f"| {second[0]} |", rows[1])
            self.assertIn(f"| {second[1]} |", rows[2])

    def test_parts_that_miss_the_total_fail(self):
        print("parts that do not add up to the total")
        with self.assertRaises(noise_shares.NoiseError):
            self.table(spot(3e-8, 4e-8, 5e-8, total=1e-7))

    def test_two_sample_fold(self):
        print("two-sample fold of a flat spectrum")
        frequency = [0.0, 2.0]
        text = raw({"frequency": frequency, "onoise_r.rtest": [1e-3, 1e-3], "onoise_spectrum": [1e-3, 1e-3]})
        powers, total = noise_shares.decision_powers(*noise_shares.parts(*noise_shares.read_raw(self.write(text))), 0.25)
        self.assertAlmostEqual(total, 4e-6, places=15)
        self.assertEqual(powers[0][0], "rtest")

    def test_table_round_trip(self):
        print("printed table parsed back")
        table = self.table(spot(3e-8, 4e-8, 5e-8))
        rows = noise_shares.parse_table("run log\n" + noise_shares.format_table(table, table) + "\n")
        self.assertEqual(rows[("bench sources", "thermal")], (50.0, 50.0))

    def test_garbled_table_fails(self):
        print("garbled share row and missing table")
        with self.assertRaises(noise_shares.NoiseError):
            noise_shares.parse_table("noise share | block | mechanism | spot_pct | decision_pct\n"
                                     "noise share | input pair | flicker | x | 1\n")
        with self.assertRaises(noise_shares.NoiseError):
            noise_shares.parse_table("nothing here\n")

    def test_garbled_raw_fails(self):
        print("garbled and truncated raw files")
        text = spot(3e-8, 4e-8, 5e-8)
        with self.assertRaises(noise_shares.NoiseError):
            noise_shares.read_raw(self.write(text.replace("5.000000000000000e-08", "five")))
        with self.assertRaises(noise_shares.NoiseError):
            noise_shares.read_raw(self.write(text.rsplit("\n", 3)[0]))
        with self.assertRaises(noise_shares.NoiseError):
            noise_shares.read_raw(self.write("not a raw file\n"))

    def test_missing_raw_fails(self):
        print("missing raw file")
        with self.assertRaises(noise_shares.NoiseError):
            noise_shares.read_raw("/nonexistent/noise.raw")


if __name__ == "__main__":
    unittest.main()
