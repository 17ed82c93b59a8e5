v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -180 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=vdd dir=inout}
L 4 -80 -160 -60 -160 {}
T {vdd} -55 -166 0 0 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=vss dir=inout}
L 4 -80 -140 -60 -140 {}
T {vss} -55 -146 0 0 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=ibias dir=in}
L 4 -80 -120 -60 -120 {}
T {ibias} -55 -126 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=rst_n dir=in}
L 4 -80 -100 -60 -100 {}
T {rst_n} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=cmp_en dir=in}
L 4 -80 -80 -60 -80 {}
T {cmp_en} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vcm dir=out}
L 4 -80 -60 -60 -60 {}
T {vcm} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcmc dir=out}
L 4 -80 -40 -60 -40 {}
T {vcmc} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rst dir=out}
L 4 -80 -20 -60 -20 {}
T {rst} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=ib_cmp dir=inout}
L 4 60 -160 80 -160 {}
T {ib_cmp} 55 -166 0 1 0.2 0.2 {}
B 5 77.5 -142.5 82.5 -137.5 {name=ib_bufc dir=inout}
L 4 60 -140 80 -140 {}
T {ib_bufc} 55 -146 0 1 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=ib_buff dir=inout}
L 4 60 -120 80 -120 {}
T {ib_buff} 55 -126 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=vbp dir=out}
L 4 60 -100 80 -100 {}
T {vbp} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vcp dir=out}
L 4 60 -80 80 -80 {}
T {vcp} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vcn dir=out}
L 4 60 -60 80 -60 {}
T {vcn} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbn dir=out}
L 4 60 -40 80 -40 {}
T {vbn} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcmc_sense dir=in}
L 4 -80 0 -60 0 {}
T {vcmc_sense} -55 -6 0 0 0.2 0.2 {}
T {@symname} 0 -195 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
