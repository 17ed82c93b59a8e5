v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
L 4 -80 -120 -60 -120 {}
T {vdd} -55 -126 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vss dir=inout}
L 4 -80 -100 -60 -100 {}
T {vss} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=sp dir=in}
L 4 -80 -80 -60 -80 {}
T {sp} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sn dir=in}
L 4 -80 -60 -60 -60 {}
T {sn} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outp dir=out}
L 4 -80 -40 -60 -40 {}
T {outp} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outn dir=out}
L 4 -80 -20 -60 -20 {}
T {outn} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=vbp dir=in}
L 4 60 -120 80 -120 {}
T {vbp} 55 -126 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=vcp dir=in}
L 4 60 -100 80 -100 {}
T {vcp} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vcn dir=in}
L 4 60 -80 80 -80 {}
T {vcn} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vbn dir=in}
L 4 60 -60 80 -60 {}
T {vbn} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=cmc dir=in}
L 4 60 -40 80 -40 {}
T {cmc} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=tail dir=out}
L 4 60 -20 80 -20 {}
T {tail} 55 -26 0 1 0.2 0.2 {}
T {@symname} 0 -155 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
