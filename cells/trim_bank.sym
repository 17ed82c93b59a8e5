v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
L 4 -80 -90 -60 -90 {}
T {vdd} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
L 4 -80 -70 -60 -70 {}
T {vss} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=sp dir=inout}
L 4 -80 -50 -60 -50 {}
T {sp} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=sn dir=inout}
L 4 -80 -30 -60 -30 {}
T {sn} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vc dir=in}
L 4 -80 -10 -60 -10 {}
T {vc} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vf dir=in}
L 4 -80 10 -60 10 {}
T {vf} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=en_cp dir=in}
L 4 -80 30 -60 30 {}
T {en_cp} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=en_cn dir=in}
L 4 -80 50 -60 50 {}
T {en_cn} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=en_fp dir=in}
L 4 -80 70 -60 70 {}
T {en_fp} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=en_fn dir=in}
L 4 -80 90 -60 90 {}
T {en_fn} -55 84 0 0 0.2 0.2 {}
T {@symname} 0 -125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
