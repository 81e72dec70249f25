v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -160 120 -160 120 160 -120 160 -120 -160 {}
T {@symname} -70 -184 0 0 0.3 0.3 {}
T {@name} -20 164 0 0 0.2 0.2 {}
B 5 -162.5 -132.5 -157.5 -127.5 {name=vdd dir=inout}
L 4 -160 -130 -120 -130 {}
T {vdd} -115 -136 0 0 0.2 0.2 {}
B 5 -162.5 -112.5 -157.5 -107.5 {name=vss dir=inout}
L 4 -160 -110 -120 -110 {}
T {vss} -115 -116 0 0 0.2 0.2 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=sample dir=in}
L 4 -160 -90 -120 -90 {}
T {sample} -115 -96 0 0 0.2 0.2 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=sampleb dir=in}
L 4 -160 -70 -120 -70 {}
T {sampleb} -115 -76 0 0 0.2 0.2 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=en_cm dir=in}
L 4 -160 -50 -120 -50 {}
T {en_cm} -115 -56 0 0 0.2 0.2 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=vcinp dir=in}
L 4 -160 -30 -120 -30 {}
T {vcinp} -115 -36 0 0 0.2 0.2 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=vcinn dir=in}
L 4 -160 -10 -120 -10 {}
T {vcinn} -115 -16 0 0 0.2 0.2 {}
B 5 157.5 -132.5 162.5 -127.5 {name=topp dir=inout}
L 4 120 -130 160 -130 {}
T {topp} 115 -136 0 1 0.2 0.2 {}
B 5 157.5 -112.5 162.5 -107.5 {name=topn dir=inout}
L 4 120 -110 160 -110 {}
T {topn} 115 -116 0 1 0.2 0.2 {}
B 5 157.5 -92.5 162.5 -87.5 {name=sample_diff dir=out}
L 4 120 -90 160 -90 {}
T {sample_diff} 115 -96 0 1 0.2 0.2 {}
B 5 157.5 -72.5 162.5 -67.5 {name=sample_diffb dir=out}
L 4 120 -70 160 -70 {}
T {sample_diffb} 115 -76 0 1 0.2 0.2 {}
