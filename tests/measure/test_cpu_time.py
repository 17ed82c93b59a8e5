"""Tests of the CPU time that a calibration prints, and of the benchmarks' reading of it."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
import benchmarks  # noqa: E402
import cpu_time  # noqa: E402

# Fields 14 and 15 of each line are the user and system ticks
STATS = {
    300: "300 (python3) S 200 300 1 0 -1 4194304 10 0 0 0 7 3 0 0 20 0 1 0 1 1 1",
    200: "200 (sh) S 100 200 1 0 -1 4194304 10 0 0 0 1 1 0 0 20 0 1 0 1 1 1",
    100: "100 (ngspice) R 50 100 1 0 -1 4194304 10 0 0 0 14523 61 0 0 20 0 1 0 1 1 1",
    50: "50 (stdbuf (x) y) S 1 50 1 0 -1 4194304 10 0 0 0 2 1 0 0 20 0 1 0 1 1 1",
}


class CpuTimeTest(unittest.TestCase):
    def test_fields(self):
        print("pid, command, parent and ticks of a stat line, with parentheses in the command")
        self.assertEqual(cpu_time.stat_fields(STATS[50]), (50, "stdbuf (x) y", 1, 2, 1))
        self.assertEqual(cpu_time.stat_fields(STATS[100]), (100, "ngspice", 50, 14523, 61))

    def test_nearest_ngspice_ancestor(self):
        print("the nearest ngspice among the ancestors, not the script or its shell")
        self.assertEqual(cpu_time.ngspice_times(300, STATS.__getitem__), (14523, 61))

    def test_no_ngspice_fails(self):
        print("no ngspice among the ancestors must fail")
        stats = {300: STATS[300], 200: STATS[200].replace("S 100", "S 1")}
        with self.assertRaises(cpu_time.CpuTimeError):
            cpu_time.ngspice_times(300, stats.__getitem__)

    def test_garbled_line_fails(self):
        print("a garbled stat line must fail")
        with self.assertRaises(cpu_time.CpuTimeError):
            cpu_time.stat_fields("300 python3 S")


class BenchmarkTimesTest(unittest.TestCase):
    def times(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "log")
            with open(path, "w") as handle:
                handle.write(text)
            return benchmarks.times(path)

    def test_ngspice_log(self):
        print("wall time from ngspice's elapsed time, CPU time from cpu_time.py's line")
        found = self.times("No. of Data Rows : 7024\nTotal elapsed time (seconds) = 149.204 \n"
                           f"{cpu_time.PREFIX} 145.23 s user, 0.61 s system\n")
        self.assertEqual(found, {"real": 149.204, "user": 145.23, "sys": 0.61})

    def test_time_p(self):
        print("time -p output")
        self.assertEqual(self.times("real 100.5\nuser 700.2\nsys 10.1\n"), {"real": 100.5, "user": 700.2, "sys": 10.1})

    def test_ngspice_log_without_cpu_line_fails(self):
        print("an ngspice log without the CPU line must fail, not read as zero")
        with self.assertRaises(SystemExit):
            self.times("Total elapsed time (seconds) = 149.204 \n")

    def test_mixed_fails(self):
        print("a file with both kinds of times must fail")
        with self.assertRaises(SystemExit):
            self.times(f"real 1\nuser 1\nsys 1\n{cpu_time.PREFIX} 1.00 s user, 0.00 s system\nTotal elapsed time (seconds) = 1\n")


if __name__ == "__main__":
    unittest.main()
