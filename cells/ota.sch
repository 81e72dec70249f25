v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch   Folded-cascode OTA with CMFB-driven sinks} 0 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 40 -780 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 40 -750 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 40 -720 0 0 {name=p7 lab=cmfb}
C {devices/opin.sym} 40 -690 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} 40 -660 0 0 {name=p9 lab=ibias}
C {devices/ipin.sym} 40 -630 0 0 {name=p10 lab=vic}
C {sky130_fd_pr/nfet_01v8.sym} 380 -360 0 0 {name=MB1 W=5 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -360 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l2 lab=ibias}
T {5 uA reference diode} 430 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -820 0 0 {name=MPB W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -360 0 0 {name=MB2 W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -820 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l6 lab=ibias}
T {2 uA, 1:8 to M3} 610 -865 0 0 0.2 0.2 {}
T {2 uA} 610 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -820 0 0 {name=MPX W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -680 0 0 {name=MPY W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -360 0 0 {name=MB3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -820 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 760 -680 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 760 -360 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 760 -520 0 1 {name=l10 lab=vbpc}
C {devices/lab_pin.sym} 720 -360 0 0 {name=l11 lab=ibias}
T {sets M3 drain headroom} 790 -865 0 0 0.2 0.2 {}
T {M5 density} 790 -725 0 0 0.2 0.2 {}
T {1 uA} 790 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -820 0 0 {name=MPB2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -480 0 0 {name=MNY W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -360 0 0 {name=MNX W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -820 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 940 -480 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 940 -360 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 940 -660 0 1 {name=l16 lab=vbnc}
T {1 uA to vbnc} 970 -865 0 0 0.2 0.2 {}
T {M7 density} 970 -525 0 0 0.2 0.2 {}
T {sets sink drain headroom} 970 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -820 0 1 {name=M3 W=32 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -680 0 1 {name=M5 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -480 0 1 {name=M7 W=8 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -360 0 1 {name=M9 W=4 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -820 0 0 {name=M4 W=32 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -680 0 0 {name=M6 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -480 0 0 {name=M8 W=8 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -360 0 0 {name=M10 W=4 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -600 0 0 {name=M1 W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -600 0 1 {name=M2 W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1610 -360 0 0 {name=M0 W=24 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -820 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1300 -680 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1300 -480 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 -360 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1340 -820 0 1 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 1340 -680 0 1 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 1340 -480 0 1 {name=l23 lab=vbnc}
C {devices/lab_pin.sym} 1340 -360 0 1 {name=l24 lab=cmfb}
C {devices/lab_pin.sym} 1960 -820 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1960 -680 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1960 -480 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1960 -360 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1920 -820 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 1920 -680 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l31 lab=vbnc}
C {devices/lab_pin.sym} 1920 -360 0 0 {name=l32 lab=cmfb}
C {devices/lab_pin.sym} 1200 -580 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 2060 -580 0 1 {name=l34 lab=outp}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l36 lab=inn}
C {devices/lab_pin.sym} 1590 -360 0 0 {name=l37 lab=ibias}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1630 -360 0 1 {name=l40 lab=vss}
T {16 uA fold source, 2 um fingers} 1270 -865 0 1 0.2 0.2 {}
T {4 uA cascode, LVT for headroom at ss} 1270 -725 0 1 0.2 0.2 {}
T {4 uA cascode} 1270 -525 0 1 0.2 0.2 {}
T {4 uA sink, CMFB gate} 1270 -405 0 1 0.2 0.2 {}
T {16 uA fold source, 2 um fingers} 1990 -865 0 0 0.2 0.2 {}
T {4 uA cascode, LVT for headroom at ss} 1990 -725 0 0 0.2 0.2 {}
T {4 uA cascode} 1990 -525 0 0 0.2 0.2 {}
T {4 uA sink, CMFB gate} 1990 -405 0 0 0.2 0.2 {}
T {weak inversion, gm 0.23 mS at ff_hot} 1360 -530 0 0 0.2 0.2 {}
T {weak inversion, gm 0.23 mS at ff_hot} 1650 -530 0 0 0.2 0.2 {}
T {24 uA tail, 1 um fingers} 1660 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -600 0 0 {name=MNRI W=12.5 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -360 0 0 {name=MNRT W=3 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2320 -360 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l43 lab=vic}
C {devices/lab_pin.sym} 2280 -360 0 0 {name=l44 lab=ibias}
T {gate on the inputs' common mode, so MNRT drain sits at the tail} 2350 -645 0 0 0.2 0.2 {}
T {quarter of half tail} 2350 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -820 0 0 {name=MPR W=8 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -680 0 0 {name=MPRC W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -480 0 0 {name=MNRC W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -360 0 0 {name=MNRS W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -820 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2700 -680 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2700 -480 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2700 -360 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 2800 -580 0 1 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 2660 -820 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 2660 -680 0 0 {name=l51 lab=vbpc}
C {devices/lab_pin.sym} 2660 -480 0 0 {name=l52 lab=vbnc}
T {quarter-scale replica of M3} 2730 -865 0 0 0.2 0.2 {}
T {replica finger of M5} 2730 -725 0 0 0.2 0.2 {}
T {replica finger of M7} 2730 -525 0 0 0.2 0.2 {}
T {replica finger of M9, sets vbn} 2730 -405 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -900 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l54 lab=vss}
T {bias} 360 -945 0 0 0.3 0.3 {}
T {input pair and folded cascode} 1200 -945 0 0 0.3 0.3 {}
T {vbn replica} 2280 -945 0 0 0.3 0.3 {}
N 400 -330 400 -280 {}
N 400 -420 400 -390 {}
N 400 -470 400 -420 {}
N 360 -420 360 -360 {}
N 360 -420 400 -420 {}
N 580 -900 580 -850 {}
N 580 -330 580 -280 {}
N 580 -790 580 -760 {}
N 580 -760 580 -600 {}
N 580 -600 580 -390 {}
N 540 -820 540 -760 {}
N 540 -760 580 -760 {}
N 760 -900 760 -850 {}
N 760 -330 760 -280 {}
N 760 -790 760 -710 {}
N 760 -650 760 -620 {}
N 760 -620 760 -520 {}
N 760 -520 760 -390 {}
N 720 -820 720 -680 {}
N 720 -680 720 -620 {}
N 720 -620 760 -620 {}
N 940 -900 940 -850 {}
N 940 -330 940 -280 {}
N 940 -790 940 -660 {}
N 940 -660 940 -540 {}
N 940 -540 940 -510 {}
N 940 -450 940 -390 {}
N 900 -480 900 -360 {}
N 900 -540 900 -480 {}
N 900 -540 940 -540 {}
N 1300 -900 1300 -850 {}
N 1300 -330 1300 -280 {}
N 1300 -790 1300 -750 {}
N 1300 -750 1300 -710 {}
N 1300 -650 1300 -580 {}
N 1300 -580 1300 -510 {}
N 1300 -450 1300 -390 {}
N 1960 -900 1960 -850 {}
N 1960 -330 1960 -280 {}
N 1960 -790 1960 -750 {}
N 1960 -750 1960 -710 {}
N 1960 -650 1960 -580 {}
N 1960 -580 1960 -510 {}
N 1960 -450 1960 -390 {}
N 1200 -580 1300 -580 {}
N 1960 -580 2060 -580 {}
N 1520 -750 1520 -630 {}
N 1300 -750 1520 -750 {}
N 1740 -750 1740 -630 {}
N 1740 -750 1960 -750 {}
N 1520 -570 1630 -570 {}
N 1630 -570 1740 -570 {}
N 1630 -570 1630 -390 {}
N 1630 -330 1630 -280 {}
N 2320 -330 2320 -280 {}
N 2320 -570 2320 -390 {}
N 2700 -900 2700 -850 {}
N 2700 -330 2700 -280 {}
N 2700 -790 2700 -750 {}
N 2700 -750 2700 -710 {}
N 2320 -750 2320 -630 {}
N 2320 -750 2700 -750 {}
N 2700 -650 2700 -580 {}
N 2700 -580 2700 -510 {}
N 2700 -450 2700 -390 {}
N 2600 -580 2700 -580 {}
N 2600 -580 2600 -360 {}
N 2600 -360 2660 -360 {}
N 2700 -580 2800 -580 {}
N 300 -900 580 -900 {}
N 580 -900 760 -900 {}
N 760 -900 940 -900 {}
N 940 -900 1300 -900 {}
N 1300 -900 1960 -900 {}
N 1960 -900 2700 -900 {}
N 2700 -900 2800 -900 {}
N 300 -280 400 -280 {}
N 400 -280 580 -280 {}
N 580 -280 760 -280 {}
N 760 -280 940 -280 {}
N 940 -280 1300 -280 {}
N 1300 -280 1630 -280 {}
N 1630 -280 1960 -280 {}
N 1960 -280 2320 -280 {}
N 2320 -280 2700 -280 {}
N 2700 -280 2800 -280 {}
