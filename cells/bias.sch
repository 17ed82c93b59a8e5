v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MR l=8u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {wide, low vgs: less loss in the source shunt} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MS1 l=8u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MKB l=8u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=ib_bufc}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=vss}
T {0.25 uA} 470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MKF l=8u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=ib_buff}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}
T {0.25 uA} 670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MKC l=8u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l17 lab=kc}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 820 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l20 lab=vss}
T {0.5 uA} 870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l21 lab=ib_cmp}
C {lab_pin.sym} 780 50 0 0 {name=l22 lab=cmp_en}
C {lab_pin.sym} 820 80 0 1 {name=l23 lab=kc}
C {lab_pin.sym} 820 50 0 1 {name=l24 lab=vss}
T {zero sink while cmp_en is low} 870 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 220 -170 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPN l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 420 -170 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 420 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNB l=24u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 380 -50 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 420 -20 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l36 lab=vss}
T {one load unit} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPC l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 620 -170 0 1 {name=l39 lab=vcn}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MNC l=24u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 580 -50 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 620 -20 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 -50 0 1 {name=l44 lab=vss}
T {sets load vds near 0.2 V} 670 -60 0 0 0.2 0.2 {}
T {vcm: vdd less a tail replica at its saturation edge, the input device's |vgs| and IR drops} 900 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MTV l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1020 -400 0 1 {name=l47 lab=vdd}
T {one tail unit, 0.25 uA; MSV takes 3/4 of it, so MTV sits at its saturation edge} 1080 -410 0 0 0.2 0.2 {}
N 1020 -370 1020 -350 {lab=tv}
N 1020 -350 1020 -330 {lab=tv}
C {lab_wire.sym} 1020 -350 0 0 {name=l48 sig_type=std_logic lab=tv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M1V l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -300 1060 -300 {lab=tv}
N 1060 -300 1060 -350 {lab=tv}
N 1060 -350 1020 -350 {lab=tv}
N 980 -300 960 -300 {lab=dv}
N 960 -300 960 -250 {lab=dv}
N 960 -250 1020 -250 {lab=dv}
N 1020 -270 1020 -250 {lab=dv}
N 1020 -250 1020 -230 {lab=dv}
C {lab_wire.sym} 960 -250 0 0 {name=l49 sig_type=std_logic lab=dv}
T {input device at the pair's current density, well on its source} 1080 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 -200 0 0 {name=RA w=0.5u l=28u b=5 m=1 model=rhigh body=vss spiceprefix=X}
T {6 units, about 0.12 V below the replica} 1060 -210 0 0 0.2 0.2 {}
N 1020 -170 1020 -150 {lab=vcm}
C {lab_pin.sym} 1020 -160 0 0 {name=l50 lab=vcm}
C {sg13g2_pr/rhigh.sym} 1020 -120 0 0 {name=RB w=0.5u l=28u b=2 m=1 model=rhigh body=vss spiceprefix=X}
T {3 units: vcmc reference 60 mV below vcm} 1060 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 -40 0 0 {name=RC w=0.5u l=28u b=6 m=1 model=rhigh body=vss spiceprefix=X}
N 1020 -90 1020 -70 {lab=cmref}
C {lab_pin.sym} 1020 -80 0 0 {name=l51 lab=cmref}
T {7 units: vcp about 0.2 V below vcm, centres the input drain between tail and output} 1060 -50 0 0 0.2 0.2 {}
N 1020 -10 1020 10 {lab=vcp}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MSV l=8u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 1020 70 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l55 lab=vss}
T {3/16 of the reference, 0.19 uA} 1060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CVM model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 1200 -270 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CVP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l59 lab=vcp}
C {lab_pin.sym} 1200 -70 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MBT l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1520 -270 0 1 {name=l63 lab=bt}
C {lab_pin.sym} 1520 -300 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l65 lab=bt}
C {lab_pin.sym} 1380 -150 0 0 {name=l66 lab=cmref}
C {lab_pin.sym} 1420 -120 0 1 {name=l67 lab=bd}
C {lab_pin.sym} 1420 -150 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l69 lab=bt}
C {lab_pin.sym} 1580 -150 0 0 {name=l70 lab=vcmc_sense}
C {lab_pin.sym} 1620 -120 0 1 {name=l71 lab=vcmc}
C {lab_pin.sym} 1620 -150 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l73 lab=bd}
C {lab_pin.sym} 1380 0 0 0 {name=l74 lab=bd}
C {lab_pin.sym} 1420 30 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l77 lab=vcmc}
C {lab_pin.sym} 1580 0 0 0 {name=l78 lab=bd}
C {lab_pin.sym} 1620 30 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -150 0 0 {name=CVC model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 0 {name=l81 lab=vcmc}
C {lab_pin.sym} 1800 -120 0 0 {name=l82 lab=vss}
T {1 pF, holds vcmc while the cds resets} 1840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l84 lab=rst_n}
C {lab_pin.sym} 2020 -70 0 1 {name=l85 lab=rst}
C {lab_pin.sym} 2020 -100 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 50 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 20 0 1 {name=l87 lab=rst}
C {lab_pin.sym} 1980 50 0 0 {name=l88 lab=rst_n}
C {lab_pin.sym} 2020 80 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2020 50 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} 2200 30 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 2260 30 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2320 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 2320 30 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2380 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l97 lab=vcn}
C {lab_pin.sym} 2380 30 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2440 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 0 {name=l99 lab=kc}
C {lab_pin.sym} 2440 30 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l101 lab=bt}
C {lab_pin.sym} 2500 30 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 0 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 0 {name=l103 lab=bd}
C {lab_pin.sym} 2560 30 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2620 0 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l105 lab=cmref}
C {lab_pin.sym} 2620 30 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2680 0 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 0 {name=l107 lab=rst}
C {lab_pin.sym} 2680 30 0 0 {name=l108 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=cmp_en}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vcm}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vcmc}
C {opin.sym} -400 -260 0 0 {name=p8 lab=rst}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ib_cmp}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ib_bufc}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ib_buff}
C {opin.sym} -400 -180 0 0 {name=p12 lab=vbp}
C {opin.sym} -400 -160 0 0 {name=p13 lab=vcp}
C {opin.sym} -400 -140 0 0 {name=p14 lab=vcn}
C {opin.sym} -400 -120 0 0 {name=p15 lab=vbn}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=vcmc_sense}
T {MS1: 1/4 of MR, 0.25 uA into MPB} 270 240 0 0 0.2 0.2 {}
T {MPB: the PMOS unit, 4u/4u at 0.25 uA; every vbp mirror counts in these units} 270 -210 0 0 0.2 0.2 {}
T {MPN: one unit into MNB for vbn} 470 -210 0 0 0.2 0.2 {}
T {MPC: one unit into MNC for vcn} 670 -210 0 0 0.2 0.2 {}
T {CVM, CVP: 0.5 pF each, hold vcm and vcp against the CMFB's and the cascodes' kicks} 1240 -330 0 0 0.2 0.2 {}
T {MBT: two units, 0.5 uA for the vcmc follower} 1560 -310 0 0 0.2 0.2 {}
T {MB1, MB2: follower pair, 4u/2u for a few mV of offset} 1440 -200 0 0 0.2 0.2 {}
T {vcmc_sense: MB2's gate, the follower's feedback input, tied to vcmc outside the cell so that a bench can break the loop} 1440 -220 0 0 0.2 0.2 {}
T {MB3, MB4: NMOS mirror of the follower, 2u/4u} 1440 40 0 0 0.2 0.2 {}
T {wire loads: 2 fF on each bias net and internal node} 2200 -80 0 0 0.2 0.2 {}
