#!/usr/bin/env python3
# Trim cell generator

import os
import sys
from schlib import Schematic, write_symbol

CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "cells")
UNIT_L = "77u"
UNIT_W = "0.5u"


def finish(sch, name):
    sch.write(f"{CELLS}/{name}.sch")
    write_symbol(f"{CELLS}/{name}.sym", sch.ports)
    print(f"wrote {name}")


def r2r_dac():
    sch = Schematic()
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vref"),
                      ("ipin", "b4"), ("ipin", "b3"), ("ipin", "b2"), ("ipin", "b1"),
                      ("ipin", "b0"), ("ipin", "h"), ("opin", "out")]:
        sch.port(kind, net)

    legs = ["b4", "b3", "b2", "b1", "b0", "h"]
    nodes = ["out", "n3", "n2", "n1", "n0", "nh"]

    # Place series ladder
    for index in range(5):
        sch.rhigh(f"RS{index}", 200 + 300 * index, -300, nodes[index], nodes[index + 1], UNIT_W, UNIT_L)

    # Place legs and their switches
    for index, bit in enumerate(legs):
        x = 100 + 300 * index
        node = nodes[index]
        middle = f"m_{bit}"
        end = f"e_{bit}"
        bar = f"{bit}_n"
        sch.rhigh(f"RL{index}A", x, -180, node, middle, UNIT_W, UNIT_L)
        sch.rhigh(f"RL{index}B", x, -100, middle, end, UNIT_W, UNIT_L)
        sch.nmos(f"MH{index}", x, 0, "vref", bit, end, "vss", "4u", "0.13u")
        sch.nmos(f"ML{index}", x, 100, end, bar, "vss", "vss", "1u", "0.13u")
        sch.pmos(f"MIP{index}", x, 220, bar, bit, "vdd", "vdd", "0.3u", "0.13u")
        sch.nmos(f"MIN{index}", x, 300, bar, bit, "vss", "vss", "0.15u", "0.13u")
        sch.wire_load(f"CE{index}", x + 120, 40, end, "1f")

    # Terminate the LSB end
    x = 100 + 300 * 6
    sch.rhigh("RT0A", x, -180, "nh", "m_t", UNIT_W, UNIT_L)
    sch.rhigh("RT0B", x, -100, "m_t", "e_t", UNIT_W, UNIT_L)
    sch.nmos("MT", x, 100, "e_t", "vdd", "vss", "vss", "1u", "0.13u")
    sch.wire_load("CO", 200, -420, "out", "2f")

    sch.text(100, -480, "RS*, RL*, RT*: one 250k unit each (77u x 0.5u rhigh), 2R is two units in series")
    sch.text(100, 40, "MH: 4u so that Ron stays near ML's with vref at 0.5 V on the source")
    sch.text(x + 60, 80, "MT: always-on copy of ML, keeps every 2R branch equal")
    finish(sch, "r2r_dac")


def dac_buffer():
    sch = Schematic()
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "in"), ("ipin", "fb"),
                      ("opin", "out"), ("iopin", "ib")]:
        sch.port(kind, net)

    unit = dict(w="1u", l="4u")

    # Bias from the ib diode
    sch.pmos("MPB", 0, -300, "ib", "ib", "vdd", "vdd", m=5, **unit)
    sch.pmos("MPC", 200, -300, "vbnc", "ib", "vdd", "vdd", m=1, **unit)
    sch.nmos("MNCD", 200, 100, "vbnc", "vbnc", "vss", "vss", w="0.3u", l="40u")
    sch.pmos("MPCD", 400, -300, "vbpc", "vbpc", "vdd", "vdd", w="0.3u", l="30u")
    sch.nmos("MNC", 400, 100, "vbpc", "vbnc", "vss", "vss", w="0.3u", l="40u")
    sch.text(-100, -380, "1u x 4u PMOS units of 0.05 uA mirrored from MPB, MPO 0.15 uA")
    sch.text(180, 160, "MNCD, MPCD: weak long diodes leave about 0.14 V across MN3/MN4 and 0.24 V across MP7/MP8")

    # Input pair in its own well
    sch.pmos("MPT", 700, -300, "tail", "ib", "vdd", "vdd", m=4, **unit)
    sch.pmos("MP1", 600, -150, "f1", "fb", "tail", "vdd", w="10u", l="1u")
    sch.pmos("MP2", 800, -150, "f2", "in", "tail", "vdd", w="10u", l="1u")
    sch.text(580, -200, "MP1/MP2: bulk on vdd, body effect lifts the tail at in = 0 V so the pair stays saturated when hot")

    # Folded cascode, mirror at the bottom
    sch.pmos("MP7", 1100, -300, "y1", "ib", "vdd", "vdd", m=2, **unit)
    sch.pmos("MP8", 1300, -300, "y2", "ib", "vdd", "vdd", m=2, **unit)
    sch.pmos("MP9", 1100, -180, "x1", "vbpc", "y1", "vdd", w="2u", l="4u")
    sch.pmos("MP10", 1300, -180, "o1", "vbpc", "y2", "vdd", w="2u", l="4u")
    sch.nmos("MN5", 1100, -20, "x1", "vbnc", "f1", "vss", w="2u", l="8u")
    sch.nmos("MN6", 1300, -20, "o1", "vbnc", "f2", "vss", w="2u", l="8u")
    sch.nmos("MN3", 1100, 100, "f1", "x1", "vss", "vss", w="0.5u", l="8u")
    sch.nmos("MN4", 1300, 100, "f2", "x1", "vss", "vss", w="0.5u", l="8u")
    sch.text(1360, 100, "MN3/MN4: narrow so x1 sits near o1 and MN5/MN6 see equal drain voltages")

    # Output stage
    sch.nmos("MNO", 1700, 100, "out", "o1", "vss", "vss", w="0.5u", l="0.13u")
    sch.pmos("MPO", 1700, -300, "out", "ib", "vdd", "vdd", m=3, **unit)
    sch.text(1760, 100, "MNO: short L for its higher Vth, keeps o1 above f2 at code 31 and pulls out below 1 mV at code 0")

    # Miller compensation with nulling resistor
    sch.mim("CC", 1500, -100, "o1", "cz", "23u", "23u")
    sch.rhigh("RZ", 1500, 50, "cz", "out", UNIT_W, UNIT_L)
    sch.text(1520, -60, "CC 0.8 pF, RZ 250k puts the zero in the left half plane")

    # Wire loads
    sch.wire_load("CW1", 1900, -200, "o1", "1f")
    sch.wire_load("CW2", 2000, -200, "f1", "1f")
    sch.wire_load("CW3", 2100, -200, "f2", "1f")
    sch.wire_load("CW4", 2200, -200, "out", "2f")
    sch.wire_load("CW5", 2300, -200, "in", "1f")
    sch.wire_load("CW6", 2400, -200, "x1", "1f")
    finish(sch, "dac_buffer")


