v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
T {vss} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=outp dir=in}
L 4 -100 -30 -80 -30 {}
T {outp} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=outn dir=in}
L 4 -100 -10 -80 -10 {}
T {outn} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vcmc dir=in}
L 4 -100 10 -80 10 {}
T {vcmc} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rst dir=in}
L 4 -100 30 -80 30 {}
T {rst} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=fa dir=out}
L 4 80 -50 100 -50 {}
T {fa} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=fb dir=out}
L 4 80 -30 100 -30 {}
T {fb} 75 -36 0 1 0.2 0.2 {}
T {@symname} 0 -85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
