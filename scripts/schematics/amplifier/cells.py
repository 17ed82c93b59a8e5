"""Amplifier leaf cells: edit sizes here, then run to rewrite cells/*.sch and *.sym."""
import os
import sys
from schgen import Sheet

CELLS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "cells")

# shared unit devices
P_UNIT = dict(w="4u", l="4u")      # PMOS mirror unit, 0.25 uA
N_UNIT = dict(w="3u", l="24u")     # NMOS load unit, 0.25 uA
SIZES = dict(
    input_pair=dict(w="24u", l="1u", ng=6),
    p_cascode=dict(w="40u", l="1u", ng=8),
    n_cascode=dict(w="16u", l="4u", ng=4),
    cmfb_pair=dict(w="4u", l="2u", ng=1),
    pseudo=dict(w="0.15u", l="10u"),
    reset=dict(w="0.3u", l="0.3u"),
)


def cv_ota():
    s = Sheet("cv_ota")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "sp"), ("ipin", "sn"),
                      ("opin", "outp"), ("opin", "outn"), ("ipin", "vbp"), ("ipin", "vcp"),
                      ("ipin", "vcn"), ("ipin", "vbn"), ("ipin", "cmc")]:
        s.port(kind, net)
    s.mos("MT", "pmos", 200, -400, "tail", "vbp", "vdd", "vdd", m=16, **P_UNIT,
          note="tail 4 uA, 16 units")
    s.mos("M1", "pmos", 0, -250, "xp", "sp", "tail", "vdd", **SIZES["input_pair"],
          note="input pair, large area for 1/f")
    s.mos("M2", "pmos", 400, -250, "xn", "sn", "tail", "vdd", **SIZES["input_pair"])
    s.mos("M3", "pmos", 0, -100, "outp", "vcp", "xp", "vdd", **SIZES["p_cascode"],
          note="|vgs| close to M1")
    s.mos("M4", "pmos", 400, -100, "outn", "vcp", "xn", "vdd", **SIZES["p_cascode"])
    s.mos("M5", "nmos", 0, 50, "outp", "vcn", "yp", "vss", **SIZES["n_cascode"],
          note="weak inversion, low vdsat")
    s.mos("M6", "nmos", 400, 50, "outn", "vcn", "yn", "vss", **SIZES["n_cascode"])
    s.mos("M7", "nmos", 0, 200, "yp", "vbn", "vss", "vss", m=6, **N_UNIT,
          note="fixed load 1.5 uA, long for 1/f")
    s.mos("M8", "nmos", 400, 200, "yn", "vbn", "vss", "vss", m=6, **N_UNIT)
    s.mos("M9", "nmos", 200, 200, "yp", "cmc", "vss", "vss", m=2, **N_UNIT,
          note="CMFB share 0.5 uA")
    s.mos("M10", "nmos", 600, 200, "yn", "cmc", "vss", "vss", m=2, **N_UNIT)
    for index, net in enumerate(["tail", "xp", "xn", "yp", "yn", "outp", "outn", "sp", "sn"]):
        s.cpara(f"C{index + 1}", 800 + 60 * index, 0, net, "vss", "2f" if net not in ("tail",) else "3f")
    return s


def cmfb():
    s = Sheet("cmfb")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "outp"), ("ipin", "outn"),
                      ("ipin", "vcm"), ("ipin", "vbp"), ("opin", "cmc")]:
        s.port(kind, net)
    s.mos("MTA", "pmos", 100, -250, "ta", "vbp", "vdd", "vdd", m=2, **P_UNIT, note="0.5 uA per pair")
    s.mos("MTB", "pmos", 500, -250, "tb", "vbp", "vdd", "vdd", m=2, **P_UNIT)
    s.mos("MA1", "pmos", 0, -100, "dump", "outp", "ta", "vdd", **SIZES["cmfb_pair"])
    s.mos("MA2", "pmos", 200, -100, "cmc", "vcm", "ta", "vdd", **SIZES["cmfb_pair"])
    s.mos("MB1", "pmos", 400, -100, "dump", "outn", "tb", "vdd", **SIZES["cmfb_pair"])
    s.mos("MB2", "pmos", 600, -100, "cmc", "vcm", "tb", "vdd", **SIZES["cmfb_pair"])
    s.mos("MD1", "nmos", 200, 100, "cmc", "cmc", "vss", "vss", m=2, **N_UNIT,
          note="mirrors 1:1 into M9, M10")
    s.mos("MD2", "nmos", 0, 100, "dump", "dump", "vss", "vss", m=2, **N_UNIT,
          note="matches MD1 drain voltage")
    for index, net in enumerate(["ta", "tb", "cmc", "dump"]):
        s.cpara(f"C{index + 1}", 800 + 60 * index, 0, net, "vss", "2f")
    return s


def pseudo_res():
    s = Sheet("pseudo_res")
    for kind, net in [("iopin", "a"), ("iopin", "b"), ("ipin", "rst"), ("iopin", "vss")]:
        s.port(kind, net)
    nodes = ["a", "n1", "n2", "n3", "b"]
    for pair in range(4):
        middle = f"m{pair + 1}"
        x = 200 * pair
        s.mos(f"MA{pair + 1}", "pmos", x, -100, middle, middle, nodes[pair], nodes[pair], **SIZES["pseudo"],
              note="own wells, four pairs: low cap across Cf" if pair == 0 else None)
        s.mos(f"MB{pair + 1}", "pmos", x, 100, middle, middle, nodes[pair + 1], nodes[pair + 1], **SIZES["pseudo"])
    s.mos("MR", "nmos", 1000, 0, "a", "rst", "b", "vss", **SIZES["reset"],
          note="reset switch, small junctions")
    for index, net in enumerate(["m1", "m2", "m3", "m4", "n1", "n2", "n3"]):
        s.cpara(f"C{index + 1}", 1200 + 60 * index, 0, net, "vss", "0.5f")
    return s


