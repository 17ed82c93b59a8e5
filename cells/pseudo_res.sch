v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MA1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=m1}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=m1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=a}
T {own wells, four pairs: low cap across Cf} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MB1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=m1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=m1}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MA2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=m2}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=m2}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MB2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=m2}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=m2}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MA3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=m3}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=m3}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MB3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=m3}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=m3}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MA4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=m4}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=m4}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MB4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=b}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=m4}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=m4}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MR l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 lab=a}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 1020 30 0 1 {name=l35 lab=b}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=vss}
T {reset switch, small junctions} 1070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 1200 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l39 lab=m2}
C {lab_pin.sym} 1260 30 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 0 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l41 lab=m3}
C {lab_pin.sym} 1320 30 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 0 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l43 lab=m4}
C {lab_pin.sym} 1380 30 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 0 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 1440 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l47 lab=n2}
C {lab_pin.sym} 1500 30 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 1560 30 0 0 {name=l50 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=rst}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
