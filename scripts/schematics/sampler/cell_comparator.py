"""Clocked comparator cell"""

from gen_cells import Sheet, nmos, pmos, cpara

NAME = "comparator"
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
         ("ipin", "strobe"), ("ipin", "cmp_en"), ("iopin", "ib"), ("opin", "out")]

LMIN = "0.13u"


def sheet():
    sh = Sheet()
    sh.ports(PORTS, x=-700, y=-500)

    # bias from the ib sink, parked at vdd while disabled
    sh.place(pmos("MB0", "4u", "2u", "ib", "ib", "vdd"), -400, -300)
    sh.place(pmos("MBT", "4u", "2u", "tail", "ib", "vdd", m=2), -160, -300)
    sh.place(pmos("MBE", "0.3u", LMIN, "ib", "cmp_en", "vdd"), -400, -100)
    sh.place(cpara("CPB", "2f", "ib"), -400, 60)

    # preamplifier
    sh.place(pmos("M1", "6u", "0.5u", "da", "inp", "tail", b="tail", ng=2), 100, -140)
    sh.place(pmos("M2", "6u", "0.5u", "db", "inn", "tail", b="tail", ng=2), 340, -140)
    sh.place(nmos("M3", "1u", "24u", "da", "da", "vss"), 100, 160)
    sh.place(nmos("M4", "1u", "24u", "db", "db", "vss"), 340, 160)
    sh.place(cpara("CPT", "2f", "tail"), 560, -300)
    sh.place(cpara("CPA", "2f", "da"), 560, 0)
    sh.place(cpara("CPD", "2f", "db"), 560, 160)

    # mirrored outputs into the latch
    sh.place(nmos("M5", "1u", "24u", "la", "da", "vss"), 800, 160)
    sh.place(nmos("M6", "1u", "24u", "lb", "db", "vss"), 1040, 160)

    # latch with reset to vdd
    sh.place(pmos("M7", "1u", "1u", "la", "lb", "vdd"), 800, -140)
    sh.place(pmos("M8", "1u", "1u", "lb", "la", "vdd"), 1040, -140)
    sh.place(pmos("M9", "0.5u", LMIN, "la", "strobe", "vdd"), 800, -340)
    sh.place(pmos("M10", "0.5u", LMIN, "lb", "strobe", "vdd"), 1040, -340)
    sh.place(pmos("M11", "0.5u", LMIN, "la", "cmp_en", "vdd"), 800, -520)
    sh.place(pmos("M12", "0.5u", LMIN, "lb", "cmp_en", "vdd"), 1040, -520)
    sh.place(cpara("CPLA", "2f", "la"), 1240, 0)
    sh.place(cpara("CPLB", "2f", "lb"), 1240, 160)

    # equal inverters on la and lb, then y = la high and lb low
    sh.place(pmos("MOAP", "0.6u", LMIN, "lan", "la", "vdd"), 1480, -140)
    sh.place(nmos("MOAN", "0.3u", LMIN, "lan", "la", "vss"), 1480, 40)
    sh.place(pmos("MOBP", "0.6u", LMIN, "lbn", "lb", "vdd"), 1480, 300)
    sh.place(nmos("MOBN", "0.3u", LMIN, "lbn", "lb", "vss"), 1480, 480)
    sh.place(pmos("MOCP", "0.6u", LMIN, "lbb", "lbn", "vdd"), 1720, 300)
    sh.place(nmos("MOCN", "0.3u", LMIN, "lbb", "lbn", "vss"), 1720, 480)
    sh.place(pmos("MON1P", "0.6u", LMIN, "ny", "lbb", "vdd"), 1960, -300)
    sh.place(pmos("MON2P", "0.6u", LMIN, "y", "lan", "ny"), 1960, -140)
    sh.place(nmos("MON1N", "0.3u", LMIN, "y", "lbb", "vss"), 1960, 40)
    sh.place(nmos("MON2N", "0.3u", LMIN, "y", "lan", "vss"), 2200, 40)

    # output buffer
    sh.place(pmos("MQ1P", "0.6u", LMIN, "yb", "y", "vdd"), 2440, -140)
    sh.place(nmos("MQ1N", "0.3u", LMIN, "yb", "y", "vss"), 2440, 40)
    sh.place(pmos("MQ2P", "1.2u", LMIN, "out", "yb", "vdd"), 2680, -140)
    sh.place(nmos("MQ2N", "0.6u", LMIN, "out", "yb", "vss"), 2680, 40)

    sh.note("MB0, MBT: 0.5 uA diode, tail 1 uA (m=2)", -420, -400)
    sh.note("M1, M2: WL 3 um2 in weak inversion, 1.8 mV sigma for 16 fF on fa/fb (cds gain)", 60, -260)
    sh.note("M3 to M6: 1u/24u, gm/I 7 against 27 on M1/M2, mirror term about 0.55 mV. Longer L adds Miller load on fa/fb", 60, 260)
    sh.note("M7, M8: 1u/1u, about 0.3 mV of offset. A long L puts the la/lb trip point near the inverter threshold and doubles it", 760, -240)
    sh.note("MOA*, MOB*: equal loads on la and lb, an unequal Miller load gave 0.6 mV of offset", 1440, 160)
    sh.note("y rises only once la and lb have split, never while they fall together", 1440, 190)
    return sh
