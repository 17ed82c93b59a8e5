v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MT l=4u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vdd}
T {tail 4 uA, 16 units} 270 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1 l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=sp}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=xp}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=tail}
T {input pair: two 16u fingers, well on the tail; W/L 32 in weak inversion trades flicker against gate leakage} 70 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M2 l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 -250 0 0 {name=l10 lab=sn}
C {lab_pin.sym} 420 -220 0 1 {name=l11 lab=xn}
C {lab_pin.sym} 420 -250 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=xp}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vdd}
T {|vgs| close to M1} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M4 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=xn}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M5 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l21 lab=outp}
C {lab_pin.sym} -20 50 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 20 80 0 1 {name=l23 lab=yp}
C {lab_pin.sym} 20 50 0 1 {name=l24 lab=vss}
T {weak inversion, low vdsat} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=M6 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 380 50 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 420 80 0 1 {name=l27 lab=yn}
C {lab_pin.sym} 420 50 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=24u w=3u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=yp}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=vss}
T {fixed load 1.5 uA, long for 1/f} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=24u w=3u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=yn}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M9 l=24u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=yp}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 220 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vss}
T {CMFB share 0.5 uA} 270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=24u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=yn}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=cmc}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 800 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l47 lab=xp}
C {lab_pin.sym} 860 30 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l49 lab=xn}
C {lab_pin.sym} 920 30 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l51 lab=yp}
C {lab_pin.sym} 980 30 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l53 lab=yn}
C {lab_pin.sym} 1040 30 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 1100 30 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 0 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1160 30 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 0 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 1220 30 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 0 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 1280 30 0 0 {name=l62 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=sp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=sn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=vcp}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=vcn}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=vbn}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=cmc}
C {opin.sym} -400 -180 0 0 {name=p12 lab=tail}
