v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -460 0 0 {name=p3 lab=outp}
C {ipin.sym} -800 -440 0 0 {name=p4 lab=outn}
C {ipin.sym} -800 -420 0 0 {name=p5 lab=vcmc}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=rst}
C {ipin.sym} -800 -380 0 0 {name=p7 lab=trk}
C {ipin.sym} -800 -360 0 0 {name=p8 lab=x}
C {opin.sym} -800 -340 0 0 {name=p9 lab=fa}
C {opin.sym} -800 -320 0 0 {name=p10 lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -240 0 0 {name=MIRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -240 0 0 {name=l2 lab=rst}
C {lab_pin.sym} -380 -210 0 1 {name=l3 lab=rstb}
C {lab_pin.sym} -380 -240 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -80 0 0 {name=MIRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -110 0 1 {name=l5 lab=rstb}
C {lab_pin.sym} -420 -80 0 0 {name=l6 lab=rst}
C {lab_pin.sym} -380 -50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 -80 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 80 0 0 {name=MITP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 50 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -420 80 0 0 {name=l10 lab=trk}
C {lab_pin.sym} -380 110 0 1 {name=l11 lab=trkb}
C {lab_pin.sym} -380 80 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 240 0 0 {name=MITN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 210 0 1 {name=l13 lab=trkb}
C {lab_pin.sym} -420 240 0 0 {name=l14 lab=trk}
C {lab_pin.sym} -380 270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MIXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -420 400 0 0 {name=l18 lab=x}
C {lab_pin.sym} -380 430 0 1 {name=l19 lab=xb}
C {lab_pin.sym} -380 400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 560 0 0 {name=MIXN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 530 0 1 {name=l21 lab=xb}
C {lab_pin.sym} -420 560 0 0 {name=l22 lab=x}
C {lab_pin.sym} -380 590 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -380 560 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -240 480 0 0 {name=CPX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -240 450 0 0 {name=l25 lab=xb}
C {lab_pin.sym} -240 510 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MA1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l27 lab=na1}
C {lab_pin.sym} -20 -460 0 0 {name=l28 lab=x}
C {lab_pin.sym} 20 -430 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 20 -460 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l31 lab=outn}
C {lab_pin.sym} -20 -300 0 0 {name=l32 lab=xb}
C {lab_pin.sym} 20 -270 0 1 {name=l33 lab=na1}
C {lab_pin.sym} 20 -300 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -460 0 0 {name=MA2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -490 0 1 {name=l35 lab=na1}
C {lab_pin.sym} 220 -460 0 0 {name=l36 lab=xb}
C {lab_pin.sym} 260 -430 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 260 -460 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=MA2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 220 -300 0 0 {name=l40 lab=x}
C {lab_pin.sym} 260 -270 0 1 {name=l41 lab=na1}
C {lab_pin.sym} 260 -300 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 -380 0 0 {name=CBA model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -410 0 0 {name=l43 lab=ma}
C {lab_pin.sym} 480 -350 0 0 {name=l44 lab=na1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -460 0 0 {name=MA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -490 0 1 {name=l45 lab=vcmc}
C {lab_pin.sym} 700 -460 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 740 -430 0 1 {name=l47 lab=ma}
C {lab_pin.sym} 740 -460 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -300 0 0 {name=MA3D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=l49 lab=ma}
C {lab_pin.sym} 700 -300 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 740 -270 0 1 {name=l51 lab=ma}
C {lab_pin.sym} 740 -300 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -460 0 0 {name=MA4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -490 0 1 {name=l53 lab=na2}
C {lab_pin.sym} 940 -460 0 0 {name=l54 lab=x}
C {lab_pin.sym} 980 -430 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 980 -460 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -300 0 0 {name=MA4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 940 -300 0 0 {name=l58 lab=xb}
C {lab_pin.sym} 980 -270 0 1 {name=l59 lab=na2}
C {lab_pin.sym} 980 -300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=MA5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 1 {name=l61 lab=na2}
C {lab_pin.sym} 1180 -460 0 0 {name=l62 lab=xb}
C {lab_pin.sym} 1220 -430 0 1 {name=l63 lab=ma}
C {lab_pin.sym} 1220 -460 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MA5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l65 lab=ma}
C {lab_pin.sym} 1180 -300 0 0 {name=l66 lab=x}
C {lab_pin.sym} 1220 -270 0 1 {name=l67 lab=na2}
C {lab_pin.sym} 1220 -300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 -380 0 0 {name=CAA model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -410 0 0 {name=l69 lab=fa}
C {lab_pin.sym} 1440 -350 0 0 {name=l70 lab=na2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -460 0 0 {name=MA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -490 0 1 {name=l71 lab=outn}
C {lab_pin.sym} 1660 -460 0 0 {name=l72 lab=trk}
C {lab_pin.sym} 1700 -430 0 1 {name=l73 lab=fa}
C {lab_pin.sym} 1700 -460 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -300 0 0 {name=MA6D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l75 lab=fa}
C {lab_pin.sym} 1660 -300 0 0 {name=l76 lab=trkb}
C {lab_pin.sym} 1700 -270 0 1 {name=l77 lab=fa}
C {lab_pin.sym} 1700 -300 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 -460 0 0 {name=CPA1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1920 -490 0 0 {name=l79 lab=na1}
C {lab_pin.sym} 1920 -430 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 -300 0 0 {name=CPA2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l81 lab=na2}
C {lab_pin.sym} 1920 -270 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 -460 0 0 {name=CPA3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 -490 0 0 {name=l83 lab=ma}
C {lab_pin.sym} 2080 -430 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 -300 0 0 {name=CPA4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 -330 0 0 {name=l85 lab=fa}
C {lab_pin.sym} 2080 -270 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l87 lab=nb1}
C {lab_pin.sym} -20 140 0 0 {name=l88 lab=x}
C {lab_pin.sym} 20 170 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 20 140 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l91 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l92 lab=xb}
C {lab_pin.sym} 20 330 0 1 {name=l93 lab=nb1}
C {lab_pin.sym} 20 300 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 140 0 0 {name=MB2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 110 0 1 {name=l95 lab=nb1}
C {lab_pin.sym} 220 140 0 0 {name=l96 lab=xb}
C {lab_pin.sym} 260 170 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 260 140 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 220 300 0 0 {name=l100 lab=x}
C {lab_pin.sym} 260 330 0 1 {name=l101 lab=nb1}
C {lab_pin.sym} 260 300 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 220 0 0 {name=CBB model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l103 lab=mb}
C {lab_pin.sym} 480 250 0 0 {name=l104 lab=nb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=MB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 110 0 1 {name=l105 lab=vcmc}
C {lab_pin.sym} 700 140 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 740 170 0 1 {name=l107 lab=mb}
C {lab_pin.sym} 740 140 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MB3D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l109 lab=mb}
C {lab_pin.sym} 700 300 0 0 {name=l110 lab=rstb}
C {lab_pin.sym} 740 330 0 1 {name=l111 lab=mb}
C {lab_pin.sym} 740 300 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 140 0 0 {name=MB4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 110 0 1 {name=l113 lab=nb2}
C {lab_pin.sym} 940 140 0 0 {name=l114 lab=x}
C {lab_pin.sym} 980 170 0 1 {name=l115 lab=outn}
C {lab_pin.sym} 980 140 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MB4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l117 lab=outn}
C {lab_pin.sym} 940 300 0 0 {name=l118 lab=xb}
C {lab_pin.sym} 980 330 0 1 {name=l119 lab=nb2}
C {lab_pin.sym} 980 300 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=MB5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l121 lab=nb2}
C {lab_pin.sym} 1180 140 0 0 {name=l122 lab=xb}
C {lab_pin.sym} 1220 170 0 1 {name=l123 lab=mb}
C {lab_pin.sym} 1220 140 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MB5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l125 lab=mb}
C {lab_pin.sym} 1180 300 0 0 {name=l126 lab=x}
C {lab_pin.sym} 1220 330 0 1 {name=l127 lab=nb2}
C {lab_pin.sym} 1220 300 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 220 0 0 {name=CAB model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 190 0 0 {name=l129 lab=fb}
C {lab_pin.sym} 1440 250 0 0 {name=l130 lab=nb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 140 0 0 {name=MB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 110 0 1 {name=l131 lab=outp}
C {lab_pin.sym} 1660 140 0 0 {name=l132 lab=trk}
C {lab_pin.sym} 1700 170 0 1 {name=l133 lab=fb}
C {lab_pin.sym} 1700 140 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MB6D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l135 lab=fb}
C {lab_pin.sym} 1660 300 0 0 {name=l136 lab=trkb}
C {lab_pin.sym} 1700 330 0 1 {name=l137 lab=fb}
C {lab_pin.sym} 1700 300 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 140 0 0 {name=CPB1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1920 110 0 0 {name=l139 lab=nb1}
C {lab_pin.sym} 1920 170 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 300 0 0 {name=CPB2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l141 lab=nb2}
C {lab_pin.sym} 1920 330 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 140 0 0 {name=CPB3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 110 0 0 {name=l143 lab=mb}
C {lab_pin.sym} 2080 170 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 300 0 0 {name=CPB4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 270 0 0 {name=l145 lab=fb}
C {lab_pin.sym} 2080 330 0 0 {name=l146 lab=vss}
T {CAA, CBA, CAB, CBB: 250 fF each, bottom plate (c1) on the near side} 400 -620 0 0 0.2 0.2 {}
T {M*6, M*3: NMOS only, fa/fb swing -0.3 to 1.1 V and must see no PMOS junction} 1560 -620 0 0 0.2 0.2 {}
T {M*3D, M*6D: half-size dummies on the complement, cancel the channel charge} 1560 -590 0 0 0.2 0.2 {}
T {M*1 to M*5: minimum L, 0.3u/0.6u, channel charge well under 1 fC} 0 -650 0 0 0.2 0.2 {}
T {M*6 conducts once fa/fb fall below about -0.25 V with its gate at 0. This only clips large steps before the trim converges} 1560 480 0 0 0.2 0.2 {}
