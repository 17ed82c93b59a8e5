"""Measurement lines of the bench decks, run by ngspice on signals with a known answer."""

import math
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23


def deck_lines(bench, first, last):
    """The lines of a bench deck from the one that starts with first to the one that starts with last."""
    lines = (BENCHES / bench).read_text().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith(first))
        end = next(index for index in range(start, len(lines)) if lines[index].startswith(last))
    except StopIteration:
        raise AssertionError(f"{bench} has no lines from {first!r} to {last!r}")
    return "\n".join(lines[start:end + 1])


def run_deck(circuit, control):
    """Figures that ngspice prints as name = number, from a deck of the circuit and the control lines."""
    deck = f"* measurement test\n{circuit}\n.control\n{control}\n.endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "test.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, result.stdout + result.stderr


def measured(test, circuit, control, name):
    """The figure name of a deck, which the test requires to be printed."""
    figures, log = run_deck(circuit, control)
    test.assertIn(name, figures, log)
    return figures[name]


def two_pole(gain, first_hz, second_hz, sign=""):
    """Loop gain gain/((1 + s/w1)(1 + s/w2)) from two buffered RC poles."""
    first_cap = 1 / (2 * math.pi * 1e3 * first_hz)
    second_cap = 1 / (2 * math.pi * 1e3 * second_hz)
    circuit = f"""vin in 0 dc 0 ac 1
e1 a 0 in 0 {gain}
r1 a b 1k
c1 b 0 {first_cap}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {second_cap}"""
    control = f"ac dec 20 0.01 100meg\nlet loop = {sign}v(d) / v(in)"
    return circuit, control


def expected_margin(gain, first_hz, second_hz):
    """Phase margin of the two-pole loop, by bisection on its magnitude."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / first_hz) ** 2) * (1 + (middle / second_hz) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first_hz) + math.atan(low / second_hz))


class PhaseMargin(unittest.TestCase):
    BENCHES = ["loop_cv.sp", "loop_cmfb.sp", "loop_icmfb.sp", "loop_buffer.sp", "loop_vcmc.sp"]

    def margin(self, bench, gain, first_hz, second_hz, sign=""):
        circuit, control = two_pole(gain, first_hz, second_hz, sign)
        lines = deck_lines(bench, "let magnitude", "let pm_deg")
        figures, log = run_deck(circuit, f"{control}\n{lines}\nprint pm_deg")
        return figures.get("pm_deg"), log

    def test_two_pole_loops(self):
        for bench in self.BENCHES:
            for second_hz, label in ((2e6, "wide"), (2e5, "close")):
                with self.subTest(bench=bench, poles=label):
                    print(f"phase margin of {bench}, {label} poles")
                    margin, log = self.margin(bench, 1000, 1e3, second_hz)
                    self.assertIsNotNone(margin, log)
                    self.assertAlmostEqual(margin, expected_margin(1000, 1e3, second_hz), delta=0.5)

    def test_inverted_loop_reads_unstable(self):
        for bench in self.BENCHES:
            with self.subTest(bench=bench):
                print(f"phase margin of {bench}, sign swapped")
                margin, log = self.margin(bench, 1000, 1e3, 2e5, sign="-")
                self.assertIsNotNone(margin, log)
                self.assertAlmostEqual(margin, expected_margin(1000, 1e3, 2e5) - 180, delta=0.5)

    def test_loop_below_unity_gives_no_margin(self):
        for bench in self.BENCHES:
            with self.subTest(bench=bench):
                print(f"phase margin of {bench}, loop below unity")
                margin, log = self.margin(bench, 0.5, 1e3, 2e5)
                self.assertIsNone(margin, log)


class TimeConstant(unittest.TestCase):
    def time_constant(self, tau, growth=False):
        """tau_ms of the pseudo-resistor bench on an RC decay of tau, or on a rising level."""
        lines = deck_lines("pseudo_res.sp", "let decay", "let tau_ms")
        shape = f"1.05 - 0.05*exp(-time/{tau})" if growth else f"exp(-time/{tau})"
        circuit = f"b1 out 0 v={shape}\nr1 out 0 1k"
        control = f"""tran 1u 600u
