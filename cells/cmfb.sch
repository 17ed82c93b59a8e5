v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MTA l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -250 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 -220 0 1 {name=l3 lab=ta}
C {lab_pin.sym} 120 -250 0 1 {name=l4 lab=vdd}
T {0.5 uA per pair} 170 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MTB l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 -250 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 520 -220 0 1 {name=l7 lab=tb}
C {lab_pin.sym} 520 -250 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MA1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=ta}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=dump}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MA2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=ta}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 220 -70 0 1 {name=l15 lab=cmc}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=tb}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=dump}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=tb}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=cmc}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MD1 l=24u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l25 lab=cmc}
C {lab_pin.sym} 180 100 0 0 {name=l26 lab=cmc}
C {lab_pin.sym} 220 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l28 lab=vss}
T {mirrors 1:1 into M9, M10} 270 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MD2 l=24u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l29 lab=dump}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=dump}
C {lab_pin.sym} 20 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l32 lab=vss}
T {matches MD1 drain voltage} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=ta}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l35 lab=tb}
C {lab_pin.sym} 860 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=cmc}
C {lab_pin.sym} 920 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l39 lab=dump}
C {lab_pin.sym} 980 30 0 0 {name=l40 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -280 0 0 {name=p7 lab=cmc}
T {MA1 to MB2: 4u/2u pairs in weak inversion, L = 2u against offset between the CMFB's and the servo's targets} 0 -330 0 0 0.2 0.2 {}
T {wire loads: 2 fF on each internal net} 800 -80 0 0 0.2 0.2 {}