def trim_bank():
    sch = Schematic()
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "sp"), ("iopin", "sn"),
                      ("ipin", "vc"), ("ipin", "vf"), ("ipin", "en_cp"), ("ipin", "en_cn"),
                      ("ipin", "en_fp"), ("ipin", "en_fn")]:
        sch.port(kind, net)

    plates = [("cp", "sp", "vc", 16), ("cn", "sn", "vc", 16),
              ("fp", "sp", "vf", 1), ("fn", "sn", "vf", 1)]
    for row, (tag, summing, drive, units) in enumerate(plates):
        y = 400 * row
        enable = f"en_{tag}"
        plate = f"pl_{tag}"
        gate_drive = f"gd_{tag}"
        gate_ground = f"gg_{tag}"
        enable_bar = f"enb_{tag}"

        # Gate drivers with slow turn-on
        sch.pmos(f"MA{row}P", 0, y - 60, gate_ground, enable, "vdd", "vdd", "0.15u", "4u")
        sch.nmos(f"MA{row}N", 0, y + 60, gate_ground, enable, "vss", "vss", "0.3u", "0.13u")
        sch.pmos(f"MC{row}P", 200, y - 60, enable_bar, enable, "vdd", "vdd", "0.3u", "0.13u")
        sch.nmos(f"MC{row}N", 200, y + 60, enable_bar, enable, "vss", "vss", "0.15u", "0.13u")
        sch.pmos(f"MB{row}P", 400, y - 60, gate_drive, enable_bar, "vdd", "vdd", "0.15u", "4u")
        sch.nmos(f"MB{row}N", 400, y + 60, gate_drive, enable_bar, "vss", "vss", "0.3u", "0.13u")

        # Plate switches
        sch.nmos(f"MS{row}D", 700, y - 60, drive, gate_drive, plate, "vss", "0.3u", "0.13u")
        sch.nmos(f"MS{row}G", 700, y + 60, plate, gate_ground, "vss", "vss", "0.3u", "0.13u")

        # Trim capacitor, bottom plate driven
        for unit in range(units):
            sch.mim(f"C{tag.upper()}{unit}", 900 + 60 * unit, y, summing, plate, "1.19u", "1.19u")

        sch.wire_load(f"CP{row}", 900 + 60 * units + 60, y, plate, "3f" if units > 1 else "1f")
        sch.wire_load(f"CG{row}A", 900 + 60 * units + 120, y, gate_drive, "0.5f")
        sch.wire_load(f"CG{row}B", 900 + 60 * units + 180, y, gate_ground, "0.5f")

    sch.wire_load("CSP", 0, -300, "sp", "1f")
    sch.wire_load("CSN", 100, -300, "sn", "1f")
    sch.text(-40, -120, "MA*P, MB*P: 4u long so each switch turns on only after the other is off")
    sch.text(680, -140, "MS*D, MS*G: equal NMOS, injection mirrors between the two edges")
    sch.text(880, -140, "unit 1.19u x 1.19u, 2.31 fF, just above the MIM area minimum")
    finish(sch, "trim_bank")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        CELLS = sys.argv[1]
    for cell in (r2r_dac, dac_buffer, trim_bank):
        cell()