meas tran first find v(out) at=60u
meas tran second find v(out) at=545u
let early = 60u
let late = 545u
{lines}
print tau_ms"""
        return measured(self, circuit, control, "tau_ms")

    def test_known_decays(self):
        for tau in (2e-3, 0.2e-3):
            with self.subTest(tau=tau):
                print(f"time constant of a {tau * 1e3:g} ms decay")
                self.assertAlmostEqual(self.time_constant(tau), tau * 1e3, delta=0.01 * tau * 1e3)

    def test_flat_level_reads_the_bound(self):
        print("time constant of a level that moves under 1 %")
        self.assertAlmostEqual(self.time_constant(1.0), 48.5, delta=0.1)

    def test_rising_level_reads_negative(self):
        print("time constant of a rising level")
        self.assertLess(self.time_constant(100e-6, growth=True), 0)


class SettlingTime(unittest.TestCase):
    def settle(self, output_tau, sum_tau, ripple=0.0, drop=None):
        lines = deck_lines("startup.sp", "let output_cm", "let sum_out_mv")
        circuit = f"""boutp outp 0 v=0.6+0.1*exp(-time/{output_tau})+{ripple}*sin(2*3.14159265*50k*time)
boutn outn 0 v=0.6+0.1*exp(-time/{output_tau})
bsp sp 0 v=0.4-0.05*exp(-time/{sum_tau})
bsn sn 0 v=0.4-0.05*exp(-time/{sum_tau})
r1 outp 0 1k
r2 outn 0 1k
r3 sp 0 1k
r4 sn 0 1k"""
        if drop:
            circuit = "\n".join(line for line in circuit.splitlines() if f" {drop} " not in line)
        control = f"""tran 0.1u 500u
let stop_at = 500u
let band = 1m
{lines}
print settle_us sum_step_mv sum_out_mv"""
        figures, log = run_deck(circuit, control)
        if drop is None:
            self.assertIn("settle_us", figures, log)
        return figures

    def test_missing_node_gives_no_figure(self):
        print("settling of a run without the summing node sp")
        self.assertNotIn("settle_us", self.settle(10e-6, 2e-6, drop="sp"))

    def test_later_of_the_two_in_both_orders(self):
        # Outputs within 1 mV of 0.1 V after tau ln 100 (half of the common mode's 0.1 V), summing nodes after tau ln 50
        cases = [(10e-6, 2e-6, 10e-6 * math.log(100)), (2e-6, 20e-6, 20e-6 * math.log(50))]
        for output_tau, sum_tau, expected in cases:
            with self.subTest(output_tau=output_tau, sum_tau=sum_tau):
                print(f"settling with output tau {output_tau * 1e6:g} us and summing-node tau {sum_tau * 1e6:g} us")
                figures = self.settle(output_tau, sum_tau)
                self.assertAlmostEqual(figures["settle_us"], expected * 1e6, delta=0.5)

    def test_offset_and_step(self):
        print("summing nodes' step at 100 us and their offset from the outputs")
        figures = self.settle(10e-6, 40e-6)
        self.assertAlmostEqual(figures["sum_out_mv"], -200, delta=0.5)
        self.assertAlmostEqual(figures["sum_step_mv"], -50 * math.exp(-100 / 40), delta=0.2)

    def test_unsettled_run_reads_its_length(self):
        print("settling of a run that still rings at its end")
        figures = self.settle(10e-6, 2e-6, ripple=0.01)
        self.assertAlmostEqual(figures["settle_us"], 500, delta=0.01)


class DecisionNoise(unittest.TestCase):
    def decision_noise(self, resistance, capacitance, sample_cap):
        lines = deck_lines("noise.sp", "let filter", "let decision_noise_af")
        circuit = f"""vin in 0 dc 0 ac 1
r1 in out {resistance}
c1 out 0 {capacitance}"""
        control = f"""noise v(out) vin dec 40 10 100meg 1
setplot noise1
let gain = 1
let period_half = 17.5u
let sample_cap = {sample_cap}
set temp = 27
{lines}
print decision_noise_af"""
        return measured(self, circuit, control, "decision_noise_af")

    def test_rc_noise_of_two_samples(self):
        # Two samples 17.5 us apart of kT/C noise with tau = 1 us are uncorrelated: 2 kT/C, plus kT/C a side sampled
        thermal = BOLTZMANN * 300.15
        for resistance, capacitance in ((1e6, 1e-12), (1e6, 0.25e-12)):
            with self.subTest(capacitance=capacitance):
                print(f"decision noise of a 1 Mohm, {capacitance * 1e15:g} fF network")
                expected = math.sqrt(2 * thermal / capacitance + 2 * thermal / 300e-15)
                self.assertAlmostEqual(self.decision_noise(resistance, capacitance, 300e-15) / expected, 1, delta=0.02)


if __name__ == "__main__":
    unittest.main()
