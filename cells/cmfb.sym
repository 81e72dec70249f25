v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 -130 110 130 110 {}
L 4 -130 -120 -130 110 {}
L 4 130 -120 130 110 {}
L 4 -150 -90 -130 -90 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=vdd dir=inout}
T {vdd} -125 -96 0 0 0.2 0.2 {}
L 4 -150 -70 -130 -70 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=vss dir=inout}
T {vss} -125 -76 0 0 0.2 0.2 {}
L 4 -150 -50 -130 -50 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=outp dir=in}
T {outp} -125 -56 0 0 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=outn dir=in}
T {outn} -125 -36 0 0 0.2 0.2 {}
L 4 130 -90 150 -90 {}
B 5 147.5 -92.5 152.5 -87.5 {name=cmfb dir=out}
T {cmfb} 125 -96 0 1 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vbn dir=in}
T {vbn} -125 -16 0 0 0.2 0.2 {}
L 4 130 -70 150 -70 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vcm dir=out}
T {vcm} 125 -76 0 1 0.2 0.2 {}
L 4 -150 10 -130 10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=ph1 dir=in}
T {ph1} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
B 5 -152.5 27.5 -147.5 32.5 {name=ph1b dir=in}
T {ph1b} -125 24 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
B 5 -152.5 47.5 -147.5 52.5 {name=ph2 dir=in}
T {ph2} -125 44 0 0 0.2 0.2 {}
L 4 -150 70 -130 70 {}
B 5 -152.5 67.5 -147.5 72.5 {name=ph2b dir=in}
T {ph2b} -125 64 0 0 0.2 0.2 {}
L 4 -150 90 -130 90 {}
B 5 -152.5 87.5 -147.5 92.5 {name=rst dir=in}
T {rst} -125 84 0 0 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 135 -150 0 0 0.2 0.2 {}
