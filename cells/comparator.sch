v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -440 0 0 {name=p4 lab=inn}
C {ipin.sym} -700 -420 0 0 {name=p5 lab=strobe}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=cmp_en}
C {iopin.sym} -700 -380 0 0 {name=p7 lab=ib}
C {opin.sym} -700 -360 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -380 -270 0 1 {name=l3 lab=ib}
C {lab_pin.sym} -380 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 0 {name=MBT l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -180 -300 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -140 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -140 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MBE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -420 -100 0 0 {name=l10 lab=cmp_en}
C {lab_pin.sym} -380 -70 0 1 {name=l11 lab=ib}
C {lab_pin.sym} -380 -100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -400 60 0 0 {name=CPB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} -400 90 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 80 -140 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 120 -110 0 1 {name=l17 lab=da}
C {lab_pin.sym} 120 -140 0 1 {name=l18 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -140 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -170 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 320 -140 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 360 -110 0 1 {name=l21 lab=db}
C {lab_pin.sym} 360 -140 0 1 {name=l22 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M3 l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l23 lab=da}
C {lab_pin.sym} 80 160 0 0 {name=l24 lab=da}
C {lab_pin.sym} 120 190 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 160 0 0 {name=M4 l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 130 0 1 {name=l27 lab=db}
C {lab_pin.sym} 320 160 0 0 {name=l28 lab=db}
C {lab_pin.sym} 360 190 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 360 160 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -300 0 0 {name=CPT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 560 -270 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 0 0 0 {name=CPA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l33 lab=da}
C {lab_pin.sym} 560 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 160 0 0 {name=CPD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 130 0 0 {name=l35 lab=db}
C {lab_pin.sym} 560 190 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M5 l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l37 lab=la}
C {lab_pin.sym} 780 160 0 0 {name=l38 lab=da}
C {lab_pin.sym} 820 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M6 l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l41 lab=lb}
C {lab_pin.sym} 1020 160 0 0 {name=l42 lab=db}
C {lab_pin.sym} 1060 190 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 780 -140 0 0 {name=l46 lab=lb}
C {lab_pin.sym} 820 -110 0 1 {name=l47 lab=la}
C {lab_pin.sym} 820 -140 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -140 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 -140 0 0 {name=l50 lab=la}
C {lab_pin.sym} 1060 -110 0 1 {name=l51 lab=lb}
C {lab_pin.sym} 1060 -140 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 780 -340 0 0 {name=l54 lab=strobe}
C {lab_pin.sym} 820 -310 0 1 {name=l55 lab=la}
C {lab_pin.sym} 820 -340 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -340 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 -340 0 0 {name=l58 lab=strobe}
C {lab_pin.sym} 1060 -310 0 1 {name=l59 lab=lb}
C {lab_pin.sym} 1060 -340 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -520 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -550 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 780 -520 0 0 {name=l62 lab=cmp_en}
C {lab_pin.sym} 820 -490 0 1 {name=l63 lab=la}
C {lab_pin.sym} 820 -520 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -520 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -550 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 -520 0 0 {name=l66 lab=cmp_en}
C {lab_pin.sym} 1060 -490 0 1 {name=l67 lab=lb}
C {lab_pin.sym} 1060 -520 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1240 0 0 0 {name=CPLA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 0 {name=l69 lab=la}
C {lab_pin.sym} 1240 30 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 160 0 0 {name=CPLB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 130 0 0 {name=l71 lab=lb}
C {lab_pin.sym} 1240 190 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -140 0 0 {name=MOAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1460 -140 0 0 {name=l74 lab=la}
C {lab_pin.sym} 1500 -110 0 1 {name=l75 lab=lan}
C {lab_pin.sym} 1500 -140 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 40 0 0 {name=MOAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 10 0 1 {name=l77 lab=lan}
C {lab_pin.sym} 1460 40 0 0 {name=l78 lab=la}
C {lab_pin.sym} 1500 70 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1500 40 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 300 0 0 {name=MOBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1460 300 0 0 {name=l82 lab=lb}
C {lab_pin.sym} 1500 330 0 1 {name=l83 lab=lbn}
C {lab_pin.sym} 1500 300 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 480 0 0 {name=MOBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 450 0 1 {name=l85 lab=lbn}
C {lab_pin.sym} 1460 480 0 0 {name=l86 lab=lb}
C {lab_pin.sym} 1500 510 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1500 480 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 300 0 0 {name=MOCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1700 300 0 0 {name=l90 lab=lbn}
C {lab_pin.sym} 1740 330 0 1 {name=l91 lab=lbb}
C {lab_pin.sym} 1740 300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 480 0 0 {name=MOCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 450 0 1 {name=l93 lab=lbb}
C {lab_pin.sym} 1700 480 0 0 {name=l94 lab=lbn}
C {lab_pin.sym} 1740 510 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1740 480 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=MON1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -330 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1940 -300 0 0 {name=l98 lab=lbb}
C {lab_pin.sym} 1980 -270 0 1 {name=l99 lab=ny}
C {lab_pin.sym} 1980 -300 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -140 0 0 {name=MON2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -170 0 1 {name=l101 lab=ny}
C {lab_pin.sym} 1940 -140 0 0 {name=l102 lab=lan}
C {lab_pin.sym} 1980 -110 0 1 {name=l103 lab=y}
C {lab_pin.sym} 1980 -140 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 40 0 0 {name=MON1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 10 0 1 {name=l105 lab=y}
C {lab_pin.sym} 1940 40 0 0 {name=l106 lab=lbb}
C {lab_pin.sym} 1980 70 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1980 40 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 40 0 0 {name=MON2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l109 lab=y}
C {lab_pin.sym} 2180 40 0 0 {name=l110 lab=lan}
C {lab_pin.sym} 2220 70 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2220 40 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -140 0 0 {name=MQ1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2420 -140 0 0 {name=l114 lab=y}
C {lab_pin.sym} 2460 -110 0 1 {name=l115 lab=yb}
C {lab_pin.sym} 2460 -140 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 40 0 0 {name=MQ1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 10 0 1 {name=l117 lab=yb}
C {lab_pin.sym} 2420 40 0 0 {name=l118 lab=y}
C {lab_pin.sym} 2460 70 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2460 40 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -140 0 0 {name=MQ2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2660 -140 0 0 {name=l122 lab=yb}
C {lab_pin.sym} 2700 -110 0 1 {name=l123 lab=out}
C {lab_pin.sym} 2700 -140 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 40 0 0 {name=MQ2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 10 0 1 {name=l125 lab=out}
C {lab_pin.sym} 2660 40 0 0 {name=l126 lab=yb}
C {lab_pin.sym} 2700 70 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2700 40 0 1 {name=l128 lab=vss}
T {MB0, MBT: 0.5 uA diode, tail 1 uA (m=2)} -420 -400 0 0 0.2 0.2 {}
T {M1, M2: WL 3 um2 in weak inversion, 1.8 mV sigma for 16 fF on fa/fb (cds gain)} 60 -260 0 0 0.2 0.2 {}
T {M3 to M6: 1u/24u, gm/I 7 against 27 on M1/M2, mirror term about 0.55 mV. Longer L adds Miller load on fa/fb} 60 260 0 0 0.2 0.2 {}
T {M7, M8: 1u/1u, about 0.3 mV of offset. A long L puts the la/lb trip point near the inverter threshold and doubles it} 760 -240 0 0 0.2 0.2 {}
T {MOA*, MOB*: equal loads on la and lb, an unequal Miller load gave 0.6 mV of offset} 1440 160 0 0 0.2 0.2 {}
T {y rises only once la and lb have split, never while they fall together} 1440 190 0 0 0.2 0.2 {}
