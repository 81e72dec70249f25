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
C {sky130_fd_pr/pfet_01v8.sym} 400 -880 0 0 {name=M3 W=32 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -880 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 420 -850 0 1 {name=l2 lab=f1}
C {devices/lab_pin.sym} 420 -910 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 420 -880 0 1 {name=l4 lab=vdd}
T {16 uA fold source, 2 um fingers} 460 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -880 0 0 {name=M4 W=32 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -880 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 740 -850 0 1 {name=l6 lab=f2}
C {devices/lab_pin.sym} 740 -910 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 740 -880 0 1 {name=l8 lab=vdd}
T {16 uA fold source, 2 um fingers} 780 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -880 0 0 {name=MPB W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -880 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 1060 -850 0 1 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 1060 -910 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1060 -880 0 1 {name=l12 lab=vdd}
T {2 uA, 1:8 to M3} 1100 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -880 0 0 {name=MPB2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -880 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1380 -850 0 1 {name=l14 lab=vbnc}
C {devices/lab_pin.sym} 1380 -910 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1380 -880 0 1 {name=l16 lab=vdd}
T {1 uA to vbnc} 1420 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -880 0 0 {name=MPR W=8 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -880 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1700 -850 0 1 {name=l18 lab=fr}
C {devices/lab_pin.sym} 1700 -910 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1700 -880 0 1 {name=l20 lab=vdd}
T {quarter-scale replica of M3} 1740 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -660 0 0 {name=M5 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -660 0 0 {name=l21 lab=vbpc}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l22 lab=outn}
C {devices/lab_pin.sym} 420 -690 0 1 {name=l23 lab=f1}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l24 lab=vdd}
T {4 uA cascode, LVT for headroom at ss} 460 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -660 0 0 {name=M6 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -660 0 0 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 740 -690 0 1 {name=l27 lab=f2}
C {devices/lab_pin.sym} 740 -660 0 1 {name=l28 lab=vdd}
T {4 uA cascode, LVT for headroom at ss} 780 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -660 0 0 {name=MPRC W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l29 lab=vbpc}
C {devices/lab_pin.sym} 1060 -630 0 1 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l31 lab=fr}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l32 lab=vdd}
T {replica finger of M5} 1100 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -660 0 0 {name=MPY W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -660 0 0 {name=l33 lab=vbpc}
C {devices/lab_pin.sym} 1380 -630 0 1 {name=l34 lab=vbpc}
C {devices/lab_pin.sym} 1380 -690 0 1 {name=l35 lab=ybp}
C {devices/lab_pin.sym} 1380 -660 0 1 {name=l36 lab=vdd}
T {M5 density} 1420 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -660 0 0 {name=MPX W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -660 0 0 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l38 lab=ybp}
C {devices/lab_pin.sym} 1700 -690 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1700 -660 0 1 {name=l40 lab=vdd}
T {sets M3 drain headroom} 1740 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -440 0 0 {name=M1 W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l41 lab=inp}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l42 lab=f1}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l44 lab=vss}
T {weak inversion, gm 0.23 mS at ff_hot} 460 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -440 0 0 {name=M2 W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l45 lab=inn}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l46 lab=f2}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l48 lab=vss}
T {weak inversion, gm 0.23 mS at ff_hot} 780 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -440 0 0 {name=MNRI W=12.5 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l49 lab=vbnc}
C {devices/lab_pin.sym} 1060 -470 0 1 {name=l50 lab=fr}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l51 lab=tr}
C {devices/lab_pin.sym} 1060 -440 0 1 {name=l52 lab=vss}
T {keeps MNRT drain near the tail} 1100 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=M7 W=8 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l53 lab=vbnc}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l54 lab=outn}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l55 lab=s1}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l56 lab=vss}
T {4 uA cascode} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -220 0 0 {name=M8 W=8 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l57 lab=vbnc}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l58 lab=outp}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l59 lab=s2}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l60 lab=vss}
T {4 uA cascode} 780 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -220 0 0 {name=MNRC W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l61 lab=vbnc}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l63 lab=sr}
C {devices/lab_pin.sym} 1060 -220 0 1 {name=l64 lab=vss}
T {replica finger of M7} 1100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -220 0 0 {name=MNY W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -220 0 0 {name=l65 lab=vbnc}
C {devices/lab_pin.sym} 1380 -250 0 1 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 1380 -190 0 1 {name=l67 lab=ynb}
C {devices/lab_pin.sym} 1380 -220 0 1 {name=l68 lab=vss}
T {M7 density} 1420 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -220 0 0 {name=MNX W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -220 0 0 {name=l69 lab=vbnc}
C {devices/lab_pin.sym} 1700 -250 0 1 {name=l70 lab=ynb}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l72 lab=vss}
T {sets sink drain headroom} 1740 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M9 W=4 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l73 lab=cmfb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l74 lab=s1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l76 lab=vss}
T {4 uA sink, CMFB gate} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M10 W=4 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l77 lab=cmfb}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l78 lab=s2}
C {devices/lab_pin.sym} 740 30 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 740 0 0 1 {name=l80 lab=vss}
T {4 uA sink, CMFB gate} 780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNRS W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l82 lab=sr}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l84 lab=vss}
T {replica finger of M9, sets vbn} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=M0 W=24 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 220 0 0 {name=l85 lab=ibias}
C {devices/lab_pin.sym} 420 190 0 1 {name=l86 lab=tail}
C {devices/lab_pin.sym} 420 250 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 220 0 1 {name=l88 lab=vss}
T {24 uA tail, 1 um fingers} 460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MB1 W=5 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l89 lab=ibias}
C {devices/lab_pin.sym} 740 190 0 1 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 740 250 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 740 220 0 1 {name=l92 lab=vss}
T {5 uA reference diode} 780 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MB2 W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l93 lab=ibias}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l94 lab=vbp}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l96 lab=vss}
T {2 uA} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 220 0 0 {name=MB3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l97 lab=ibias}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l98 lab=vbpc}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l100 lab=vss}
T {1 uA} 1420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNRT W=3 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l101 lab=ibias}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l102 lab=tr}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l104 lab=vss}
T {quarter of half tail} 1740 160 0 0 0.2 0.2 {}
T {fold sources and bias} 1900 -900 0 0 0.3 0.3 {}
T {input pair} 1900 -440 0 0 0.3 0.3 {}
T {sinks and replica} 1900 -220 0 0 0.3 0.3 {}
