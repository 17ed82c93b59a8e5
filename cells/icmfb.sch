v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail and input replica} -40 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MTR l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -500 0 1 {name=l3 lab=vdd}
T {one tail unit, 1/16 of the OTA tail} -260 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1R l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l4 lab=vcm}
T {input device at 1/8 width for 1/8 current} -300 -410 0 0 0.2 0.2 {}
N 20 -470 20 -450 {lab=rep}
N 20 -450 20 -430 {lab=rep}
N 20 -400 60 -400 {lab=rep}
N 60 -400 60 -450 {lab=rep}
N 60 -450 20 -450 {lab=rep}
C {lab_pin.sym} 60 -450 0 1 {name=l5 lab=rep}
C {sg13g2_pr/cap_cpara.sym} 120 -480 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
N 60 -450 120 -450 {lab=rep}
C {lab_pin.sym} 120 -510 0 1 {name=l6 lab=vss}
N 20 -370 20 -350 {lab=xr}
N 20 -350 20 -330 {lab=xr}
C {lab_wire.sym} 20 -350 0 0 {name=l57 sig_type=std_logic lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3R l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 20 -300 0 1 {name=l59 lab=vdd}
T {cascode at 1/8 width, so the replica sees the input pair's drain voltage} -400 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNR l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 20 -270 20 -250 {lab=dr}
N 20 -250 20 -230 {lab=dr}
N -20 -200 -60 -200 {lab=dr}
N -60 -200 -60 -250 {lab=dr}
N -60 -250 20 -250 {lab=dr}
C {lab_pin.sym} -60 -250 0 0 {name=l7 lab=dr}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l9 lab=vss}
T {wide: weak inversion, sets the error amplifier's tail} -400 -150 0 0 0.2 0.2 {}
T {error amplifier} 240 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MPA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l11 lab=vdd}
N 280 -500 260 -500 {lab=da}
N 260 -500 260 -460 {lab=da}
N 260 -460 320 -460 {lab=da}
N 320 -470 320 -460 {lab=da}
N 320 -460 320 -430 {lab=da}
N 260 -500 260 -560 {lab=da}
N 260 -560 780 -560 {lab=da}
N 780 -560 780 -500 {lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MEA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MPB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 520 -500 0 1 {name=l15 lab=vdd}
N 480 -500 460 -500 {lab=db}
N 460 -500 460 -460 {lab=db}
N 460 -460 520 -460 {lab=db}
N 520 -470 520 -460 {lab=db}
N 520 -460 520 -430 {lab=db}
N 460 -500 460 -580 {lab=db}
N 460 -580 880 -580 {lab=db}
N 880 -580 880 -500 {lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=MEB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l16 lab=rep}
C {lab_pin.sym} 520 -400 0 1 {name=l17 lab=vss}
T {pair and mirrors at about 5 nA a side} 560 -660 0 0 0.2 0.2 {}
N 320 -370 320 -350 {lab=cs}
N 520 -370 520 -350 {lab=cs}
N 320 -350 420 -350 {lab=cs}
N 420 -350 520 -350 {lab=cs}
N 420 -350 420 -330 {lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MHS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 420 -300 0 1 {name=l19 lab=vdd}
T {opens the tail while a Cf reset is closed, so the sinks turn off and nothing winds up} 460 -310 0 0 0.2 0.2 {}
N 420 -270 420 -230 {lab=et}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MET l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=dr}
C {lab_pin.sym} 420 -170 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l22 lab=vss}
T {tail about 10 nA, 1/24 of MNR} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -500 0 1 {name=MPA2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -530 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 740 -500 0 0 {name=l24 lab=vdd}
N 740 -470 740 -450 {lab=sink_gate}
N 740 -450 740 -430 {lab=sink_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -400 0 1 {name=MNM2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -370 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 740 -400 0 0 {name=l26 lab=vss}
N 780 -400 860 -400 {lab=dm}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MPB2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l28 lab=vdd}
N 920 -470 920 -450 {lab=dm}
N 920 -450 920 -430 {lab=dm}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MNM l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -400 860 -400 {lab=dm}
N 860 -400 860 -450 {lab=dm}
N 860 -450 920 -450 {lab=dm}
C {lab_pin.sym} 920 -370 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 920 -400 0 1 {name=l30 lab=vss}
T {mirrors 1:1, long for matching} 960 -410 0 0 0.2 0.2 {}
N 740 -450 800 -450 {lab=sink_gate}
N 800 -450 800 -350 {lab=sink_gate}
C {sg13g2_pr/cap_cpara.sym} 800 -520 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
N 800 -490 800 -450 {lab=sink_gate}
C {lab_pin.sym} 800 -550 0 1 {name=l31 lab=vss}
T {wire loads: 2 fF on sink_gate and rep, the high-impedance nets} 560 -700 0 0 0.2 0.2 {}
N 880 -350 1080 -350 {lab=sink_gate}
N 800 -350 880 -350 {lab=sink_gate}
T {sinks} 1260 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MCL l=8u w=0.3u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
N 1120 -350 1120 -280 {lab=sink_gate}
N 1080 -250 1060 -250 {lab=sink_gate}
N 1060 -250 1060 -350 {lab=sink_gate}
N 1120 -220 1120 -200 {lab=vcp}
C {lab_pin.sym} 1120 -200 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 1120 -250 0 1 {name=l62 lab=vss}
T {clamp: the sinks mirror it at 1/25, so they never pass more than 1/25 of the amplifier's 10 nA tail} 900 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MSP l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -330 1320 -450 {lab=sp}
C {lab_pin.sym} 1320 -450 0 1 {name=l33 lab=sp}
N 1320 -270 1320 -230 {lab=vcp}
C {lab_pin.sym} 1320 -230 0 1 {name=l35 lab=vcp}
C {lab_pin.sym} 1320 -300 0 1 {name=l36 lab=vss}
T {NMOS sink, drain on the summing node, so its current does not follow the node. Its source sits on vcp, about 0.2 V under vcm, which keeps it off with the gate at vss at every corner and leaves it 0.2 V of drain} 1380 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MSN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -330 1620 -450 {lab=sn}
C {lab_pin.sym} 1620 -450 0 1 {name=l38 lab=sn}
N 1620 -270 1620 -230 {lab=vcp}
C {lab_pin.sym} 1620 -230 0 1 {name=l40 lab=vcp}
C {lab_pin.sym} 1620 -300 0 1 {name=l41 lab=vss}
T {sn side matches the sp side} 1680 -210 0 0 0.2 0.2 {}
N 1080 -350 1200 -350 {lab=sink_gate}
N 1200 -350 1200 -300 {lab=sink_gate}
N 1200 -300 1280 -300 {lab=sink_gate}
N 1200 -350 1200 -480 {lab=sink_gate}
N 1200 -480 1540 -480 {lab=sink_gate}
N 1540 -480 1540 -300 {lab=sink_gate}
N 1540 -300 1580 -300 {lab=sink_gate}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=tail}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=vcm}
C {ipin.sym} -400 -580 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 -560 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 -540 0 0 {name=p9 lab=vcp}
C {lab_wire.sym} 260 -460 0 0 {name=l43 sig_type=std_logic lab=da}
C {lab_wire.sym} 460 -460 0 0 {name=l44 sig_type=std_logic lab=db}
C {lab_wire.sym} 420 -350 0 0 {name=l45 sig_type=std_logic lab=cs}
C {lab_wire.sym} 420 -230 0 0 {name=l46 sig_type=std_logic lab=et}
C {lab_wire.sym} 800 -450 0 0 {name=l47 sig_type=std_logic lab=sink_gate}
C {lab_wire.sym} 860 -450 0 0 {name=l48 sig_type=std_logic lab=dm}