N_REF = dict(w="2u", l="8u")       # reference mirror unit, about 50 nA
DIVIDER = dict(w="0.5u", l="28u")  # one divider unit, about 85 kOhm


def bias():
    s = Sheet("bias")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ibias"), ("ipin", "rst_n"),
                      ("ipin", "cmp_en"), ("opin", "vcm"), ("opin", "vcmc"), ("opin", "rst"),
                      ("iopin", "ib_cmp"), ("iopin", "ib_bufc"), ("iopin", "ib_buff"),
                      ("opin", "vbp"), ("opin", "vcp"), ("opin", "vcn"), ("opin", "vbn")]:
        s.port(kind, net)

    # reference and sinks
    s.mos("MR", "nmos", 0, 200, "ibias", "ibias", "vss", "vss", m=16, **N_REF,
          note="wide, low vgs: less loss in the source shunt")
    s.mos("MS1", "nmos", 200, 200, "vbp", "ibias", "vss", "vss", m=4, **N_REF)
    s.mos("MKB", "nmos", 400, 200, "ib_bufc", "ibias", "vss", "vss", m=4, **N_REF, note="0.25 uA")
    s.mos("MKF", "nmos", 600, 200, "ib_buff", "ibias", "vss", "vss", m=4, **N_REF, note="0.25 uA")
    s.mos("MKC", "nmos", 800, 200, "kc", "ibias", "vss", "vss", m=8, **N_REF, note="0.5 uA")
    s.mos("MSW", "nmos", 800, 50, "ib_cmp", "cmp_en", "kc", "vss", w="1u", l="0.5u",
          note="zero sink while cmp_en is low")

    # pmos and nmos bias rails
    s.mos("MPB", "pmos", 200, -200, "vbp", "vbp", "vdd", "vdd", m=1, **P_UNIT)
    s.mos("MPN", "pmos", 400, -200, "vbn", "vbp", "vdd", "vdd", m=1, **P_UNIT)
    s.mos("MNB", "nmos", 400, -50, "vbn", "vbn", "vss", "vss", m=1, **N_UNIT, note="one load unit")
    s.mos("MPC", "pmos", 600, -200, "vcn", "vbp", "vdd", "vdd", m=1, **P_UNIT)
    s.mos("MNC", "nmos", 600, -50, "vcn", "vcn", "vss", "vss", w=VCN["w"], l=VCN["l"],
          note="sets load vds near 0.2 V")

    # divider for vcm, vcmc and vcp
    s.rhigh("R1", 1000, -300, "vdd", "vcm", bends=26, **DIVIDER, note="27 units")
    s.rhigh("R2", 1000, -200, "vcm", "cmref", bends=3, **DIVIDER, note="4 units")
    s.rhigh("R3", 1000, -100, "cmref", "vcp", bends=1, **DIVIDER, note="2 units")
    s.rhigh("R4", 1000, 0, "vcp", "vfloor", bends=0, **DIVIDER, note="1 unit")
    s.mos("MDV", "nmos", 1000, 150, "vfloor", "vfloor", "vss", "vss", w="1u", l="16u",
          note="divider floor tracks the nmos vth")
    s.cmim("CVM", 1200, -300, "vcm", "vss", w="18u", l="18u")
    s.cmim("CVP", 1200, -100, "vcp", "vss", w="18u", l="18u")

    # vcmc buffer
    s.mos("MBT", "pmos", 1500, -300, "bt", "vbp", "vdd", "vdd", m=2, **P_UNIT)
    s.mos("MB1", "pmos", 1400, -150, "bd", "cmref", "bt", "vdd", w="4u", l="2u")
    s.mos("MB2", "pmos", 1600, -150, "vcmc", "vcmc", "bt", "vdd", w="4u", l="2u")
    s.mos("MB3", "nmos", 1400, 0, "bd", "bd", "vss", "vss", w="2u", l="4u")
    s.mos("MB4", "nmos", 1600, 0, "vcmc", "bd", "vss", "vss", w="2u", l="4u")
    s.cmim("CVC", 1800, -150, "vcmc", "vss", w="25.8u", l="25.8u", note="1 pF, holds vcmc while the cds resets")

    # reset drive
    s.mos("MPI", "pmos", 2000, -100, "rst", "rst_n", "vdd", "vdd", w="0.5u", l="0.13u")
    s.mos("MNI", "nmos", 2000, 50, "rst", "rst_n", "vss", "vss", w="0.3u", l="0.13u")

    for index, net in enumerate(["ibias", "vbp", "vbn", "vcn", "kc", "bt", "bd", "cmref", "rst", "vfloor"]):
        s.cpara(f"C{index + 1}", 2200 + 60 * index, 0, net, "vss", "2f")
    return s


VCN = dict(w="0.4u", l="24u")

if __name__ == "__main__":
    for build in (cv_ota, cmfb, pseudo_res, bias):
        build().write(CELLS)
        print(f"wrote {build.__name__} into {CELLS}")
