v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPB l=4u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPC l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -300 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=vbnc}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNCD l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=vbnc}
C {lab_pin.sym} 180 100 0 1 {name=l10 lab=vbnc}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPCD l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -300 0 1 {name=l14 lab=vbpc}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=vbpc}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNC l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=vbpc}
C {lab_pin.sym} 380 100 0 1 {name=l18 lab=vbnc}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=vss}
T {1u x 4u PMOS units of 0.05 uA mirrored from MPB, MPO 0.15 uA} -100 -380 0 0 0.2 0.2 {}
T {MNCD, MPCD: weak long diodes leave about 0.14 V across MN3/MN4 and 0.24 V across MP7/MP8} 180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPT l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -300 0 1 {name=l22 lab=ib}
C {lab_pin.sym} 720 -270 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 580 -150 0 1 {name=l26 lab=fb}
C {lab_pin.sym} 620 -120 0 1 {name=l27 lab=f1}
C {lab_pin.sym} 620 -150 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 780 -150 0 1 {name=l30 lab=in}
C {lab_pin.sym} 820 -120 0 1 {name=l31 lab=f2}
C {lab_pin.sym} 820 -150 0 1 {name=l32 lab=vdd}
T {MP1/MP2: bulk on vdd, body effect lifts the tail at in = 0 V so the pair stays saturated when hot} 580 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MP7 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1080 -300 0 1 {name=l34 lab=ib}
C {lab_pin.sym} 1120 -270 0 1 {name=l35 lab=y1}
C {lab_pin.sym} 1120 -300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MP8 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 -300 0 1 {name=l38 lab=ib}
C {lab_pin.sym} 1320 -270 0 1 {name=l39 lab=y2}
C {lab_pin.sym} 1320 -300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -180 0 0 {name=MP9 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 1 {name=l41 lab=y1}
C {lab_pin.sym} 1080 -180 0 1 {name=l42 lab=vbpc}
C {lab_pin.sym} 1120 -150 0 1 {name=l43 lab=x1}
C {lab_pin.sym} 1120 -180 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -180 0 0 {name=MP10 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l45 lab=y2}
C {lab_pin.sym} 1280 -180 0 1 {name=l46 lab=vbpc}
C {lab_pin.sym} 1320 -150 0 1 {name=l47 lab=o1}
C {lab_pin.sym} 1320 -180 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -20 0 0 {name=MN5 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l49 lab=x1}
C {lab_pin.sym} 1080 -20 0 1 {name=l50 lab=vbnc}
C {lab_pin.sym} 1120 10 0 1 {name=l51 lab=f1}
C {lab_pin.sym} 1120 -20 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -20 0 0 {name=MN6 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -50 0 1 {name=l53 lab=o1}
C {lab_pin.sym} 1280 -20 0 1 {name=l54 lab=vbnc}
C {lab_pin.sym} 1320 10 0 1 {name=l55 lab=f2}
C {lab_pin.sym} 1320 -20 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l57 lab=f1}
C {lab_pin.sym} 1080 100 0 1 {name=l58 lab=x1}
C {lab_pin.sym} 1120 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l61 lab=f2}
C {lab_pin.sym} 1280 100 0 1 {name=l62 lab=x1}
C {lab_pin.sym} 1320 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l64 lab=vss}
T {MN3/MN4: narrow so x1 sits near o1 and MN5/MN6 see equal drain voltages} 1360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1680 100 0 1 {name=l66 lab=o1}
C {lab_pin.sym} 1720 130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MPO l=4u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1680 -300 0 1 {name=l70 lab=ib}
C {lab_pin.sym} 1720 -270 0 1 {name=l71 lab=out}
C {lab_pin.sym} 1720 -300 0 1 {name=l72 lab=vdd}
T {MNO: short L for its higher Vth, keeps o1 above f2 at code 31 and pulls out below 1 mV at code 0} 1760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=CC model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l73 lab=o1}
C {lab_pin.sym} 1500 -70 0 1 {name=l74 lab=cz}
C {sg13g2_pr/rhigh.sym} 1500 50 0 0 {name=RZ w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1500 20 0 1 {name=l75 lab=cz}
C {lab_pin.sym} 1500 80 0 1 {name=l76 lab=out}
T {CC 0.8 pF, RZ 250k puts the zero in the left half plane} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 1 {name=l77 lab=o1}
C {lab_pin.sym} 1900 -170 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 1 {name=l79 lab=f1}
C {lab_pin.sym} 2000 -170 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -200 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 1 {name=l81 lab=f2}
C {lab_pin.sym} 2100 -170 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 1 {name=l83 lab=out}
C {lab_pin.sym} 2200 -170 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 1 {name=l85 lab=in}
C {lab_pin.sym} 2300 -170 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -200 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 1 {name=l87 lab=x1}
C {lab_pin.sym} 2400 -170 0 1 {name=l88 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ib}
