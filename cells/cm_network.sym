v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 -130 150 130 150 {}
L 4 -130 -150 -130 150 {}
L 4 130 -150 130 150 {}
L 4 -150 -130 -130 -130 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=vdd dir=inout}
T {vdd} -125 -136 0 0 0.2 0.2 {}
L 4 -150 -110 -130 -110 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=vss dir=inout}
T {vss} -125 -116 0 0 0.2 0.2 {}
L 4 -150 -90 -130 -90 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=vcm dir=in}
T {vcm} -125 -96 0 0 0.2 0.2 {}
L 4 -150 -70 -130 -70 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=ap dir=inout}
T {ap} -125 -76 0 0 0.2 0.2 {}
L 4 -150 -50 -130 -50 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=an dir=inout}
T {an} -125 -56 0 0 0.2 0.2 {}
L 4 130 -130 150 -130 {}
B 5 147.5 -132.5 152.5 -127.5 {name=bc dir=inout}
T {bc} 125 -136 0 1 0.2 0.2 {}
L 4 130 -110 150 -110 {}
B 5 147.5 -112.5 152.5 -107.5 {name=bd dir=inout}
T {bd} 125 -116 0 1 0.2 0.2 {}
L 4 130 -90 150 -90 {}
B 5 147.5 -92.5 152.5 -87.5 {name=outcp dir=inout}
T {outcp} 125 -96 0 1 0.2 0.2 {}
L 4 130 -70 150 -70 {}
B 5 147.5 -72.5 152.5 -67.5 {name=outcn dir=inout}
T {outcn} 125 -76 0 1 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=ph2 dir=in}
T {ph2} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=ph2b dir=in}
T {ph2b} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=ph3 dir=in}
T {ph3} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
B 5 -152.5 27.5 -147.5 32.5 {name=ph3b dir=in}
T {ph3b} -125 24 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
B 5 -152.5 47.5 -147.5 52.5 {name=xon dir=in}
T {xon} -125 44 0 0 0.2 0.2 {}
L 4 -150 70 -130 70 {}
B 5 -152.5 67.5 -147.5 72.5 {name=xonb dir=in}
T {xonb} -125 64 0 0 0.2 0.2 {}
L 4 -150 90 -130 90 {}
B 5 -152.5 87.5 -147.5 92.5 {name=rst dir=in}
T {rst} -125 84 0 0 0.2 0.2 {}
L 4 -150 110 -130 110 {}
B 5 -152.5 107.5 -147.5 112.5 {name=rstb dir=in}
T {rstb} -125 104 0 0 0.2 0.2 {}
L 4 -150 130 -130 130 {}
B 5 -152.5 127.5 -147.5 132.5 {name=cm_en_q dir=in}
T {cm_en_q} -125 124 0 0 0.2 0.2 {}
T {@symname} -60 -180 0 0 0.3 0.3 {}
T {@name} 135 -180 0 0 0.2 0.2 {}
