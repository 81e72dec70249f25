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
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -880 0 0 {name=R1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -910 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 400 -850 0 0 {name=l2 lab=vcm}
C {devices/lab_pin.sym} 380 -880 0 0 {name=l3 lab=vss}
T {2 x 400 kOhm, 4 uW at 1.8 V} 460 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -880 0 0 {name=R2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -910 0 0 {name=l4 lab=vcm}
C {devices/lab_pin.sym} 720 -850 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 700 -880 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -880 0 0 {name=C5 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -910 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1040 -850 0 0 {name=l8 lab=vcm}
T {vcm decoupling, split so vcm tracks the ramp} 1100 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -880 0 0 {name=C6 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -910 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 1360 -850 0 0 {name=l10 lab=vss}
C {devices/capa.sym} 1680 -880 0 0 {name=C7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1680 -910 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 1680 -850 0 0 {name=l12 lab=vss}
T {wire estimate} 1740 -940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -880 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -910 0 0 {name=l13 lab=cmfb}
C {devices/lab_pin.sym} 2000 -850 0 0 {name=l14 lab=vss}
T {wire estimate} 2060 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -660 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -690 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l16 lab=cmfb}
T {Cc 100 fF} 460 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -660 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l18 lab=cmfb}
T {Cc 100 fF} 780 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -660 0 0 {name=C3A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -690 0 0 {name=lC3a1 lab=sp}
C {devices/lab_pin.sym} 1040 -630 0 0 {name=lC3a2 lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -660 0 0 {name=C3B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -690 0 0 {name=lC3b1 lab=sp}
C {devices/lab_pin.sym} 1100 -630 0 0 {name=lC3b2 lab=sb}
T {Cs 200 fF, outputs in ph1} 1100 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -660 0 0 {name=C4A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -690 0 0 {name=lC4a1 lab=sn}
C {devices/lab_pin.sym} 1360 -630 0 0 {name=lC4a2 lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -660 0 0 {name=C4B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -690 0 0 {name=lC4b1 lab=sn}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=lC4b2 lab=sb}
T {Cs 200 fF} 1420 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -660 0 0 {name=C9A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -690 0 0 {name=lC9a1 lab=rp}
C {devices/lab_pin.sym} 1680 -630 0 0 {name=lC9a2 lab=rb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -660 0 0 {name=C9B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -690 0 0 {name=lC9b1 lab=rp}
C {devices/lab_pin.sym} 1740 -630 0 0 {name=lC9b2 lab=rb}
T {reset pair, outputs in ph2} 1740 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -660 0 0 {name=C10A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -690 0 0 {name=lC10a1 lab=rn}
C {devices/lab_pin.sym} 2000 -630 0 0 {name=lC10a2 lab=rb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -660 0 0 {name=C10B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -690 0 0 {name=lC10b1 lab=rn}
C {devices/lab_pin.sym} 2060 -630 0 0 {name=lC10b2 lab=rb}
T {reset pair} 2060 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -440 0 0 {name=S1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l27 lab=ph1d}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l28 lab=outp}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l29 lab=sp}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l30 lab=vss}
T {Cs to outputs in ph1, opened late} 460 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -440 0 0 {name=S1P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l31 lab=ph1bd}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l32 lab=outp}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l33 lab=sp}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -440 0 0 {name=S2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l35 lab=ph1d}
C {devices/lab_pin.sym} 1060 -470 0 1 {name=l36 lab=outn}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l37 lab=sn}
C {devices/lab_pin.sym} 1060 -440 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -440 0 0 {name=S2P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -440 0 0 {name=l39 lab=ph1bd}
C {devices/lab_pin.sym} 1380 -410 0 1 {name=l40 lab=outn}
C {devices/lab_pin.sym} 1380 -470 0 1 {name=l41 lab=sn}
C {devices/lab_pin.sym} 1380 -440 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -440 0 0 {name=S3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -440 0 0 {name=l43 lab=ph1d}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l44 lab=cmfb}
C {devices/lab_pin.sym} 1700 -410 0 1 {name=l45 lab=sb}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -440 0 0 {name=S3P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -440 0 0 {name=l47 lab=ph1bd}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l48 lab=cmfb}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l49 lab=sb}
C {devices/lab_pin.sym} 2020 -440 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -220 0 0 {name=S4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l51 lab=ph2}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l52 lab=vcm}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l53 lab=sp}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l54 lab=vss}
T {recharge in ph2} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -220 0 0 {name=S4P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l55 lab=ph2b}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l56 lab=vcm}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l57 lab=sp}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -220 0 0 {name=S5N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l59 lab=ph2}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l60 lab=vcm}
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l61 lab=sn}
C {devices/lab_pin.sym} 1060 -220 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -220 0 0 {name=S5P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -220 0 0 {name=l63 lab=ph2b}
C {devices/lab_pin.sym} 1380 -190 0 1 {name=l64 lab=vcm}
C {devices/lab_pin.sym} 1380 -250 0 1 {name=l65 lab=sn}
C {devices/lab_pin.sym} 1380 -220 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -220 0 0 {name=S6N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -220 0 0 {name=l67 lab=ph2}
C {devices/lab_pin.sym} 1700 -250 0 1 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l69 lab=sb}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -220 0 0 {name=S6P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -220 0 0 {name=l71 lab=ph2b}
C {devices/lab_pin.sym} 2020 -190 0 1 {name=l72 lab=vbn}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l73 lab=sb}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=S7N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l75 lab=rsel}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l76 lab=outp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l77 lab=rp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l78 lab=vss}
T {outputs in ph2 during reset} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=S7P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l79 lab=rselb}
C {devices/lab_pin.sym} 740 30 0 1 {name=l80 lab=outp}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l81 lab=rp}
C {devices/lab_pin.sym} 740 0 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=S8N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l83 lab=rsel}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l84 lab=outn}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l85 lab=rn}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=S8P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l87 lab=rselb}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l88 lab=outn}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l89 lab=rn}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=S9N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l91 lab=rsel}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l92 lab=cmfb}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l93 lab=rb}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=S9P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l95 lab=rselb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l96 lab=cmfb}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l97 lab=rb}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 220 0 0 {name=S10N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 220 0 0 {name=l99 lab=ph1}
C {devices/lab_pin.sym} 420 190 0 1 {name=l100 lab=vcm}
C {devices/lab_pin.sym} 420 250 0 1 {name=l101 lab=rp}
C {devices/lab_pin.sym} 420 220 0 1 {name=l102 lab=vss}
T {recharge in ph1} 460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 220 0 0 {name=S10P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l103 lab=ph1b}
C {devices/lab_pin.sym} 740 250 0 1 {name=l104 lab=vcm}
C {devices/lab_pin.sym} 740 190 0 1 {name=l105 lab=rp}
C {devices/lab_pin.sym} 740 220 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 220 0 0 {name=S11N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l107 lab=ph1}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l108 lab=vcm}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l109 lab=rn}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 220 0 0 {name=S11P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l111 lab=ph1b}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l112 lab=vcm}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l113 lab=rn}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 220 0 0 {name=S12N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l115 lab=ph1}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l116 lab=vbn}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l117 lab=rb}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 220 0 0 {name=S12P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l119 lab=ph1b}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l120 lab=vbn}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l121 lab=rb}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 440 0 0 {name=l123 lab=rst}
C {devices/lab_pin.sym} 420 470 0 1 {name=l124 lab=rselb}
C {devices/lab_pin.sym} 420 410 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 420 440 0 1 {name=l126 lab=vdd}
T {NAND of rst and ph2} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 440 0 0 {name=l127 lab=ph2}
C {devices/lab_pin.sym} 740 470 0 1 {name=l128 lab=rselb}
C {devices/lab_pin.sym} 740 410 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 740 440 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l131 lab=rst}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l132 lab=rselb}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l133 lab=x1}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 440 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l135 lab=ph2}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l136 lab=x1}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l139 lab=rselb}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l140 lab=rsel}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l142 lab=vss}
T {inverter} 1740 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 440 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l143 lab=rselb}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l144 lab=rsel}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 660 0 0 {name=l147 lab=ph1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l148 lab=d1}
C {devices/lab_pin.sym} 420 690 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 420 660 0 1 {name=l150 lab=vss}
T {slow stage, opens pair A after the hold switch} 460 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 660 0 0 {name=l151 lab=ph1}
C {devices/lab_pin.sym} 740 690 0 1 {name=l152 lab=d1}
C {devices/lab_pin.sym} 740 630 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 740 660 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 660 0 0 {name=C11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l155 lab=d1}
C {devices/lab_pin.sym} 1040 690 0 0 {name=l156 lab=vss}
T {delay load} 1100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 660 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l157 lab=d1}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l158 lab=ph1d}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l161 lab=d1}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l162 lab=ph1d}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 880 0 0 {name=l165 lab=ph1b}
C {devices/lab_pin.sym} 420 850 0 1 {name=l166 lab=d2}
C {devices/lab_pin.sym} 420 910 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 420 880 0 1 {name=l168 lab=vss}
T {same delay for the complement} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 880 0 0 {name=l169 lab=ph1b}
C {devices/lab_pin.sym} 740 910 0 1 {name=l170 lab=d2}
C {devices/lab_pin.sym} 740 850 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 740 880 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 880 0 0 {name=C12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l173 lab=d2}
C {devices/lab_pin.sym} 1040 910 0 0 {name=l174 lab=vss}
T {delay load} 1100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 880 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l175 lab=d2}
C {devices/lab_pin.sym} 1380 850 0 1 {name=l176 lab=ph1bd}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l179 lab=d2}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l180 lab=ph1bd}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l182 lab=vdd}
T {VCM divider} 2400 -900 0 0 0.3 0.3 {}
T {Cc and Cs} 2400 -680 0 0 0.3 0.3 {}
T {pair A} 2400 -460 0 0 0.3 0.3 {}
T {reset pair} 2400 -20 0 0 0.3 0.3 {}
T {reset select} 2400 420 0 0 0.3 0.3 {}
T {pair A delay} 2400 640 0 0 0.3 0.3 {}
