v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb.sch   Switched-capacitor CMFB and VCM divider} 0 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 40 -780 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} 40 -750 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} 40 -720 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} 40 -690 0 0 {name=p8 lab=ph1}
C {devices/ipin.sym} 40 -660 0 0 {name=p9 lab=ph1b}
C {devices/ipin.sym} 40 -630 0 0 {name=p10 lab=ph2}
C {devices/ipin.sym} 40 -600 0 0 {name=p11 lab=ph2b}
C {devices/ipin.sym} 40 -570 0 0 {name=p12 lab=rst}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -270 0 1 {name=S1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -270 2 1 {name=S1P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l1 lab=ph1d}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l2 lab=ph1bd}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -270 0 1 {name=S4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -270 2 1 {name=S4P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l5 lab=ph2}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l6 lab=ph2b}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -270 0 1 {name=S5N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -270 2 1 {name=S5P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -270 0 1 {name=l9 lab=ph2}
C {devices/lab_pin.sym} 1940 -270 0 0 {name=l10 lab=ph2b}
C {devices/lab_pin.sym} 1740 -270 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 -270 0 1 {name=S2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -270 2 1 {name=S2P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 -270 0 1 {name=l13 lab=ph1d}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l14 lab=ph1bd}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2660 -270 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -90 0 1 {name=S3P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -90 2 1 {name=S3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l17 lab=ph1bd}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l18 lab=ph1d}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1460 -90 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -90 0 1 {name=S6P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -90 2 1 {name=S6N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -90 0 1 {name=l21 lab=ph2b}
C {devices/lab_pin.sym} 1940 -90 0 0 {name=l22 lab=ph2}
C {devices/lab_pin.sym} 1740 -90 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1980 -90 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 2880 -300 0 1 {name=l26 lab=outn}
C {devices/lab_wire.sym} 1660 -300 0 0 {name=l27 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -180 0 0 {name=C3A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -180 0 0 {name=C3B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -180 0 0 {name=C4A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -180 0 0 {name=C4B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -60 0 1 {name=l28 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -30 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -30 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 2500 0 0 0 {name=l29 lab=cmfb}
C {devices/capa.sym} 2560 60 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2560 90 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 90 0 1 {name=S9N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 90 2 1 {name=S9P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l31 lab=rsel}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l32 lab=rselb}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 90 0 1 {name=S12N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 90 2 1 {name=S12P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 90 0 1 {name=l35 lab=ph1}
C {devices/lab_pin.sym} 1940 90 0 0 {name=l36 lab=ph1b}
C {devices/lab_pin.sym} 1740 90 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1980 90 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 270 0 1 {name=S7P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 270 2 1 {name=S7N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 1 {name=l39 lab=rselb}
C {devices/lab_pin.sym} 740 270 0 0 {name=l40 lab=rsel}
C {devices/lab_pin.sym} 540 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 270 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 270 0 1 {name=S10P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 270 2 1 {name=S10N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l43 lab=ph1b}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l44 lab=ph1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 270 0 1 {name=S11P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 270 2 1 {name=S11N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 1 {name=l47 lab=ph1b}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l48 lab=ph1}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1980 270 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 270 0 1 {name=S8P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 270 2 1 {name=S8N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 270 0 1 {name=l51 lab=rselb}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l52 lab=rsel}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2660 270 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2040 60 0 1 {name=l55 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 180 2 0 {name=C9A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 180 2 0 {name=C9B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 180 2 0 {name=C10A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 180 2 0 {name=C10B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1660 300 0 0 {name=l56 lab=vcm}
T {Cs to outputs in ph1, opened late} 540 -360 0 0 0.2 0.2 {}
T {recharge in ph2} 1220 -360 0 0 0.2 0.2 {}
T {Cc 100 fF} 500 -110 0 0 0.2 0.2 {}
T {Cc 100 fF} 2700 -110 0 1 0.2 0.2 {}
T {Cs 200 fF, outputs in ph1} 860 -105 0 0 0.2 0.2 {}
T {Cs 200 fF} 2060 -105 0 0 0.2 0.2 {}
T {wire estimate} 2590 100 0 0 0.2 0.2 {}
T {outputs in ph2 during reset} 540 340 0 0 0.2 0.2 {}
T {recharge in ph1} 1220 340 0 0 0.2 0.2 {}
T {reset pair, outputs in ph2} 860 95 0 0 0.2 0.2 {}
T {reset pair} 2060 95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -420 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3020 -40 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 -330 0 0 {name=R1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 -130 0 0 {name=R2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -330 0 0 {name=C5 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -130 0 0 {name=C6 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/capa.sym} 3500 -130 0 0 {name=C7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3080 -330 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 3080 -130 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 3580 -230 0 1 {name=l61 lab=vcm}
T {2 x 400 kOhm, 4 uW at 1.8 V} 3080 -480 0 0 0.2 0.2 {}
T {vcm decoupling, split so vcm tracks the ramp} 3280 -460 0 0 0.2 0.2 {}
T {wire estimate} 3530 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 560 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 400 960 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 760 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 860 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 640 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 720 640 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 540 760 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 540 860 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 460 700 0 0 {name=l68 lab=rst}
C {devices/lab_pin.sym} 680 640 0 0 {name=l69 lab=ph2}
C {devices/lab_pin.sym} 500 860 0 0 {name=l70 lab=ph2}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 860 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 640 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 920 860 0 1 {name=l72 lab=vss}
C {devices/lab_wire.sym} 840 700 0 0 {name=l73 lab=rselb}
C {devices/lab_pin.sym} 980 750 0 1 {name=l74 lab=rsel}
T {NAND of rst and ph2} 555 585 0 0 0.2 0.2 {}
T {inverter} 935 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 640 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 860 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 640 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1200 860 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l77 lab=ph1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 840 0 0 {name=C11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 860 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1520 860 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l80 lab=ph1d}
T {slow stage, opens pair A after the hold switch} 1215 585 0 0 0.2 0.2 {}
T {delay load} 1380 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 860 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1820 860 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l83 lab=ph1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 840 0 0 {name=C12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 640 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 860 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 640 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2140 860 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2200 750 0 1 {name=l86 lab=ph1bd}
T {same delay for the complement} 1835 585 0 0 0.2 0.2 {}
T {delay load} 2000 880 0 0 0.2 0.2 {}
T {pair A} 540 -420 0 0 0.3 0.3 {}
T {reset pair} 540 380 0 0 0.3 0.3 {}
T {VCM divider} 3020 -540 0 0 0.3 0.3 {}
T {reset select} 440 500 0 0 0.3 0.3 {}
T {pair A delay} 1100 500 0 0 0.3 0.3 {}
N 540 -300 780 -300 {}
N 540 -240 780 -240 {}
N 1220 -300 1460 -300 {}
N 1220 -240 1460 -240 {}
N 1740 -300 1980 -300 {}
N 1740 -240 1980 -240 {}
N 2420 -300 2660 -300 {}
N 2420 -240 2660 -240 {}
N 1220 -120 1460 -120 {}
N 1220 -60 1340 -60 {}
N 1340 -60 1460 -60 {}
N 1740 -120 1980 -120 {}
N 1740 -60 1980 -60 {}
N 320 -300 400 -300 {}
N 400 -300 540 -300 {}
N 2660 -300 2800 -300 {}
N 2800 -300 2880 -300 {}
N 1460 -300 1660 -300 {}
N 1660 -300 1740 -300 {}
N 780 -240 880 -240 {}
N 880 -240 1060 -240 {}
N 1060 -240 1220 -240 {}
N 1980 -240 2080 -240 {}
N 2080 -240 2260 -240 {}
N 2260 -240 2420 -240 {}
N 880 -120 1060 -120 {}
N 1060 -120 1220 -120 {}
N 1460 -120 1740 -120 {}
N 1980 -120 2080 -120 {}
N 2080 -120 2260 -120 {}
N 880 -240 880 -210 {}
N 880 -150 880 -120 {}
N 1060 -240 1060 -210 {}
N 1060 -150 1060 -120 {}
N 2080 -240 2080 -210 {}
N 2080 -150 2080 -120 {}
N 2260 -240 2260 -210 {}
N 2260 -150 2260 -120 {}
N 1340 -60 1340 0 {}
N 1980 -60 2040 -60 {}
N 400 -300 400 -60 {}
N 400 -60 400 300 {}
N 2800 -300 2800 -60 {}
N 2800 -60 2800 300 {}
N 400 -60 480 -60 {}
N 2720 -60 2800 -60 {}
N 480 0 1340 0 {}
N 1340 0 2500 0 {}
N 2500 0 2560 0 {}
N 2560 0 2720 0 {}
N 2560 0 2560 30 {}
N 1220 60 1340 60 {}
N 1340 60 1460 60 {}
N 1220 120 1460 120 {}
N 1740 60 1980 60 {}
N 1740 120 1980 120 {}
N 540 240 780 240 {}
N 540 300 780 300 {}
N 1220 240 1460 240 {}
N 1220 300 1460 300 {}
N 1740 240 1980 240 {}
N 1740 300 1980 300 {}
N 2420 240 2660 240 {}
N 2420 300 2660 300 {}
N 1340 0 1340 60 {}
N 1980 60 2040 60 {}
N 880 120 1060 120 {}
N 1060 120 1220 120 {}
N 1460 120 1740 120 {}
N 1980 120 2080 120 {}
N 2080 120 2260 120 {}
N 880 210 880 240 {}
N 880 120 880 150 {}
N 1060 210 1060 240 {}
N 1060 120 1060 150 {}
N 2080 210 2080 240 {}
N 2080 120 2080 150 {}
N 2260 210 2260 240 {}
N 2260 120 2260 150 {}
N 780 240 880 240 {}
N 880 240 1060 240 {}
N 1060 240 1220 240 {}
N 1980 240 2080 240 {}
N 2080 240 2260 240 {}
N 2260 240 2420 240 {}
N 400 300 540 300 {}
N 2660 300 2800 300 {}
N 1460 300 1660 300 {}
N 1660 300 1740 300 {}
N 3020 -420 3100 -420 {}
N 3100 -420 3300 -420 {}
N 3300 -420 3500 -420 {}
N 3020 -40 3100 -40 {}
N 3100 -40 3300 -40 {}
N 3300 -40 3500 -40 {}
N 3100 -420 3100 -360 {}
N 3300 -420 3300 -360 {}
N 3100 -300 3100 -230 {}
N 3100 -230 3100 -160 {}
N 3300 -300 3300 -230 {}
N 3300 -230 3300 -160 {}
N 3100 -230 3300 -230 {}
N 3300 -230 3500 -230 {}
N 3500 -230 3580 -230 {}
N 3500 -230 3500 -160 {}
N 3100 -100 3100 -40 {}
N 3300 -100 3300 -40 {}
N 3500 -100 3500 -40 {}
N 400 560 540 560 {}
N 540 560 720 560 {}
N 720 560 920 560 {}
N 920 560 1200 560 {}
N 1200 560 1520 560 {}
N 1520 560 1820 560 {}
N 1820 560 2140 560 {}
N 2140 560 2300 560 {}
N 400 960 540 960 {}
N 540 960 920 960 {}
N 920 960 1200 960 {}
N 1200 960 1360 960 {}
N 1360 960 1520 960 {}
N 1520 960 1820 960 {}
N 1820 960 1980 960 {}
N 1980 960 2140 960 {}
N 2140 960 2300 960 {}
N 540 560 540 610 {}
N 720 560 720 610 {}
N 540 890 540 960 {}
N 540 670 540 700 {}
N 540 700 540 730 {}
N 720 670 720 700 {}
N 540 700 720 700 {}
N 540 790 540 830 {}
N 500 640 500 700 {}
N 500 700 500 760 {}
N 460 700 500 700 {}
N 920 560 920 610 {}
N 920 890 920 960 {}
N 880 640 880 750 {}
N 880 750 880 860 {}
N 920 670 920 750 {}
N 920 750 920 830 {}
N 720 700 840 700 {}
N 840 700 860 700 {}
N 860 700 860 750 {}
N 860 750 880 750 {}
N 920 750 980 750 {}
N 1200 560 1200 610 {}
N 1200 890 1200 960 {}
N 1160 640 1160 750 {}
N 1160 750 1160 860 {}
N 1200 670 1200 750 {}
N 1200 750 1200 830 {}
N 1100 750 1160 750 {}
N 1200 750 1360 750 {}
N 1360 750 1360 810 {}
N 1360 870 1360 960 {}
N 1520 560 1520 610 {}
N 1520 890 1520 960 {}
N 1480 640 1480 750 {}
N 1480 750 1480 860 {}
N 1520 670 1520 750 {}
N 1520 750 1520 830 {}
N 1360 750 1480 750 {}
N 1520 750 1580 750 {}
N 1820 560 1820 610 {}
N 1820 890 1820 960 {}
N 1780 640 1780 750 {}
N 1780 750 1780 860 {}
N 1820 670 1820 750 {}
N 1820 750 1820 830 {}
N 1720 750 1780 750 {}
N 1820 750 1980 750 {}
N 1980 750 1980 810 {}
N 1980 870 1980 960 {}
N 2140 560 2140 610 {}
N 2140 890 2140 960 {}
N 2100 640 2100 750 {}
N 2100 750 2100 860 {}
N 2140 670 2140 750 {}
N 2140 750 2140 830 {}
N 1980 750 2100 750 {}
N 2140 750 2200 750 {}
