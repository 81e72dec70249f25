v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch   StrongARM latch with NAND SR output} 0 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} 40 -780 0 0 {name=p5 lab=clk}
C {devices/opin.sym} 40 -750 0 1 {name=p6 lab=outp}
C {devices/opin.sym} 40 -720 0 1 {name=p7 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l2 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {reset, minimum} 360 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l6 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l10 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {clears the pair drains} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l14 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -550 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l17 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l18 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {WL 2 um2: latch offset} 360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l21 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l22 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l25 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l27 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {WL 2 um2: latch offset} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l29 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l30 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l31 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l34 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {WL 8 um2 a side: 1.7 mV sigma} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=M1B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 20 0 0 {name=l37 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l38 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 320 50 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 20 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M2A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l41 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l42 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=M2B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 20 0 0 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l46 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 620 50 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 20 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -130 0 0 {name=C3 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l49 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l50 sig_type=std_logic lab=vss}
T {integration, about 200 fF} 160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -130 0 0 {name=C4 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -160 0 1 {name=l51 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 850 -100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 0 {name=M11 L=8.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 150 0 0 {name=l53 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 470 120 0 1 {name=l54 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 470 180 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 150 0 1 {name=l56 sig_type=std_logic lab=vss}
T {long tail: slow, quiet integration} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l57 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l58 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {isolates the latch from the held state} 860 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l61 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l62 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l65 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l66 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l69 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l70 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l73 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l74 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l77 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l78 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l81 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l82 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l85 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l86 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -750 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 -750 0 0 {name=l89 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1270 -720 0 1 {name=l90 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1270 -780 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -750 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {NAND SR latch, holds through reset} 1310 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -750 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l93 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l94 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -600 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 -600 0 0 {name=l97 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1270 -630 0 1 {name=l98 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1270 -570 0 1 {name=l99 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1270 -600 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -500 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 -500 0 0 {name=l101 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1270 -530 0 1 {name=l102 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1270 -470 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -500 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l105 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l106 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l109 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l110 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -150 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 -150 0 0 {name=l113 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1270 -180 0 1 {name=l114 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1270 -120 0 1 {name=l115 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1270 -150 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -50 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 -50 0 0 {name=l117 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1270 -80 0 1 {name=l118 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1270 -20 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -50 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 -650 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -680 0 1 {name=l121 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1600 -620 0 1 {name=l122 sig_type=std_logic lab=vss}
T {wire estimate} 1640 -660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -300 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l123 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l124 sig_type=std_logic lab=vss}
T {wire estimate} 1640 -310 0 0 0.2 0.2 {}
