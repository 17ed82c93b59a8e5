v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CP, CN: 14.1u x 14.1u, 300 fF, so that C/(C + Cp) stays above 0.9 at the bcs cap corner against 27 fF of comparator input and wire} -120 -300 0 0 0.2 0.2 {}
T {bottom plate (c1) on the output, where its stray only loads the amplifier} -120 -280 0 0 0.2 0.2 {}
T {MRP, MRN: NMOS only, as fa and fb swing about 0.35 V either side of vcmc} 200 -300 0 0 0.2 0.2 {}
T {0.3u wide for a small junction on the comparator input, 0.5u long to cut the leakage over the 17.5 us hold} 200 -280 0 0 0.2 0.2 {}
T {CBP, CBN: 4 fF from the bottom plate to the substrate} 200 -260 0 0 0.2 0.2 {}
C {ipin.sym} -160 60 0 0 {name=p1 lab=outp}
C {ipin.sym} -160 -200 0 0 {name=p2 lab=vcmc}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=rst}
C {opin.sym} 160 -80 0 0 {name=p4 lab=fa}
C {iopin.sym} -160 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -140 0 0 {name=MRP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -140 0 1 {name=l1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 90 0 0 {name=CBP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l3 lab=vss}
N -160 60 -80 60 {lab=outp}
N -80 60 0 60 {lab=outp}
N 0 60 0 30 {lab=outp}
N 0 -30 0 -80 {lab=fa}
N 0 -80 0 -110 {lab=fa}
N 0 -80 80 -80 {lab=fa}
N 80 -80 160 -80 {lab=fa}
N 0 -170 0 -200 {lab=vcmc}
N -160 -200 0 -200 {lab=vcmc}
N -160 -140 -40 -140 {lab=rst}
C {ipin.sym} -160 460 0 0 {name=p6 lab=outn}
C {opin.sym} 160 320 0 0 {name=p7 lab=fb}
C {lab_pin.sym} -160 260 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 0 200 0 1 {name=l6 lab=vcmc}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 260 0 0 {name=MRN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 260 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 490 0 0 {name=CBN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -80 520 0 1 {name=l9 lab=vss}
N -160 460 -80 460 {lab=outn}
N -80 460 0 460 {lab=outn}
N 0 460 0 430 {lab=outn}
N 0 370 0 320 {lab=fb}
N 0 320 0 290 {lab=fb}
N 0 320 80 320 {lab=fb}
N 80 320 160 320 {lab=fb}
N 0 230 0 200 {lab=vcmc}
N -160 260 -40 260 {lab=rst}
