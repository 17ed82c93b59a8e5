"""Tests of the live operating point's deck rewriting."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import live_op  # noqa: E402

DECK = """* loop bench
vdd vdd 0 {vdd}
vss vss 0 0
lbreak out sense 1e9
cinject test sense 1
vtest test 0 dc 0 ac 1
x1 vdd vss sense out amplifier
.control
op
ac dec 10 1 1meg
.endc
.end
"""


class LiveOpTest(unittest.TestCase):
    def state(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "state.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_control_block_is_split_off(self):
        print("control block split off")
        circuit, control = live_op.split_control(DECK)
        self.assertNotIn(".control", circuit)
        self.assertNotIn(".end\n", circuit)
        self.assertEqual(control, ["op", "ac dec 10 1 1meg"])

    def test_deck_without_control_fails(self):
        print("deck without a control block")
        with self.assertRaises(live_op.LiveOpError):
            live_op.split_control("* title\nr1 a 0 1k\n.end\n")

    def test_loop_closed_and_supply_ramped(self):
        print("loop break shorted, injection left out, supply ramped")
        circuit = live_op.split_control(DECK)[0]
        closed = live_op.closed_loop(circuit, ["lbreak"], ["cinject"], "vdd", 3e-3)
        self.assertIn("rclosed_lbreak out sense 1\n", closed)
        self.assertNotIn("lbreak out sense 1e9", closed)
        self.assertNotIn("cinject test sense 1", closed)
        self.assertIn("vdd vdd 0 pwl(0 0 10u {vdd})", closed)
        self.assertIn("wrdata live_state.txt all", closed)

    def test_unknown_element_fails(self):
        print("unknown loop break")
        circuit = live_op.split_control(DECK)[0]
        with self.assertRaises(live_op.LiveOpError):
            live_op.closed_loop(circuit, ["lmissing"], [], "vdd", 3e-3)

    def test_supply_that_is_not_plain_fails(self):
        print("supply that is not a plain {vdd} source")
        circuit = live_op.split_control(DECK.replace("vdd vdd 0 {vdd}", "vdd vdd 0 1.2"))[0]
        with self.assertRaises(live_op.LiveOpError):
            live_op.closed_loop(circuit, [], [], "vdd", 3e-3)

    def test_nodesets_from_the_last_point(self):
        print("nodesets from the last point, branch currents left out")
        path = self.state("time a vdd#branch b\n1e-3 0.1 -2e-6 0.3\n2e-3 0.5 -3e-6 0.7\n")
        self.assertEqual(live_op.nodesets(path), [".nodeset v(a)=0.5", ".nodeset v(b)=0.7"])

    def test_garbled_state_fails(self):
        print("garbled state")
        path = self.state("time a b\n1e-3 0.1 x.y\n")
        with self.assertRaises(live_op.LiveOpError):
            live_op.nodesets(path)

    def test_short_row_fails(self):
        print("row with a missing column")
        path = self.state("time a b\n1e-3 0.1\n")
        with self.assertRaises(live_op.LiveOpError):
            live_op.nodesets(path)

    def test_operating_tolerance(self):
        print("operating point tolerance kept, extended, refused")
        self.assertEqual(live_op.operating_options(), live_op.OPTIONS)
        self.assertEqual(live_op.operating_options(1e-2), live_op.OPTIONS + " reltol=0.01")
        with self.assertRaises(live_op.LiveOpError):
            live_op.operating_options(2)

    def test_missing_state_fails(self):
        print("missing state file")
        with self.assertRaises(live_op.LiveOpError):
            live_op.nodesets("/nonexistent/state.txt")


if __name__ == "__main__":
    unittest.main()
