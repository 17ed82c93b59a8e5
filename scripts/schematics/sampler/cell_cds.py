"""Three-sample cds cell"""

from gen_cells import Sheet, nmos, pmos, cmim, cpara

NAME = "cds"
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "outp"), ("ipin", "outn"),
         ("ipin", "vcmc"), ("ipin", "rst"), ("ipin", "trk"), ("ipin", "x"),
         ("opin", "fa"), ("opin", "fb")]

# switch and unit sizes
WN, WP, LS = "0.3u", "0.6u", "0.13u"
WDUMMY = "0.15u"
CUNIT = "12.86u"


def gate(sheet, x, y, tag, a, b, on, off):
    """transmission gate between a and b, closed while 'on' is high"""
    sheet.place(pmos(f"M{tag}P", WP, LS, a, off, b), x, y - 160)
    sheet.place(nmos(f"M{tag}N", WN, LS, a, on, b), x, y)


def side(sheet, y, s, own, other, near1, near2, middle, far):
    # near plate of Cb: own output, then the other output after cross-over
    gate(sheet, 0, y, f"{s}1", own, near1, "xb", "x")
    gate(sheet, 240, y, f"{s}2", other, near1, "x", "xb")
    sheet.place(cmim(f"CB{s}", CUNIT, CUNIT, middle, near1), 480, y - 80)

    # middle node reset to vcmc, half-size dummy takes back the injection
    sheet.place(nmos(f"M{s}3", WN, LS, "vcmc", "rst", middle), 720, y - 160)
    sheet.place(nmos(f"M{s}3D", WDUMMY, LS, middle, "rstb", middle), 720, y)

    # near plate of Ca: other output, then the middle node after cross-over
    gate(sheet, 960, y, f"{s}4", other, near2, "xb", "x")
    gate(sheet, 1200, y, f"{s}5", middle, near2, "x", "xb")
    sheet.place(cmim(f"CA{s}", CUNIT, CUNIT, far, near2), 1440, y - 80)

    # far plate tracks the own output until the high sample
    sheet.place(nmos(f"M{s}6", WN, LS, own, "trk", far), 1680, y - 160)
    sheet.place(nmos(f"M{s}6D", WDUMMY, LS, far, "trkb", far), 1680, y)

    # wire loads
    sheet.place(cpara(f"CP{s}1", "1f", near1), 1920, y - 160)
    sheet.place(cpara(f"CP{s}2", "3f", near2), 1920, y)
    sheet.place(cpara(f"CP{s}3", "2f", middle), 2080, y - 160)
    sheet.place(cpara(f"CP{s}4", "2f", far), 2080, y)


def inverter(sheet, x, y, tag, a, y_out):
    sheet.place(pmos(f"MI{tag}P", "0.3u", LS, y_out, a, "vdd"), x, y - 80)
    sheet.place(nmos(f"MI{tag}N", "0.15u", LS, y_out, a, "vss"), x, y + 80)


def sheet():
    sh = Sheet()
    sh.ports(PORTS, x=-800, y=-500)

    # local complements of the controls
    inverter(sh, -400, -160, "R", "rst", "rstb")
    inverter(sh, -400, 160, "T", "trk", "trkb")
    inverter(sh, -400, 480, "X", "x", "xb")
    sh.place(cpara("CPX", "2f", "xb"), -240, 480)

    side(sh, -300, "A", "outn", "outp", "na1", "na2", "ma", "fa")
    side(sh, 300, "B", "outp", "outn", "nb1", "nb2", "mb", "fb")

    sh.note("CAA, CBA, CAB, CBB: 250 fF each, bottom plate (c1) on the near side", 400, -620)
    sh.note("M*6, M*3: NMOS only, fa/fb swing -0.3 to 1.1 V and must see no PMOS junction", 1560, -620)
    sh.note("M*3D, M*6D: half-size dummies on the complement, cancel the channel charge", 1560, -590)
    sh.note("M*1 to M*5: minimum L, 0.3u/0.6u, channel charge well under 1 fC", 0, -650)
    sh.note("M*6 conducts once fa/fb fall below about -0.25 V with its gate at 0. This only clips large steps before the trim converges", 1560, 480)
    return sh
