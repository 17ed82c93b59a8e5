v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MA0P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=en_cp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=gg_cp}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MA0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=gg_cp}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=en_cp}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MC0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -60 0 1 {name=l10 lab=en_cp}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=enb_cp}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MC0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=enb_cp}
C {lab_pin.sym} 180 60 0 1 {name=l14 lab=en_cp}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MB0P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -60 0 1 {name=l18 lab=enb_cp}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=gd_cp}
C {lab_pin.sym} 420 -60 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MB0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=gd_cp}
C {lab_pin.sym} 380 60 0 1 {name=l22 lab=enb_cp}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MS0D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l25 lab=vc}
C {lab_pin.sym} 680 -60 0 1 {name=l26 lab=gd_cp}
C {lab_pin.sym} 720 -30 0 1 {name=l27 lab=pl_cp}
C {lab_pin.sym} 720 -60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=MS0G l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l29 lab=pl_cp}
C {lab_pin.sym} 680 60 0 1 {name=l30 lab=gg_cp}
C {lab_pin.sym} 720 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CCP0 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l33 lab=sp}
C {lab_pin.sym} 900 30 0 1 {name=l34 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CCP1 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l35 lab=sp}
C {lab_pin.sym} 960 30 0 1 {name=l36 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=CCP2 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 1020 30 0 1 {name=l38 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CCP3 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l39 lab=sp}
C {lab_pin.sym} 1080 30 0 1 {name=l40 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=CCP4 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l41 lab=sp}
C {lab_pin.sym} 1140 30 0 1 {name=l42 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCP5 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l43 lab=sp}
C {lab_pin.sym} 1200 30 0 1 {name=l44 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CCP6 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l45 lab=sp}
C {lab_pin.sym} 1260 30 0 1 {name=l46 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=CCP7 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l47 lab=sp}
C {lab_pin.sym} 1320 30 0 1 {name=l48 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=CCP8 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l49 lab=sp}
C {lab_pin.sym} 1380 30 0 1 {name=l50 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CCP9 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l51 lab=sp}
C {lab_pin.sym} 1440 30 0 1 {name=l52 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CCP10 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l53 lab=sp}
C {lab_pin.sym} 1500 30 0 1 {name=l54 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CCP11 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l55 lab=sp}
C {lab_pin.sym} 1560 30 0 1 {name=l56 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=CCP12 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 1620 30 0 1 {name=l58 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CCP13 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 1680 30 0 1 {name=l60 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1740 0 0 0 {name=CCP14 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l61 lab=sp}
C {lab_pin.sym} 1740 30 0 1 {name=l62 lab=pl_cp}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CCP15 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l63 lab=sp}
C {lab_pin.sym} 1800 30 0 1 {name=l64 lab=pl_cp}
C {sg13g2_pr/cap_cpara.sym} 1920 0 0 0 {name=CP0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l65 lab=pl_cp}
C {lab_pin.sym} 1920 30 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 0 0 0 {name=CG0A model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l67 lab=gd_cp}
C {lab_pin.sym} 1980 30 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 0 0 0 {name=CG0B model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l69 lab=gg_cp}
C {lab_pin.sym} 2040 30 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MA1P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l72 lab=en_cn}
C {lab_pin.sym} 20 370 0 1 {name=l73 lab=gg_cn}
C {lab_pin.sym} 20 340 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l75 lab=gg_cn}
C {lab_pin.sym} -20 460 0 0 {name=l76 lab=en_cn}
C {lab_pin.sym} 20 490 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MC1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 180 340 0 1 {name=l80 lab=en_cn}
C {lab_pin.sym} 220 370 0 1 {name=l81 lab=enb_cn}
C {lab_pin.sym} 220 340 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MC1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l83 lab=enb_cn}
C {lab_pin.sym} 180 460 0 1 {name=l84 lab=en_cn}
C {lab_pin.sym} 220 490 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=MB1P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 380 340 0 1 {name=l88 lab=enb_cn}
C {lab_pin.sym} 420 370 0 1 {name=l89 lab=gd_cn}
C {lab_pin.sym} 420 340 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l91 lab=gd_cn}
C {lab_pin.sym} 380 460 0 1 {name=l92 lab=enb_cn}
C {lab_pin.sym} 420 490 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 420 460 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=MS1D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l95 lab=vc}
C {lab_pin.sym} 680 340 0 1 {name=l96 lab=gd_cn}
C {lab_pin.sym} 720 370 0 1 {name=l97 lab=pl_cn}
C {lab_pin.sym} 720 340 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 460 0 0 {name=MS1G l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l99 lab=pl_cn}
C {lab_pin.sym} 680 460 0 1 {name=l100 lab=gg_cn}
C {lab_pin.sym} 720 490 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 720 460 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CCN0 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l103 lab=sn}
C {lab_pin.sym} 900 430 0 1 {name=l104 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=CCN1 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 1 {name=l105 lab=sn}
C {lab_pin.sym} 960 430 0 1 {name=l106 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1020 400 0 0 {name=CCN2 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l107 lab=sn}
C {lab_pin.sym} 1020 430 0 1 {name=l108 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1080 400 0 0 {name=CCN3 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 1 {name=l109 lab=sn}
C {lab_pin.sym} 1080 430 0 1 {name=l110 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1140 400 0 0 {name=CCN4 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l111 lab=sn}
C {lab_pin.sym} 1140 430 0 1 {name=l112 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CCN5 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l113 lab=sn}
C {lab_pin.sym} 1200 430 0 1 {name=l114 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1260 400 0 0 {name=CCN6 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l115 lab=sn}
C {lab_pin.sym} 1260 430 0 1 {name=l116 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1320 400 0 0 {name=CCN7 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l117 lab=sn}
C {lab_pin.sym} 1320 430 0 1 {name=l118 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1380 400 0 0 {name=CCN8 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l119 lab=sn}
C {lab_pin.sym} 1380 430 0 1 {name=l120 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=CCN9 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 370 0 1 {name=l121 lab=sn}
C {lab_pin.sym} 1440 430 0 1 {name=l122 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CCN10 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l123 lab=sn}
C {lab_pin.sym} 1500 430 0 1 {name=l124 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=CCN11 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l125 lab=sn}
C {lab_pin.sym} 1560 430 0 1 {name=l126 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1620 400 0 0 {name=CCN12 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l127 lab=sn}
C {lab_pin.sym} 1620 430 0 1 {name=l128 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=CCN13 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 1 {name=l129 lab=sn}
C {lab_pin.sym} 1680 430 0 1 {name=l130 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1740 400 0 0 {name=CCN14 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 370 0 1 {name=l131 lab=sn}
C {lab_pin.sym} 1740 430 0 1 {name=l132 lab=pl_cn}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CCN15 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l133 lab=sn}
C {lab_pin.sym} 1800 430 0 1 {name=l134 lab=pl_cn}
C {sg13g2_pr/cap_cpara.sym} 1920 400 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l135 lab=pl_cn}
C {lab_pin.sym} 1920 430 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 400 0 0 {name=CG1A model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1980 370 0 1 {name=l137 lab=gd_cn}
C {lab_pin.sym} 1980 430 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 400 0 0 {name=CG1B model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2040 370 0 1 {name=l139 lab=gg_cn}
C {lab_pin.sym} 2040 430 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MA2P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -20 740 0 0 {name=l142 lab=en_fp}
C {lab_pin.sym} 20 770 0 1 {name=l143 lab=gg_fp}
C {lab_pin.sym} 20 740 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MA2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l145 lab=gg_fp}
C {lab_pin.sym} -20 860 0 0 {name=l146 lab=en_fp}
C {lab_pin.sym} 20 890 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 740 0 0 {name=MC2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 180 740 0 1 {name=l150 lab=en_fp}
C {lab_pin.sym} 220 770 0 1 {name=l151 lab=enb_fp}
C {lab_pin.sym} 220 740 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MC2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l153 lab=enb_fp}
C {lab_pin.sym} 180 860 0 1 {name=l154 lab=en_fp}
C {lab_pin.sym} 220 890 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 220 860 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 740 0 0 {name=MB2P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 380 740 0 1 {name=l158 lab=enb_fp}
C {lab_pin.sym} 420 770 0 1 {name=l159 lab=gd_fp}
C {lab_pin.sym} 420 740 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l161 lab=gd_fp}
C {lab_pin.sym} 380 860 0 1 {name=l162 lab=enb_fp}
C {lab_pin.sym} 420 890 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 420 860 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 740 0 0 {name=MS2D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 710 0 1 {name=l165 lab=vf}
C {lab_pin.sym} 680 740 0 1 {name=l166 lab=gd_fp}
C {lab_pin.sym} 720 770 0 1 {name=l167 lab=pl_fp}
C {lab_pin.sym} 720 740 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=MS2G l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l169 lab=pl_fp}
C {lab_pin.sym} 680 860 0 1 {name=l170 lab=gg_fp}
C {lab_pin.sym} 720 890 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 720 860 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CFP0 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l173 lab=sp}
C {lab_pin.sym} 900 830 0 1 {name=l174 lab=pl_fp}
C {sg13g2_pr/cap_cpara.sym} 1020 800 0 0 {name=CP2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l175 lab=pl_fp}
C {lab_pin.sym} 1020 830 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 800 0 0 {name=CG2A model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1080 770 0 1 {name=l177 lab=gd_fp}
C {lab_pin.sym} 1080 830 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 800 0 0 {name=CG2B model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l179 lab=gg_fp}
C {lab_pin.sym} 1140 830 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MA3P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} -20 1140 0 0 {name=l182 lab=en_fn}
C {lab_pin.sym} 20 1170 0 1 {name=l183 lab=gg_fn}
C {lab_pin.sym} 20 1140 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MA3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l185 lab=gg_fn}
C {lab_pin.sym} -20 1260 0 0 {name=l186 lab=en_fn}
C {lab_pin.sym} 20 1290 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1140 0 0 {name=MC3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 180 1140 0 1 {name=l190 lab=en_fn}
C {lab_pin.sym} 220 1170 0 1 {name=l191 lab=enb_fn}
C {lab_pin.sym} 220 1140 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1260 0 0 {name=MC3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l193 lab=enb_fn}
C {lab_pin.sym} 180 1260 0 1 {name=l194 lab=en_fn}
C {lab_pin.sym} 220 1290 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 220 1260 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1140 0 0 {name=MB3P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 380 1140 0 1 {name=l198 lab=enb_fn}
C {lab_pin.sym} 420 1170 0 1 {name=l199 lab=gd_fn}
C {lab_pin.sym} 420 1140 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1260 0 0 {name=MB3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l201 lab=gd_fn}
C {lab_pin.sym} 380 1260 0 1 {name=l202 lab=enb_fn}
C {lab_pin.sym} 420 1290 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 420 1260 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=MS3D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1110 0 1 {name=l205 lab=vf}
C {lab_pin.sym} 680 1140 0 1 {name=l206 lab=gd_fn}
C {lab_pin.sym} 720 1170 0 1 {name=l207 lab=pl_fn}
C {lab_pin.sym} 720 1140 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1260 0 0 {name=MS3G l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1230 0 1 {name=l209 lab=pl_fn}
C {lab_pin.sym} 680 1260 0 1 {name=l210 lab=gg_fn}
C {lab_pin.sym} 720 1290 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 720 1260 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CFN0 model=cap_cmim w=1.19u l=1.19u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l213 lab=sn}
C {lab_pin.sym} 900 1230 0 1 {name=l214 lab=pl_fn}
C {sg13g2_pr/cap_cpara.sym} 1020 1200 0 0 {name=CP3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l215 lab=pl_fn}
C {lab_pin.sym} 1020 1230 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1200 0 0 {name=CG3A model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1080 1170 0 1 {name=l217 lab=gd_fn}
C {lab_pin.sym} 1080 1230 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 1200 0 0 {name=CG3B model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l219 lab=gg_fn}
C {lab_pin.sym} 1140 1230 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -300 0 0 {name=CSP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l221 lab=sp}
C {lab_pin.sym} 0 -270 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 -300 0 0 {name=CSN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 -330 0 1 {name=l223 lab=sn}
C {lab_pin.sym} 100 -270 0 1 {name=l224 lab=vss}
T {MA*P, MB*P: 0.15u x 4u, weak pull-up, so each switch turns on only after the other is off} -40 -120 0 0 0.2 0.2 {}
T {MA*N, MB*N: 0.3u x 0.13u, strong pull-down, so a switch turns off before the other turns on} -40 -150 0 0 0.2 0.2 {}
T {MC*P, MC*N: minimum inverter, drives one gate pair} -40 -180 0 0 0.2 0.2 {}
T {MS*D, MS*G: equal NMOS, injection mirrors between the two edges} 680 -140 0 0 0.2 0.2 {}
T {MS*D, MS*G: 0.3u x 0.13u, Ron of a few kOhm against a plate of at most 37 fF} 680 -170 0 0 0.2 0.2 {}
T {CP*, CG*, CSP, CSN: estimated wire loads} 1920 -60 0 0 0.2 0.2 {}
T {unit 1.19u x 1.19u, 2.31 fF, just above the MIM area minimum} 880 -140 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vc}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vf}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=en_cp}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=en_cn}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=en_fp}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=en_fn}
