v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 -560 -420 440 -420 440 260 -560 260 -560 -420 {dash=5}
P 4 5 480 -420 1100 -420 1100 260 480 260 480 -420 {dash=5}
P 4 5 1180 -420 2680 -420 2680 160 1180 160 1180 -420 {dash=5}
T {preamplifier} -550 -460 0 0 0.4 0.4 {}
T {latch} 490 -460 0 0 0.4 0.4 {}
T {output} 1190 -460 0 0 0.4 0.4 {}
T {MB0, MBT: 0.5 uA diode, tail 1 uA (m=2)} -540 -400 0 0 0.2 0.2 {}
T {MBE: minimum size; it only holds ib at vdd while cmp_en is low, which turns the tail off} -540 -380 0 0 0.2 0.2 {}
T {M1, M2: WL 3 um2 in weak inversion, 1.8 mV sigma for 16 fF on fa/fb (cds gain)} 0 -280 0 0 0.2 0.2 {}
T {M3 to M6: 1u/24u, gm/I 7 against 27 on M1/M2, mirror term about 0.55 mV. Longer L adds Miller load on fa/fb} -540 220 0 0 0.2 0.2 {}
T {M7, M8: 1u/1u, about 0.3 mV of offset. A long L puts the la/lb trip point near the inverter threshold and doubles it} 490 -400 0 0 0.2 0.2 {}
T {M9 to M12: 0.5u/0.13u; they pull la and lb to vdd well within half a strobe period, and their small drains add little load to the latch} 490 -380 0 0 0.2 0.2 {}
T {MOA*, MOB*, MOC*, MON*, MQ1*: 0.6u PMOS, 0.3u NMOS, minimum length, the PMOS twice as wide for a threshold near mid-supply} 1190 -400 0 0 0.2 0.2 {}
T {MOA*, MOB*: equal loads on la and lb, an unequal Miller load gave 0.6 mV of offset} 1190 -380 0 0 0.2 0.2 {}
T {y rises only once la and lb have split, never while they fall together} 1190 -360 0 0 0.2 0.2 {}
T {MQ2*: twice the width of MQ1, to drive the controller's input and its wire} 1190 -340 0 0 0.2 0.2 {}
C {iopin.sym} -660 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -660 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} 240 -140 0 0 {name=p4 lab=inn}
C {ipin.sym} -660 -420 0 0 {name=p5 lab=strobe}
C {ipin.sym} -660 -400 0 0 {name=p6 lab=cmp_en}
C {iopin.sym} -520 -250 0 1 {name=p7 lab=ib}
C {opin.sym} 2620 -50 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -300 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MBE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l5 lab=cmp_en}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 0 {name=MBT l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -140 -300 0 1 {name=l7 lab=vdd}
N -520 -250 -440 -250 {lab=ib}
N -440 -250 -380 -250 {lab=ib}
N -380 -250 -280 -250 {lab=ib}
N -280 -250 -200 -250 {lab=ib}
N -420 -300 -440 -300 {lab=ib}
N -440 -300 -440 -250 {lab=ib}
N -380 -270 -380 -250 {lab=ib}
N -280 -270 -280 -250 {lab=ib}
N -180 -300 -200 -300 {lab=ib}
N -200 -300 -200 -250 {lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -140 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -140 -270 -140 -200 {lab=tail}
N -140 -200 120 -200 {lab=tail}
N 120 -200 140 -200 {lab=tail}
N 140 -200 360 -200 {lab=tail}
N 360 -200 380 -200 {lab=tail}
N 120 -170 120 -200 {lab=tail}
N 360 -170 360 -200 {lab=tail}
N 120 -140 140 -140 {lab=tail}
N 140 -140 140 -200 {lab=tail}
N 360 -140 380 -140 {lab=tail}
N 380 -140 380 -200 {lab=tail}
N -20 -140 80 -140 {lab=inp}
N 240 -140 320 -140 {lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M3 l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 160 0 0 {name=M4 l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 360 160 0 1 {name=l11 lab=vss}
N 120 -110 120 100 {lab=da}
N 120 100 120 130 {lab=da}
N 80 160 60 160 {lab=da}
N 60 160 60 100 {lab=da}
N 60 100 120 100 {lab=da}
N 120 100 560 100 {lab=da}
N 560 100 560 160 {lab=da}
N 560 160 580 160 {lab=da}
N 360 -110 360 80 {lab=db}
N 360 80 360 130 {lab=db}
N 320 160 300 160 {lab=db}
N 300 160 300 80 {lab=db}
N 300 80 360 80 {lab=db}
N 360 80 960 80 {lab=db}
N 960 80 960 160 {lab=db}
N 960 160 980 160 {lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M5 l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 620 160 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M6 l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1020 160 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 620 -140 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 -140 0 1 {name=l19 lab=vdd}
N 620 -110 620 -60 {lab=la}
N 620 -60 620 130 {lab=la}
N 620 -60 960 -60 {lab=la}
N 960 -60 960 -140 {lab=la}
N 960 -140 980 -140 {lab=la}
N 1020 -110 1020 -40 {lab=lb}
N 1020 -40 1020 130 {lab=lb}
N 1020 -40 560 -40 {lab=lb}
N 560 -40 560 -140 {lab=lb}
N 560 -140 580 -140 {lab=lb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=strobe}
C {lab_pin.sym} 620 -270 0 1 {name=l23 lab=la}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -330 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 780 -300 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 740 -300 0 0 {name=l26 lab=cmp_en}
C {lab_pin.sym} 780 -270 0 1 {name=l27 lab=la}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 900 -300 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 860 -300 0 0 {name=l30 lab=cmp_en}
C {lab_pin.sym} 900 -270 0 1 {name=l31 lab=lb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 lab=lb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -140 0 0 {name=MOAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1320 -140 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MOAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1320 40 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1240 -80 0 0 {name=l40 lab=la}
N 1240 -80 1260 -80 {lab=la}
N 1260 -140 1260 -80 {lab=la}
N 1260 -80 1260 40 {lab=la}
N 1260 -140 1280 -140 {lab=la}
N 1260 40 1280 40 {lab=la}
N 1320 -110 1320 -50 {lab=lan}
N 1320 -50 1320 10 {lab=lan}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -140 0 0 {name=MOBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1520 -140 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MOBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 40 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1440 -110 0 0 {name=l45 lab=lb}
N 1440 -110 1460 -110 {lab=lb}
N 1460 -140 1460 -110 {lab=lb}
N 1460 -110 1460 40 {lab=lb}
N 1460 -140 1480 -140 {lab=lb}
N 1460 40 1480 40 {lab=lb}
N 1520 -110 1520 -80 {lab=lbn}
N 1520 -80 1520 10 {lab=lbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -140 0 0 {name=MOCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1720 -140 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 40 0 0 {name=MOCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1720 40 0 1 {name=l49 lab=vss}
N 1520 -80 1660 -80 {lab=lbn}
N 1660 -140 1660 -80 {lab=lbn}
N 1660 -80 1660 40 {lab=lbn}
N 1660 -140 1680 -140 {lab=lbn}
N 1660 40 1680 40 {lab=lbn}
N 1720 -110 1720 -80 {lab=lbb}
N 1720 -80 1720 10 {lab=lbb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MON1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -140 0 0 {name=MON2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -140 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 40 0 0 {name=MON1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1920 40 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=MON2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2120 40 0 1 {name=l56 lab=vss}
N 1720 -80 1840 -80 {lab=lbb}
N 1840 -300 1840 -80 {lab=lbb}
N 1840 -80 1840 40 {lab=lbb}
N 1840 -300 1880 -300 {lab=lbb}
N 1840 40 1880 40 {lab=lbb}
N 1920 -270 1920 -170 {lab=ny}
N 1320 -50 1860 -50 {lab=lan}
N 1860 -50 2060 -50 {lab=lan}
N 1860 -50 1860 -140 {lab=lan}
N 1860 -140 1880 -140 {lab=lan}
N 2060 -50 2060 40 {lab=lan}
N 2060 40 2080 40 {lab=lan}
N 1920 -110 1920 -20 {lab=y}
N 1920 -20 1920 10 {lab=y}
N 1920 -20 2120 -20 {lab=y}
N 2120 10 2120 -20 {lab=y}
N 2120 -20 2260 -20 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -140 0 0 {name=MQ1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2320 -140 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 40 0 0 {name=MQ1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2320 40 0 1 {name=l60 lab=vss}
N 2260 -140 2260 -20 {lab=y}
N 2260 -20 2260 40 {lab=y}
N 2260 -140 2280 -140 {lab=y}
N 2260 40 2280 40 {lab=y}
N 2320 -110 2320 -50 {lab=yb}
N 2320 -50 2320 10 {lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -140 0 0 {name=MQ2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2520 -140 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 40 0 0 {name=MQ2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2520 40 0 1 {name=l64 lab=vss}
N 2320 -50 2460 -50 {lab=yb}
N 2460 -140 2460 -50 {lab=yb}
N 2460 -50 2460 40 {lab=yb}
N 2460 -140 2480 -140 {lab=yb}
N 2460 40 2480 40 {lab=yb}
N 2520 -110 2520 -50 {lab=out}
N 2520 -50 2520 10 {lab=out}
N 2520 -50 2620 -50 {lab=out}
C {lab_wire.sym} -40 -200 0 0 {name=l65 sig_type=std_logic lab=tail}
C {lab_wire.sym} 240 100 0 0 {name=l66 sig_type=std_logic lab=da}
C {lab_wire.sym} 480 80 0 0 {name=l67 sig_type=std_logic lab=db}
C {lab_wire.sym} 760 -60 0 0 {name=l68 sig_type=std_logic lab=la}
C {lab_wire.sym} 760 -40 0 0 {name=l69 sig_type=std_logic lab=lb}
C {lab_wire.sym} 1400 -50 0 0 {name=l70 sig_type=std_logic lab=lan}
C {lab_wire.sym} 1600 -80 0 0 {name=l71 sig_type=std_logic lab=lbn}
C {lab_wire.sym} 1780 -80 0 0 {name=l72 sig_type=std_logic lab=lbb}
C {lab_wire.sym} 1920 -220 0 0 {name=l73 sig_type=std_logic lab=ny}
C {lab_wire.sym} 2200 -20 0 0 {name=l74 sig_type=std_logic lab=y}
C {lab_wire.sym} 2400 -50 0 0 {name=l75 sig_type=std_logic lab=yb}
