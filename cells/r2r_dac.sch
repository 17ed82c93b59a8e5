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
C {lab_pin.sym} 120 30 0 1 {name=l17 lab=e_b4}
C {lab_pin.sym} 120 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=ML0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l19 lab=e_b4}
C {lab_pin.sym} 120 130 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 80 220 0 1 {name=l24 lab=b4}
C {lab_pin.sym} 120 220 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {lab_pin.sym} 420 30 0 1 {name=l39 lab=e_b3}
C {lab_pin.sym} 420 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l41 lab=e_b3}
C {lab_pin.sym} 420 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 220 0 1 {name=l46 lab=b3}
C {lab_pin.sym} 420 220 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {lab_pin.sym} 720 30 0 1 {name=l61 lab=e_b2}
C {lab_pin.sym} 720 0 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l63 lab=e_b2}
C {lab_pin.sym} 720 130 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 680 220 0 1 {name=l68 lab=b2}
C {lab_pin.sym} 720 220 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {lab_pin.sym} 1020 30 0 1 {name=l83 lab=e_b1}
C {lab_pin.sym} 1020 0 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l85 lab=e_b1}
C {lab_pin.sym} 1020 130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 980 220 0 1 {name=l90 lab=b1}
C {lab_pin.sym} 1020 220 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {lab_pin.sym} 1320 30 0 1 {name=l105 lab=e_b0}
C {lab_pin.sym} 1320 0 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l107 lab=e_b0}
C {lab_pin.sym} 1320 130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l112 lab=b0}
C {lab_pin.sym} 1320 220 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {lab_pin.sym} 1620 30 0 1 {name=l127 lab=e_h}
C {lab_pin.sym} 1620 0 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=ML5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l129 lab=e_h}
C {lab_pin.sym} 1620 130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MIP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1580 220 0 1 {name=l134 lab=h}
C {lab_pin.sym} 1620 220 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MIN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {ML: 1u, Ron of a few kOhm, under 1 % of the 2R leg} 100 140 0 0 0.2 0.2 {}
T {MIP, MIN: minimum inverter, drives two gates} 100 330 0 0 0.2 0.2 {}
T {Break-before-make: gl = NOR(b, gh) and gh = NOR(b_n, gl), so a switch gate rises only once the other gate is low} 100 1000 0 0 0.2 0.2 {}
T {MG*P: 0.15u x 1u, two in series, weak pull-up, leaves 1 to 2 ns with both switches off at each change} 100 1030 0 0 0.2 0.2 {}
T {MG*N: 0.3u x 0.13u, strong pull-down, a switch is off before the weak pull-up raises the other} 100 1060 0 0 0.2 0.2 {}
T {CE*, CO: estimated wire loads} 100 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MGL1P0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 80 420 0 0 {name=l202 lab=b4}
C {lab_pin.sym} 120 420 0 1 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MGL2P0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 500 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MGL1N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l205 lab=b4}
C {lab_pin.sym} 120 630 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 120 600 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MGL2N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=MGH1P0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 120 720 0 1 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MGH2P0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 800 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MGH1N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 120 900 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MGH2N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l216 lab=vss}
N 30 0 80 0 {lab=gh_b4}
N 30 0 30 850 {lab=gh_b4}
N 30 500 80 500 {lab=gh_b4}
N 30 650 180 650 {lab=gh_b4}
N 180 650 180 600 {lab=gh_b4}
N 30 850 120 850 {lab=gh_b4}
N 120 830 120 870 {lab=gh_b4}
N 120 850 220 850 {lab=gh_b4}
N 220 850 220 870 {lab=gh_b4}
N 60 100 80 100 {lab=gl_b4}
N 60 100 60 950 {lab=gl_b4}
N 60 550 120 550 {lab=gl_b4}
N 120 530 120 570 {lab=gl_b4}
N 120 550 220 550 {lab=gl_b4}
N 220 550 220 570 {lab=gl_b4}
N 60 800 80 800 {lab=gl_b4}
N 60 950 180 950 {lab=gl_b4}
N 180 950 180 900 {lab=gl_b4}
N 120 250 120 270 {lab=b4_n}
N 0 260 120 260 {lab=b4_n}
N 0 260 0 900 {lab=b4_n}
N 0 720 80 720 {lab=b4_n}
N 0 900 80 900 {lab=b4_n}
N 120 450 120 470 {lab=glm_b4}
N 120 750 120 770 {lab=ghm_b4}
C {lab_wire.sym} 30 850 0 0 {name=l217 lab=gh_b4}
C {lab_wire.sym} 60 950 0 0 {name=l218 lab=gl_b4}
C {lab_wire.sym} 0 900 0 0 {name=l219 lab=b4_n}
C {lab_wire.sym} 120 470 0 0 {name=l220 lab=glm_b4}
C {lab_wire.sym} 120 770 0 0 {name=l221 lab=ghm_b4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=MGL1P1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 380 420 0 0 {name=l232 lab=b3}
C {lab_pin.sym} 420 420 0 1 {name=l233 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MGL2P1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 500 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MGL1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l235 lab=b3}
C {lab_pin.sym} 420 630 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l237 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MGL2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MGH1P1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 420 720 0 1 {name=l241 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MGH2P1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 800 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MGH1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MGH2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l246 lab=vss}
N 330 0 380 0 {lab=gh_b3}
N 330 0 330 850 {lab=gh_b3}
N 330 500 380 500 {lab=gh_b3}
N 330 650 480 650 {lab=gh_b3}
N 480 650 480 600 {lab=gh_b3}
N 330 850 420 850 {lab=gh_b3}
N 420 830 420 870 {lab=gh_b3}
N 420 850 520 850 {lab=gh_b3}
N 520 850 520 870 {lab=gh_b3}
N 360 100 380 100 {lab=gl_b3}
N 360 100 360 950 {lab=gl_b3}
N 360 550 420 550 {lab=gl_b3}
N 420 530 420 570 {lab=gl_b3}
N 420 550 520 550 {lab=gl_b3}
N 520 550 520 570 {lab=gl_b3}
N 360 800 380 800 {lab=gl_b3}
N 360 950 480 950 {lab=gl_b3}
N 480 950 480 900 {lab=gl_b3}
N 420 250 420 270 {lab=b3_n}
N 300 260 420 260 {lab=b3_n}
N 300 260 300 900 {lab=b3_n}
N 300 720 380 720 {lab=b3_n}
N 300 900 380 900 {lab=b3_n}
N 420 450 420 470 {lab=glm_b3}
N 420 750 420 770 {lab=ghm_b3}
C {lab_wire.sym} 330 850 0 0 {name=l247 lab=gh_b3}
C {lab_wire.sym} 360 950 0 0 {name=l248 lab=gl_b3}
C {lab_wire.sym} 300 900 0 0 {name=l249 lab=b3_n}
C {lab_wire.sym} 420 470 0 0 {name=l250 lab=glm_b3}
C {lab_wire.sym} 420 770 0 0 {name=l251 lab=ghm_b3}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MGL1P2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 680 420 0 0 {name=l262 lab=b2}
C {lab_pin.sym} 720 420 0 1 {name=l263 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MGL2P2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 500 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MGL1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 600 0 0 {name=l265 lab=b2}
C {lab_pin.sym} 720 630 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MGL2N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l269 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=MGH1P2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 720 720 0 1 {name=l271 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MGH2P2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 800 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MGH1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 720 900 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MGH2N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l276 lab=vss}
N 630 0 680 0 {lab=gh_b2}
N 630 0 630 850 {lab=gh_b2}
N 630 500 680 500 {lab=gh_b2}
N 630 650 780 650 {lab=gh_b2}
N 780 650 780 600 {lab=gh_b2}
N 630 850 720 850 {lab=gh_b2}
N 720 830 720 870 {lab=gh_b2}
N 720 850 820 850 {lab=gh_b2}
N 820 850 820 870 {lab=gh_b2}
N 660 100 680 100 {lab=gl_b2}
N 660 100 660 950 {lab=gl_b2}
N 660 550 720 550 {lab=gl_b2}
N 720 530 720 570 {lab=gl_b2}
N 720 550 820 550 {lab=gl_b2}
N 820 550 820 570 {lab=gl_b2}
N 660 800 680 800 {lab=gl_b2}
N 660 950 780 950 {lab=gl_b2}
N 780 950 780 900 {lab=gl_b2}
N 720 250 720 270 {lab=b2_n}
N 600 260 720 260 {lab=b2_n}
N 600 260 600 900 {lab=b2_n}
N 600 720 680 720 {lab=b2_n}
N 600 900 680 900 {lab=b2_n}
N 720 450 720 470 {lab=glm_b2}
N 720 750 720 770 {lab=ghm_b2}
C {lab_wire.sym} 630 850 0 0 {name=l277 lab=gh_b2}
C {lab_wire.sym} 660 950 0 0 {name=l278 lab=gl_b2}
C {lab_wire.sym} 600 900 0 0 {name=l279 lab=b2_n}
C {lab_wire.sym} 720 470 0 0 {name=l280 lab=glm_b2}
C {lab_wire.sym} 720 770 0 0 {name=l281 lab=ghm_b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=MGL1P3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 980 420 0 0 {name=l292 lab=b1}
C {lab_pin.sym} 1020 420 0 1 {name=l293 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MGL2P3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 500 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MGL1N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l295 lab=b1}
C {lab_pin.sym} 1020 630 0 1 {name=l296 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l297 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MGL2N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l299 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 720 0 0 {name=MGH1P3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1020 720 0 1 {name=l301 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MGH2P3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 800 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MGH1N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MGH2N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1120 900 0 1 {name=l306 lab=vss}
N 930 0 980 0 {lab=gh_b1}
N 930 0 930 850 {lab=gh_b1}
N 930 500 980 500 {lab=gh_b1}
N 930 650 1080 650 {lab=gh_b1}
N 1080 650 1080 600 {lab=gh_b1}
N 930 850 1020 850 {lab=gh_b1}
N 1020 830 1020 870 {lab=gh_b1}
N 1020 850 1120 850 {lab=gh_b1}
N 1120 850 1120 870 {lab=gh_b1}
N 960 100 980 100 {lab=gl_b1}
N 960 100 960 950 {lab=gl_b1}
N 960 550 1020 550 {lab=gl_b1}
N 1020 530 1020 570 {lab=gl_b1}
N 1020 550 1120 550 {lab=gl_b1}
N 1120 550 1120 570 {lab=gl_b1}
N 960 800 980 800 {lab=gl_b1}
N 960 950 1080 950 {lab=gl_b1}
N 1080 950 1080 900 {lab=gl_b1}
N 1020 250 1020 270 {lab=b1_n}
N 900 260 1020 260 {lab=b1_n}
N 900 260 900 900 {lab=b1_n}
N 900 720 980 720 {lab=b1_n}
N 900 900 980 900 {lab=b1_n}
N 1020 450 1020 470 {lab=glm_b1}
N 1020 750 1020 770 {lab=ghm_b1}
C {lab_wire.sym} 930 850 0 0 {name=l307 lab=gh_b1}
C {lab_wire.sym} 960 950 0 0 {name=l308 lab=gl_b1}
C {lab_wire.sym} 900 900 0 0 {name=l309 lab=b1_n}
C {lab_wire.sym} 1020 470 0 0 {name=l310 lab=glm_b1}
C {lab_wire.sym} 1020 770 0 0 {name=l311 lab=ghm_b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 420 0 0 {name=MGL1P4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1280 420 0 0 {name=l322 lab=b0}
C {lab_pin.sym} 1320 420 0 1 {name=l323 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MGL2P4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 500 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MGL1N4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l325 lab=b0}
C {lab_pin.sym} 1320 630 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MGL2N4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l329 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 720 0 0 {name=MGH1P4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1320 720 0 1 {name=l331 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MGH2P4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 800 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MGH1N4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 1320 900 0 1 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MGH2N4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l336 lab=vss}
N 1230 0 1280 0 {lab=gh_b0}
N 1230 0 1230 850 {lab=gh_b0}
N 1230 500 1280 500 {lab=gh_b0}
N 1230 650 1380 650 {lab=gh_b0}
N 1380 650 1380 600 {lab=gh_b0}
N 1230 850 1320 850 {lab=gh_b0}
N 1320 830 1320 870 {lab=gh_b0}
N 1320 850 1420 850 {lab=gh_b0}
N 1420 850 1420 870 {lab=gh_b0}
N 1260 100 1280 100 {lab=gl_b0}
N 1260 100 1260 950 {lab=gl_b0}
N 1260 550 1320 550 {lab=gl_b0}
N 1320 530 1320 570 {lab=gl_b0}
N 1320 550 1420 550 {lab=gl_b0}
N 1420 550 1420 570 {lab=gl_b0}
N 1260 800 1280 800 {lab=gl_b0}
N 1260 950 1380 950 {lab=gl_b0}
N 1380 950 1380 900 {lab=gl_b0}
N 1320 250 1320 270 {lab=b0_n}
N 1200 260 1320 260 {lab=b0_n}
N 1200 260 1200 900 {lab=b0_n}
N 1200 720 1280 720 {lab=b0_n}
N 1200 900 1280 900 {lab=b0_n}
N 1320 450 1320 470 {lab=glm_b0}
N 1320 750 1320 770 {lab=ghm_b0}
C {lab_wire.sym} 1230 850 0 0 {name=l337 lab=gh_b0}
C {lab_wire.sym} 1260 950 0 0 {name=l338 lab=gl_b0}
C {lab_wire.sym} 1200 900 0 0 {name=l339 lab=b0_n}
C {lab_wire.sym} 1320 470 0 0 {name=l340 lab=glm_b0}
C {lab_wire.sym} 1320 770 0 0 {name=l341 lab=ghm_b0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 420 0 0 {name=MGL1P5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 1580 420 0 0 {name=l352 lab=h}
C {lab_pin.sym} 1620 420 0 1 {name=l353 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MGL2P5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 500 0 1 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MGL1N5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l355 lab=h}
C {lab_pin.sym} 1620 630 0 1 {name=l356 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l357 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MGL2N5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l359 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MGH1P5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 1620 720 0 1 {name=l361 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MGH2P5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 800 0 1 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MGH1N5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=MGH2N5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 930 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 1720 900 0 1 {name=l366 lab=vss}
N 1530 0 1580 0 {lab=gh_h}
N 1530 0 1530 850 {lab=gh_h}
N 1530 500 1580 500 {lab=gh_h}
N 1530 650 1680 650 {lab=gh_h}
N 1680 650 1680 600 {lab=gh_h}
N 1530 850 1620 850 {lab=gh_h}
N 1620 830 1620 870 {lab=gh_h}
N 1620 850 1720 850 {lab=gh_h}
N 1720 850 1720 870 {lab=gh_h}
N 1560 100 1580 100 {lab=gl_h}
N 1560 100 1560 950 {lab=gl_h}
N 1560 550 1620 550 {lab=gl_h}
N 1620 530 1620 570 {lab=gl_h}
N 1620 550 1720 550 {lab=gl_h}
N 1720 550 1720 570 {lab=gl_h}
N 1560 800 1580 800 {lab=gl_h}
N 1560 950 1680 950 {lab=gl_h}
N 1680 950 1680 900 {lab=gl_h}
N 1620 250 1620 270 {lab=h_n}
N 1500 260 1620 260 {lab=h_n}
N 1500 260 1500 900 {lab=h_n}
N 1500 720 1580 720 {lab=h_n}
N 1500 900 1580 900 {lab=h_n}
N 1620 450 1620 470 {lab=glm_h}
N 1620 750 1620 770 {lab=ghm_h}
C {lab_wire.sym} 1530 850 0 0 {name=l367 lab=gh_h}
C {lab_wire.sym} 1560 950 0 0 {name=l368 lab=gl_h}
C {lab_wire.sym} 1500 900 0 0 {name=l369 lab=h_n}
C {lab_wire.sym} 1620 470 0 0 {name=l370 lab=glm_h}
C {lab_wire.sym} 1620 770 0 0 {name=l371 lab=ghm_h}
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
