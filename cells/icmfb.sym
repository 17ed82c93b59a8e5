v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -80 -60 -80 {}
T {vdd} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
L 4 -80 -60 -60 -60 {}
T {vss} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sp dir=inout}
L 4 -80 -40 -60 -40 {}
T {sp} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sn dir=inout}
L 4 -80 -20 -60 -20 {}
T {sn} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=tail dir=in}
L 4 60 -80 80 -80 {}
T {tail} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vcm dir=in}
L 4 60 -60 80 -60 {}
T {vcm} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbp dir=in}
L 4 60 -40 80 -40 {}
T {vbp} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=rst dir=in}
L 4 60 -20 80 -20 {}
T {rst} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vcp dir=in}
L 4 60 0 80 0 {}
T {vcp} 55 -6 0 1 0.2 0.2 {}
T {@symname} 0 -115 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
