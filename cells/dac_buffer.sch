v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias unit} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPB l=4u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=ib}
N 20 -270 20 -240 {lab=ib}
N 20 -240 -40 -240 {lab=ib}
N -40 -240 -40 -300 {lab=ib}
N -40 -300 -20 -300 {lab=ib}
T {MPB: 5 units for the bias cell's 0.25 uA; every PMOS here counts in 1u x 4u units of 0.05 uA} -100 -390 0 0 0.2 0.2 {}
T {cascode and sink biases} 180 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPC l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MNCD l=24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l8 lab=vss}
N 220 -270 220 -220 {lab=vbnc}
N 220 -220 220 -180 {lab=vbnc}
N 180 -150 160 -150 {lab=vbnc}
N 160 -150 160 -220 {lab=vbnc}
N 160 -220 220 -220 {lab=vbnc}
C {lab_pin.sym} 220 -220 0 1 {name=l9 lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPCD l=22u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MNC l=24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l12 lab=vbnc}
C {lab_pin.sym} 420 -120 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l14 lab=vss}
N 420 -270 420 -240 {lab=vbpc}
N 420 -240 420 -180 {lab=vbpc}
N 380 -300 360 -300 {lab=vbpc}
N 360 -300 360 -240 {lab=vbpc}
N 360 -240 420 -240 {lab=vbpc}
C {lab_pin.sym} 420 -240 0 1 {name=l15 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPS l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MNS l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l20 lab=vss}
N 620 -270 620 -220 {lab=vbns}
N 620 -220 620 -180 {lab=vbns}
N 580 -150 560 -150 {lab=vbns}
N 560 -150 560 -220 {lab=vbns}
N 560 -220 620 -220 {lab=vbns}
C {lab_pin.sym} 620 -220 0 1 {name=l21 lab=vbns}
T {MPC, MPS: one unit each into the diodes} 180 -80 0 0 0.2 0.2 {}
T {MNCD, MNC: L = 24u weak diodes, so vbnc puts f1, f2 near 0.15 V,} 180 -60 0 0 0.2 0.2 {}
T {between MN3/MN4's saturation voltage and o1 less MN6's} 180 -45 0 0 0.2 0.2 {}
T {MPCD: L = 22u, leaves 0.2 V across MP7/MP8 at 1.2 V, inside the window that MP9/MP10 leave} 180 -25 0 0 0.2 0.2 {}
T {MNS: the sink unit, 2u x 8u at 0.05 uA} 180 -5 0 0 0.2 0.2 {}
T {input pair} 780 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPT l=4u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l24 lab=ib}
T {MPT: 3 units, 0.15 uA tail} 940 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l25 lab=in}
C {lab_pin.sym} 820 -150 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -150 0 0 {name=l27 lab=fb}
C {lab_pin.sym} 1020 -150 0 1 {name=l28 lab=vdd}
N 920 -270 920 -220 {lab=tail}
N 820 -220 920 -220 {lab=tail}
N 920 -220 1020 -220 {lab=tail}
N 820 -220 820 -180 {lab=tail}
N 1020 -220 1020 -180 {lab=tail}
C {lab_wire.sym} 920 -220 0 0 {name=l29 sig_type=std_logic lab=tail}
N 1020 -120 1020 80 {lab=f1}
N 1020 80 1220 80 {lab=f1}
N 820 -120 820 240 {lab=f2}
N 820 240 1440 240 {lab=f2}
N 1440 240 1440 80 {lab=f2}
N 1440 80 1520 80 {lab=f2}
T {MP1, MP2: 10u/1u, bulk on vdd; body effect lifts the tail at in = 0 V so the pair stays saturated when hot} 700 280 0 0 0.2 0.2 {}
T {folded cascode} 1180 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP7 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP9 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l32 lab=vbpc}
C {lab_pin.sym} 1220 -200 0 1 {name=l33 lab=vdd}
N 1220 -270 1220 -250 {lab=y1}
N 1220 -250 1220 -230 {lab=y1}
C {lab_wire.sym} 1220 -250 0 0 {name=l34 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN5 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=vbnc}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
N 1220 -170 1220 -100 {lab=x1}
N 1220 -100 1220 -30 {lab=x1}
C {lab_wire.sym} 1220 -100 0 0 {name=l37 sig_type=std_logic lab=x1}
N 1220 -100 1140 -100 {lab=x1}
N 1140 -100 1140 -300 {lab=x1}
N 1140 -300 1180 -300 {lab=x1}
N 1140 -300 1140 -360 {lab=x1}
N 1140 -360 1440 -360 {lab=x1}
N 1440 -360 1440 -300 {lab=x1}
N 1440 -300 1480 -300 {lab=x1}
C {sg13g2_pr/cap_cpara.sym} 1300 -70 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
N 1220 -100 1300 -100 {lab=x1}
C {lab_pin.sym} 1300 -40 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN3 l=8u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l39 lab=vbns}
C {lab_pin.sym} 1220 180 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l41 lab=vss}
N 1220 30 1220 80 {lab=f1}
N 1220 80 1220 120 {lab=f1}
C {lab_wire.sym} 1220 80 0 0 {name=l42 sig_type=std_logic lab=f1}
C {sg13g2_pr/cap_cpara.sym} 1300 110 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
N 1220 80 1300 80 {lab=f1}
C {lab_pin.sym} 1300 140 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP8 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP10 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 1520 -200 0 1 {name=l47 lab=vdd}
N 1520 -270 1520 -250 {lab=y2}
N 1520 -250 1520 -230 {lab=y2}
C {lab_wire.sym} 1520 -250 0 0 {name=l48 sig_type=std_logic lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN6 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 1520 0 0 1 {name=l50 lab=vss}
N 1520 -170 1520 -100 {lab=o1}
N 1520 -100 1520 -30 {lab=o1}
C {lab_wire.sym} 1520 -100 0 0 {name=l51 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MN4 l=8u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l52 lab=vbns}
C {lab_pin.sym} 1520 180 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=l54 lab=vss}
N 1520 30 1520 80 {lab=f2}
N 1520 80 1520 120 {lab=f2}
C {lab_wire.sym} 1520 80 0 0 {name=l55 sig_type=std_logic lab=f2}
C {sg13g2_pr/cap_cpara.sym} 1600 110 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
N 1520 80 1600 80 {lab=f2}
C {lab_pin.sym} 1600 140 0 1 {name=l56 lab=vss}
T {MP7, MP8: mirror from x1, 1u/8u for enough |vgs| to keep MP9/MP10 saturated above them} 1100 -470 0 0 0.2 0.2 {}
T {MP9, MP10: cascodes, 2u/4u} 1100 -450 0 0 0.2 0.2 {}
T {MN5, MN6: 4u/8u cascodes, wide for a low saturation voltage under o1} 1100 300 0 0 0.2 0.2 {}
T {MN3, MN4: 4 sink units for 0.2 uA, wide for a low saturation voltage} 1100 320 0 0 0.2 0.2 {}
T {output stage} 1700 -420 0 0 0.3 0.3 {}
N 1520 -100 1580 -100 {lab=o1}
N 1580 -100 1620 -100 {lab=o1}
N 1620 -100 1760 -100 {lab=o1}
N 1760 -100 1760 100 {lab=o1}
N 1760 100 1780 100 {lab=o1}
C {sg13g2_pr/cap_cpara.sym} 1580 -70 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1580 -40 0 1 {name=l57 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 -160 2 0 {name=CC model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
N 1620 -130 1620 -100 {lab=o1}
N 1620 -190 1620 -240 {lab=cz}
N 1620 -240 1720 -240 {lab=cz}
N 1720 -240 1720 -220 {lab=cz}
C {lab_wire.sym} 1620 -240 0 0 {name=l58 sig_type=std_logic lab=cz}
C {sg13g2_pr/rhigh.sym} 1720 -190 0 0 {name=RZ w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
N 1720 -160 1720 -140 {lab=out}
N 1720 -140 1820 -140 {lab=out}
T {CC 0.8 pF, RZ 250k puts the zero in the left half plane} 1560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPO l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 -300 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l61 lab=ib}
N 1820 -270 1820 -140 {lab=out}
N 1820 -140 1820 70 {lab=out}
C {lab_pin.sym} 1820 -140 0 1 {name=l62 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l64 lab=vss}
T {MPO: 4 units, 0.2 uA, more than the 0.15 uA tail that slews o1,} 1860 -280 0 0 0.2 0.2 {}
T {so that CC cannot drag out below vss when a code step turns MNO off} 1860 -260 0 0 0.2 0.2 {}
T {MNO: short L for its higher Vth, keeps o1 above MN4 and MN6 at code 31 and pulls out below 1 mV at code 0} 1860 100 0 0 0.2 0.2 {}
T {wire loads} 1900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 1 {name=l67 lab=out}
C {lab_pin.sym} 2000 -170 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 1 {name=l69 lab=in}
C {lab_pin.sym} 2100 -170 0 1 {name=l70 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ib}
