v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rhigh.sym} 200 -300 0 0 {name=RS0 w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l1 lab=out}
C {lab_pin.sym} 200 -270 0 1 {name=l2 lab=n3}
C {sg13g2_pr/rhigh.sym} 500 -300 0 0 {name=RS1 w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l3 lab=n3}
C {lab_pin.sym} 500 -270 0 1 {name=l4 lab=n2}
C {sg13g2_pr/rhigh.sym} 800 -300 0 0 {name=RS2 w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 800 -270 0 1 {name=l6 lab=n1}
C {sg13g2_pr/rhigh.sym} 1100 -300 0 0 {name=RS3 w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 1100 -270 0 1 {name=l8 lab=n0}
C {sg13g2_pr/rhigh.sym} 1400 -300 0 0 {name=RS4 w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l9 lab=n0}
C {lab_pin.sym} 1400 -270 0 1 {name=l10 lab=nh}
C {sg13g2_pr/rhigh.sym} 100 -180 0 0 {name=RL0A w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 100 -210 0 1 {name=l11 lab=out}
C {lab_pin.sym} 100 -150 0 1 {name=l12 lab=m_b4}
C {sg13g2_pr/rhigh.sym} 100 -100 0 0 {name=RL0B w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l13 lab=m_b4}
C {lab_pin.sym} 100 -70 0 1 {name=l14 lab=e_b4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MH0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l15 lab=vref}
C {lab_pin.sym} 80 0 0 1 {name=l16 lab=b4}
C {lab_pin.sym} 120 30 0 1 {name=l17 lab=e_b4}
C {lab_pin.sym} 120 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=ML0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l19 lab=e_b4}
C {lab_pin.sym} 80 100 0 1 {name=l20 lab=b4_n}
C {lab_pin.sym} 120 130 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 80 220 0 1 {name=l24 lab=b4}
C {lab_pin.sym} 120 250 0 1 {name=l25 lab=b4_n}
C {lab_pin.sym} 120 220 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l27 lab=b4_n}
C {lab_pin.sym} 80 300 0 1 {name=l28 lab=b4}
C {lab_pin.sym} 120 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 40 0 0 {name=CE0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l31 lab=e_b4}
C {lab_pin.sym} 220 70 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rhigh.sym} 400 -180 0 0 {name=RL1A w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l33 lab=n3}
C {lab_pin.sym} 400 -150 0 1 {name=l34 lab=m_b3}
C {sg13g2_pr/rhigh.sym} 400 -100 0 0 {name=RL1B w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l35 lab=m_b3}
C {lab_pin.sym} 400 -70 0 1 {name=l36 lab=e_b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MH1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 380 0 0 1 {name=l38 lab=b3}
C {lab_pin.sym} 420 30 0 1 {name=l39 lab=e_b3}
C {lab_pin.sym} 420 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l41 lab=e_b3}
C {lab_pin.sym} 380 100 0 1 {name=l42 lab=b3_n}
C {lab_pin.sym} 420 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 220 0 1 {name=l46 lab=b3}
C {lab_pin.sym} 420 250 0 1 {name=l47 lab=b3_n}
C {lab_pin.sym} 420 220 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l49 lab=b3_n}
C {lab_pin.sym} 380 300 0 1 {name=l50 lab=b3}
C {lab_pin.sym} 420 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 40 0 0 {name=CE1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l53 lab=e_b3}
C {lab_pin.sym} 520 70 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rhigh.sym} 700 -180 0 0 {name=RL2A w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 700 -210 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 700 -150 0 1 {name=l56 lab=m_b2}
C {sg13g2_pr/rhigh.sym} 700 -100 0 0 {name=RL2B w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l57 lab=m_b2}
C {lab_pin.sym} 700 -70 0 1 {name=l58 lab=e_b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MH2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 680 0 0 1 {name=l60 lab=b2}
C {lab_pin.sym} 720 30 0 1 {name=l61 lab=e_b2}
C {lab_pin.sym} 720 0 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l63 lab=e_b2}
C {lab_pin.sym} 680 100 0 1 {name=l64 lab=b2_n}
C {lab_pin.sym} 720 130 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 680 220 0 1 {name=l68 lab=b2}
C {lab_pin.sym} 720 250 0 1 {name=l69 lab=b2_n}
C {lab_pin.sym} 720 220 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l71 lab=b2_n}
C {lab_pin.sym} 680 300 0 1 {name=l72 lab=b2}
C {lab_pin.sym} 720 330 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 40 0 0 {name=CE2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l75 lab=e_b2}
C {lab_pin.sym} 820 70 0 1 {name=l76 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 -180 0 0 {name=RL3A w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l77 lab=n1}
C {lab_pin.sym} 1000 -150 0 1 {name=l78 lab=m_b1}
C {sg13g2_pr/rhigh.sym} 1000 -100 0 0 {name=RL3B w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l79 lab=m_b1}
C {lab_pin.sym} 1000 -70 0 1 {name=l80 lab=e_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MH3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l81 lab=vref}
C {lab_pin.sym} 980 0 0 1 {name=l82 lab=b1}
C {lab_pin.sym} 1020 30 0 1 {name=l83 lab=e_b1}
C {lab_pin.sym} 1020 0 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l85 lab=e_b1}
C {lab_pin.sym} 980 100 0 1 {name=l86 lab=b1_n}
C {lab_pin.sym} 1020 130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 980 220 0 1 {name=l90 lab=b1}
C {lab_pin.sym} 1020 250 0 1 {name=l91 lab=b1_n}
C {lab_pin.sym} 1020 220 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l93 lab=b1_n}
C {lab_pin.sym} 980 300 0 1 {name=l94 lab=b1}
C {lab_pin.sym} 1020 330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 40 0 0 {name=CE3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=l97 lab=e_b1}
C {lab_pin.sym} 1120 70 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 -180 0 0 {name=RL4A w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1300 -210 0 1 {name=l99 lab=n0}
C {lab_pin.sym} 1300 -150 0 1 {name=l100 lab=m_b0}
C {sg13g2_pr/rhigh.sym} 1300 -100 0 0 {name=RL4B w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l101 lab=m_b0}
C {lab_pin.sym} 1300 -70 0 1 {name=l102 lab=e_b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MH4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l103 lab=vref}
C {lab_pin.sym} 1280 0 0 1 {name=l104 lab=b0}
C {lab_pin.sym} 1320 30 0 1 {name=l105 lab=e_b0}
C {lab_pin.sym} 1320 0 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l107 lab=e_b0}
C {lab_pin.sym} 1280 100 0 1 {name=l108 lab=b0_n}
C {lab_pin.sym} 1320 130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l112 lab=b0}
C {lab_pin.sym} 1320 250 0 1 {name=l113 lab=b0_n}
C {lab_pin.sym} 1320 220 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l115 lab=b0_n}
C {lab_pin.sym} 1280 300 0 1 {name=l116 lab=b0}
C {lab_pin.sym} 1320 330 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 40 0 0 {name=CE4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l119 lab=e_b0}
C {lab_pin.sym} 1420 70 0 1 {name=l120 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 -180 0 0 {name=RL5A w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1600 -210 0 1 {name=l121 lab=nh}
C {lab_pin.sym} 1600 -150 0 1 {name=l122 lab=m_h}
C {sg13g2_pr/rhigh.sym} 1600 -100 0 0 {name=RL5B w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l123 lab=m_h}
C {lab_pin.sym} 1600 -70 0 1 {name=l124 lab=e_h}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MH5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l125 lab=vref}
C {lab_pin.sym} 1580 0 0 1 {name=l126 lab=h}
C {lab_pin.sym} 1620 30 0 1 {name=l127 lab=e_h}
C {lab_pin.sym} 1620 0 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=ML5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l129 lab=e_h}
C {lab_pin.sym} 1580 100 0 1 {name=l130 lab=h_n}
C {lab_pin.sym} 1620 130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MIP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1580 220 0 1 {name=l134 lab=h}
C {lab_pin.sym} 1620 250 0 1 {name=l135 lab=h_n}
C {lab_pin.sym} 1620 220 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MIN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l137 lab=h_n}
C {lab_pin.sym} 1580 300 0 1 {name=l138 lab=h}
C {lab_pin.sym} 1620 330 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1720 40 0 0 {name=CE5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1720 10 0 1 {name=l141 lab=e_h}
C {lab_pin.sym} 1720 70 0 1 {name=l142 lab=vss}
C {sg13g2_pr/rhigh.sym} 1900 -180 0 0 {name=RT0A w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1900 -210 0 1 {name=l143 lab=nh}
C {lab_pin.sym} 1900 -150 0 1 {name=l144 lab=m_t}
C {sg13g2_pr/rhigh.sym} 1900 -100 0 0 {name=RT0B w=0.5u l=77u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 1 {name=l145 lab=m_t}
C {lab_pin.sym} 1900 -70 0 1 {name=l146 lab=e_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l147 lab=e_t}
C {lab_pin.sym} 1880 100 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1920 130 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -420 0 0 {name=CO model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -450 0 1 {name=l151 lab=out}
C {lab_pin.sym} 200 -390 0 1 {name=l152 lab=vss}
T {RS*, RL*, RT*: one 250k unit each (77u x 0.5u rhigh), 2R is two units in series} 100 -480 0 0 0.2 0.2 {}
T {MH: 4u so that Ron stays near ML's with vref at 0.5 V on the source} 100 40 0 0 0.2 0.2 {}
T {MT: always-on copy of ML, keeps every 2R branch equal} 1960 80 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=b4}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=b3}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=b0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=h}
C {opin.sym} -400 -220 0 0 {name=p10 lab=out}
