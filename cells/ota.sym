v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 70 130 70 {}
L 4 -130 -80 -130 70 {}
L 4 130 -80 130 70 {}
L 4 -150 -50 -130 -50 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=vdd dir=inout}
T {vdd} -125 -56 0 0 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vss dir=inout}
T {vss} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=inp dir=in}
T {inp} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=inn dir=in}
T {inn} -125 4 0 0 0.2 0.2 {}
L 4 130 -50 150 -50 {}
B 5 147.5 -52.5 152.5 -47.5 {name=outp dir=out}
T {outp} 125 -56 0 1 0.2 0.2 {}
L 4 130 -30 150 -30 {}
B 5 147.5 -32.5 152.5 -27.5 {name=outn dir=out}
T {outn} 125 -36 0 1 0.2 0.2 {}
L 4 -150 30 -130 30 {}
B 5 -152.5 27.5 -147.5 32.5 {name=cmfb dir=in}
T {cmfb} -125 24 0 0 0.2 0.2 {}
L 4 130 -10 150 -10 {}
B 5 147.5 -12.5 152.5 -7.5 {name=vbn dir=out}
T {vbn} 125 -16 0 1 0.2 0.2 {}
L 4 -150 50 -130 50 {}
B 5 -152.5 47.5 -147.5 52.5 {name=ibias dir=inout}
T {ibias} -125 44 0 0 0.2 0.2 {}
L 4 130 10 150 10 {}
B 5 147.5 7.5 152.5 12.5 {name=vic dir=in}
T {vic} 125 4 0 1 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 135 -110 0 0 0.2 0.2 {}
