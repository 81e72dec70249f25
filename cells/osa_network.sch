v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osa_network.sch   OSA capacitors, switches and TX driver} 0 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=vr}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 40 -780 0 0 {name=p5 lab=tx_drv}
C {devices/opin.sym} 40 -750 0 0 {name=p6 lab=tx}
C {devices/iopin.sym} 40 -720 0 0 {name=p7 lab=ap}
C {devices/iopin.sym} 40 -690 0 0 {name=p8 lab=an}
C {devices/iopin.sym} 40 -660 0 0 {name=p9 lab=bp}
C {devices/iopin.sym} 40 -630 0 0 {name=p10 lab=bn}
C {devices/iopin.sym} 40 -600 0 0 {name=p11 lab=outp}
C {devices/iopin.sym} 40 -570 0 0 {name=p12 lab=outn}
C {devices/ipin.sym} 40 -540 0 0 {name=p13 lab=range}
C {devices/ipin.sym} 40 -510 0 0 {name=p14 lab=ph1}
C {devices/ipin.sym} 40 -480 0 0 {name=p15 lab=ph1b}
C {devices/ipin.sym} 40 -450 0 0 {name=p16 lab=ph2}
C {devices/ipin.sym} 40 -420 0 0 {name=p17 lab=ph2b}
C {devices/ipin.sym} 40 -390 0 0 {name=p18 lab=ph3}
C {devices/ipin.sym} 40 -360 0 0 {name=p19 lab=ph3b}
C {devices/ipin.sym} 40 -330 0 0 {name=p20 lab=xon}
C {devices/ipin.sym} 40 -300 0 0 {name=p21 lab=xonb}
C {devices/ipin.sym} 40 -270 0 0 {name=p22 lab=rst}
C {devices/ipin.sym} 40 -240 0 0 {name=p23 lab=rstb}
C {devices/ipin.sym} 40 -210 0 0 {name=p24 lab=blank}
C {devices/ipin.sym} 40 -180 0 0 {name=p25 lab=blankb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -880 0 0 {name=C1P1 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -910 0 0 {name=lC1P00 lab=aip}
C {devices/lab_pin.sym} 400 -850 0 0 {name=lC1P01 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -880 0 0 {name=C1P2 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -910 0 0 {name=lC1P10 lab=aip}
C {devices/lab_pin.sym} 460 -850 0 0 {name=lC1P11 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -880 0 0 {name=C1P3 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -910 0 0 {name=lC1P20 lab=aip}
C {devices/lab_pin.sym} 520 -850 0 0 {name=lC1P21 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -880 0 0 {name=C1P4 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -910 0 0 {name=lC1P30 lab=aip}
C {devices/lab_pin.sym} 580 -850 0 0 {name=lC1P31 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -880 0 0 {name=C1P5 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -910 0 0 {name=lC1P40 lab=aip}
C {devices/lab_pin.sym} 640 -850 0 0 {name=lC1P41 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -880 0 0 {name=C1P6 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -910 0 0 {name=lC1P50 lab=aip}
C {devices/lab_pin.sym} 700 -850 0 0 {name=lC1P51 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -880 0 0 {name=C1P7 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -910 0 0 {name=lC1P60 lab=aip}
C {devices/lab_pin.sym} 760 -850 0 0 {name=lC1P61 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -880 0 0 {name=C1P8 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -910 0 0 {name=lC1P70 lab=aip}
C {devices/lab_pin.sym} 820 -850 0 0 {name=lC1P71 lab=bp}
T {C_OSA 6.9 pF, eight units} 460 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -880 0 0 {name=C2P1 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -910 0 0 {name=lC2P00 lab=outp}
C {devices/lab_pin.sym} 720 -850 0 0 {name=lC2P01 lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -880 0 0 {name=C2P2 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -910 0 0 {name=lC2P10 lab=outp}
C {devices/lab_pin.sym} 780 -850 0 0 {name=lC2P11 lab=hp}
T {C_H 1.75 pF} 780 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -880 0 0 {name=C3P model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -910 0 0 {name=lC3P00 lab=aip}
C {devices/lab_pin.sym} 1040 -850 0 0 {name=lC3P01 lab=outp}
T {C_D 180 fF unit} 1100 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -880 0 0 {name=C4P1 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -910 0 0 {name=lC4P00 lab=aip}
C {devices/lab_pin.sym} 1360 -850 0 0 {name=lC4P01 lab=dp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -880 0 0 {name=C4P2 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -910 0 0 {name=lC4P10 lab=aip}
C {devices/lab_pin.sym} 1420 -850 0 0 {name=lC4P11 lab=dp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -880 0 0 {name=C4P3 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -910 0 0 {name=lC4P20 lab=aip}
C {devices/lab_pin.sym} 1480 -850 0 0 {name=lC4P21 lab=dp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -880 0 0 {name=C4P4 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -910 0 0 {name=lC4P30 lab=aip}
C {devices/lab_pin.sym} 1540 -850 0 0 {name=lC4P31 lab=dp}
T {RANGE units of C_D} 1420 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -880 0 0 {name=C5P model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -910 0 0 {name=lC5P00 lab=ap}
C {devices/lab_pin.sym} 1680 -850 0 0 {name=lC5P01 lab=xp}
T {C_X, same unit as C_D} 1740 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -880 0 0 {name=C6P1 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -910 0 0 {name=lC6P00 lab=ap}
C {devices/lab_pin.sym} 2000 -850 0 0 {name=lC6P01 lab=xep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -880 0 0 {name=C6P2 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -910 0 0 {name=lC6P10 lab=ap}
C {devices/lab_pin.sym} 2060 -850 0 0 {name=lC6P11 lab=xep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -880 0 0 {name=C6P3 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -910 0 0 {name=lC6P20 lab=ap}
C {devices/lab_pin.sym} 2120 -850 0 0 {name=lC6P21 lab=xep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -880 0 0 {name=C6P4 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -910 0 0 {name=lC6P30 lab=ap}
C {devices/lab_pin.sym} 2180 -850 0 0 {name=lC6P31 lab=xep}
T {RANGE units of C_X} 2060 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -880 0 0 {name=M1P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -880 0 0 {name=l13 lab=ph3}
C {devices/lab_pin.sym} 2340 -910 0 1 {name=l14 lab=ap}
C {devices/lab_pin.sym} 2340 -850 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2340 -880 0 1 {name=l16 lab=vss}
T {sense node to ground in ph3} 2380 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -660 0 0 {name=S1PN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -660 0 0 {name=l17 lab=ph1}
C {devices/lab_pin.sym} 420 -690 0 1 {name=l18 lab=hp}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l19 lab=bp}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l20 lab=vss}
T {minimum gate, its charge mismatch returns times CP / C_D} 460 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -660 0 0 {name=S1PP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -660 0 0 {name=l21 lab=ph1b}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l22 lab=hp}
C {devices/lab_pin.sym} 740 -690 0 1 {name=l23 lab=bp}
C {devices/lab_pin.sym} 740 -660 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -660 0 0 {name=S2PN W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l25 lab=rst}
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 1060 -630 0 1 {name=l27 lab=hp}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l28 lab=vss}
T {reset short of C_H} 1100 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -660 0 0 {name=S2PP W=24 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -660 0 0 {name=l29 lab=rstb}
C {devices/lab_pin.sym} 1380 -630 0 1 {name=l30 lab=outp}
C {devices/lab_pin.sym} 1380 -690 0 1 {name=l31 lab=hp}
C {devices/lab_pin.sym} 1380 -660 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -440 0 0 {name=S3PN W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l33 lab=ph2}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l34 lab=hp}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l36 lab=vss}
T {C_H to vcm in ph2} 460 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -440 0 0 {name=S3PP W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l37 lab=ph2b}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l38 lab=hp}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -440 0 0 {name=S4PN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l41 lab=xon}
C {devices/lab_pin.sym} 1060 -470 0 1 {name=l42 lab=xp}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l43 lab=outn}
C {devices/lab_pin.sym} 1060 -440 0 1 {name=l44 lab=vss}
T {C_X on the opposite output} 1100 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -440 0 0 {name=S4PP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -440 0 0 {name=l45 lab=xonb}
C {devices/lab_pin.sym} 1380 -410 0 1 {name=l46 lab=xp}
C {devices/lab_pin.sym} 1380 -470 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 1380 -440 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -440 0 0 {name=S5PN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -440 0 0 {name=l49 lab=xonb}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l50 lab=xp}
C {devices/lab_pin.sym} 1700 -410 0 1 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -440 0 0 {name=S5PP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -440 0 0 {name=l53 lab=xon}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l54 lab=xp}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 2020 -440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -220 0 0 {name=S6PN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l57 lab=range}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l58 lab=dp}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l59 lab=outp}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l60 lab=vss}
T {RANGE = 1} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -220 0 0 {name=S6PP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l61 lab=rangeb}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l62 lab=dp}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -220 0 0 {name=S7PN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l65 lab=rangeb}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l66 lab=dp}
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 1060 -220 0 1 {name=l68 lab=vss}
T {RANGE = 0} 1100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -220 0 0 {name=S7PP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -220 0 0 {name=l69 lab=range}
C {devices/lab_pin.sym} 1380 -190 0 1 {name=l70 lab=dp}
C {devices/lab_pin.sym} 1380 -250 0 1 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 1380 -220 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=S8PN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l73 lab=range}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l74 lab=xep}
C {devices/lab_pin.sym} 420 30 0 1 {name=l75 lab=xp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=S8PP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l77 lab=rangeb}
C {devices/lab_pin.sym} 740 30 0 1 {name=l78 lab=xep}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l79 lab=xp}
C {devices/lab_pin.sym} 740 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=S9PN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l81 lab=rangeb}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l82 lab=xep}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=S9PP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l85 lab=range}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l86 lab=xep}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l88 lab=vdd}
C {devices/capa.sym} 400 220 0 0 {name=C7P m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 190 0 0 {name=l89 lab=ap}
C {devices/lab_pin.sym} 400 250 0 0 {name=l90 lab=vss}
T {wire estimate} 460 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 220 0 0 {name=C8P m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 190 0 0 {name=l91 lab=outp}
C {devices/lab_pin.sym} 720 250 0 0 {name=l92 lab=vss}
T {wire estimate} 780 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 220 0 0 {name=C9P m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l93 lab=bp}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l94 lab=vss}
T {wire estimate} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 440 0 0 {name=C1N1 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 410 0 0 {name=lC1N00 lab=ain}
C {devices/lab_pin.sym} 400 470 0 0 {name=lC1N01 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 440 0 0 {name=C1N2 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 410 0 0 {name=lC1N10 lab=ain}
C {devices/lab_pin.sym} 460 470 0 0 {name=lC1N11 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 440 0 0 {name=C1N3 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 410 0 0 {name=lC1N20 lab=ain}
C {devices/lab_pin.sym} 520 470 0 0 {name=lC1N21 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 440 0 0 {name=C1N4 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 410 0 0 {name=lC1N30 lab=ain}
C {devices/lab_pin.sym} 580 470 0 0 {name=lC1N31 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 440 0 0 {name=C1N5 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=lC1N40 lab=ain}
C {devices/lab_pin.sym} 640 470 0 0 {name=lC1N41 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 440 0 0 {name=C1N6 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 0 {name=lC1N50 lab=ain}
C {devices/lab_pin.sym} 700 470 0 0 {name=lC1N51 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 440 0 0 {name=C1N7 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 410 0 0 {name=lC1N60 lab=ain}
C {devices/lab_pin.sym} 760 470 0 0 {name=lC1N61 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 440 0 0 {name=C1N8 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 0 {name=lC1N70 lab=ain}
C {devices/lab_pin.sym} 820 470 0 0 {name=lC1N71 lab=bn}
T {C_OSA 6.9 pF, eight units} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 440 0 0 {name=C2N1 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 0 {name=lC2N00 lab=outn}
C {devices/lab_pin.sym} 720 470 0 0 {name=lC2N01 lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 440 0 0 {name=C2N2 model=cap_mim_m3_1 W=20.77 L=20.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 410 0 0 {name=lC2N10 lab=outn}
C {devices/lab_pin.sym} 780 470 0 0 {name=lC2N11 lab=hn}
T {C_H 1.75 pF} 780 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=C3N model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 0 {name=lC3N00 lab=ain}
C {devices/lab_pin.sym} 1040 470 0 0 {name=lC3N01 lab=outn}
T {C_D 180 fF unit} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 440 0 0 {name=C4N1 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 410 0 0 {name=lC4N00 lab=ain}
C {devices/lab_pin.sym} 1360 470 0 0 {name=lC4N01 lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 440 0 0 {name=C4N2 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 0 {name=lC4N10 lab=ain}
C {devices/lab_pin.sym} 1420 470 0 0 {name=lC4N11 lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 440 0 0 {name=C4N3 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 410 0 0 {name=lC4N20 lab=ain}
C {devices/lab_pin.sym} 1480 470 0 0 {name=lC4N21 lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 440 0 0 {name=C4N4 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 410 0 0 {name=lC4N30 lab=ain}
C {devices/lab_pin.sym} 1540 470 0 0 {name=lC4N31 lab=dn}
T {RANGE units of C_D} 1420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 440 0 0 {name=C5N model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 410 0 0 {name=lC5N00 lab=an}
C {devices/lab_pin.sym} 1680 470 0 0 {name=lC5N01 lab=xn}
T {C_X, same unit as C_D} 1740 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 440 0 0 {name=C6N1 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 410 0 0 {name=lC6N00 lab=an}
C {devices/lab_pin.sym} 2000 470 0 0 {name=lC6N01 lab=xen}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 440 0 0 {name=C6N2 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2060 410 0 0 {name=lC6N10 lab=an}
C {devices/lab_pin.sym} 2060 470 0 0 {name=lC6N11 lab=xen}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 440 0 0 {name=C6N3 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 0 {name=lC6N20 lab=an}
C {devices/lab_pin.sym} 2120 470 0 0 {name=lC6N21 lab=xen}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 440 0 0 {name=C6N4 model=cap_mim_m3_1 W=9.34 L=9.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 410 0 0 {name=lC6N30 lab=an}
C {devices/lab_pin.sym} 2180 470 0 0 {name=lC6N31 lab=xen}
T {RANGE units of C_X} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 440 0 0 {name=M1N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 440 0 0 {name=l107 lab=ph3}
C {devices/lab_pin.sym} 2340 410 0 1 {name=l108 lab=an}
C {devices/lab_pin.sym} 2340 470 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2340 440 0 1 {name=l110 lab=vss}
T {sense node to ground in ph3} 2380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 660 0 0 {name=S1NN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 660 0 0 {name=l111 lab=ph1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l112 lab=hn}
C {devices/lab_pin.sym} 420 690 0 1 {name=l113 lab=bn}
C {devices/lab_pin.sym} 420 660 0 1 {name=l114 lab=vss}
T {minimum gate, its charge mismatch returns times CP / C_D} 460 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 660 0 0 {name=S1NP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 660 0 0 {name=l115 lab=ph1b}
C {devices/lab_pin.sym} 740 690 0 1 {name=l116 lab=hn}
C {devices/lab_pin.sym} 740 630 0 1 {name=l117 lab=bn}
C {devices/lab_pin.sym} 740 660 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 660 0 0 {name=S2NN W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l119 lab=rst}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l120 lab=outn}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l121 lab=hn}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l122 lab=vss}
T {reset short of C_H} 1100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 660 0 0 {name=S2NP W=24 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l123 lab=rstb}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l124 lab=outn}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l125 lab=hn}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 880 0 0 {name=S3NN W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 880 0 0 {name=l127 lab=ph2}
C {devices/lab_pin.sym} 420 850 0 1 {name=l128 lab=hn}
C {devices/lab_pin.sym} 420 910 0 1 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 420 880 0 1 {name=l130 lab=vss}
T {C_H to vcm in ph2} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 880 0 0 {name=S3NP W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 880 0 0 {name=l131 lab=ph2b}
C {devices/lab_pin.sym} 740 910 0 1 {name=l132 lab=hn}
C {devices/lab_pin.sym} 740 850 0 1 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 740 880 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 880 0 0 {name=S4NN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l135 lab=xon}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l136 lab=xn}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l137 lab=outp}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l138 lab=vss}
T {C_X on the opposite output} 1100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 880 0 0 {name=S4NP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l139 lab=xonb}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l140 lab=xn}
C {devices/lab_pin.sym} 1380 850 0 1 {name=l141 lab=outp}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 880 0 0 {name=S5NN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l143 lab=xonb}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l144 lab=xn}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l145 lab=vcm}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 880 0 0 {name=S5NP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l147 lab=xon}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l148 lab=xn}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l149 lab=vcm}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=S6NN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l151 lab=range}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l152 lab=dn}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l153 lab=outn}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l154 lab=vss}
T {RANGE = 1} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1100 0 0 {name=S6NP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l155 lab=rangeb}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l156 lab=dn}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l157 lab=outn}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1100 0 0 {name=S7NN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l159 lab=rangeb}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l160 lab=dn}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l161 lab=vcm}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l162 lab=vss}
T {RANGE = 0} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1100 0 0 {name=S7NP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l163 lab=range}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l164 lab=dn}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l165 lab=vcm}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1320 0 0 {name=S8NN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l167 lab=range}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l168 lab=xen}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l169 lab=xn}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1320 0 0 {name=S8NP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l171 lab=rangeb}
C {devices/lab_pin.sym} 740 1350 0 1 {name=l172 lab=xen}
C {devices/lab_pin.sym} 740 1290 0 1 {name=l173 lab=xn}
C {devices/lab_pin.sym} 740 1320 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1320 0 0 {name=S9NN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l175 lab=rangeb}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l176 lab=xen}
C {devices/lab_pin.sym} 1060 1350 0 1 {name=l177 lab=vcm}
C {devices/lab_pin.sym} 1060 1320 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1320 0 0 {name=S9NP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1320 0 0 {name=l179 lab=range}
C {devices/lab_pin.sym} 1380 1350 0 1 {name=l180 lab=xen}
C {devices/lab_pin.sym} 1380 1290 0 1 {name=l181 lab=vcm}
C {devices/lab_pin.sym} 1380 1320 0 1 {name=l182 lab=vdd}
C {devices/capa.sym} 400 1540 0 0 {name=C7N m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1510 0 0 {name=l183 lab=an}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l184 lab=vss}
T {wire estimate} 460 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1540 0 0 {name=C8N m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1510 0 0 {name=l185 lab=outn}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l186 lab=vss}
T {wire estimate} 780 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1540 0 0 {name=C9N m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1510 0 0 {name=l187 lab=bn}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l188 lab=vss}
T {wire estimate} 1100 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=I1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l189 lab=tx_drv}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l190 lab=txb}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 420 1760 0 1 {name=l192 lab=vss}
T {TX driver, first stage} 460 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=I1P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l193 lab=tx_drv}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l194 lab=txb}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 740 1760 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=I2N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l197 lab=txb}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l198 lab=tx}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l200 lab=vss}
T {second stage from VR} 1100 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1760 0 0 {name=I2P W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1760 0 0 {name=l201 lab=txb}
C {devices/lab_pin.sym} 1380 1790 0 1 {name=l202 lab=tx}
C {devices/lab_pin.sym} 1380 1730 0 1 {name=l203 lab=vr}
C {devices/lab_pin.sym} 1380 1760 0 1 {name=l204 lab=vr}
T {LVT, 0.9 V of gate drive; well at VR} 1420 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1760 0 0 {name=I3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1760 0 0 {name=l205 lab=range}
C {devices/lab_pin.sym} 1700 1730 0 1 {name=l206 lab=rangeb}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1700 1760 0 1 {name=l208 lab=vss}
T {RANGE complement} 1740 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1760 0 0 {name=I3P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1760 0 0 {name=l209 lab=range}
C {devices/lab_pin.sym} 2020 1790 0 1 {name=l210 lab=rangeb}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 2020 1760 0 1 {name=l212 lab=vdd}
C {devices/capa.sym} 2320 1760 0 0 {name=C10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l213 lab=tx}
C {devices/lab_pin.sym} 2320 1790 0 0 {name=l214 lab=vss}
T {wire estimate} 2380 1700 0 0 0.2 0.2 {}
T {P half} 3200 -900 0 0 0.3 0.3 {}
T {N half} 3200 420 0 0 0.3 0.3 {}
T {TX driver and RANGE} 3200 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -880 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -880 0 0 {name=lip1 lab=blankb}
C {devices/lab_pin.sym} 2660 -910 0 1 {name=lip2 lab=ap}
C {devices/lab_pin.sym} 2660 -850 0 1 {name=lip3 lab=aip}
C {devices/lab_pin.sym} 2660 -880 0 1 {name=lip4 lab=vss}
T {pin isolation, open while blank is high} 2700 -940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 220 0 0 {name=C9PI m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1360 190 0 0 {name=lip5 lab=aip}
C {devices/lab_pin.sym} 1360 250 0 0 {name=lip6 lab=vss}
T {wire estimate} 1420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 440 0 0 {name=MIN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 440 0 0 {name=lin1 lab=blankb}
C {devices/lab_pin.sym} 2660 410 0 1 {name=lin2 lab=an}
C {devices/lab_pin.sym} 2660 470 0 1 {name=lin3 lab=ain}
C {devices/lab_pin.sym} 2660 440 0 1 {name=lin4 lab=vss}
T {pin isolation, open while blank is high} 2700 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 1540 0 0 {name=C9NI m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1360 1510 0 0 {name=lin5 lab=ain}
C {devices/lab_pin.sym} 1360 1570 0 0 {name=lin6 lab=vss}
T {wire estimate} 1420 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -660 0 0 {name=S0PN W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -660 0 0 {name=lrp1 lab=rst}
C {devices/lab_pin.sym} 1700 -690 0 1 {name=lrp2 lab=hp}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=lrp3 lab=bp}
C {devices/lab_pin.sym} 1700 -660 0 1 {name=lrp4 lab=vss}
T {reset path beside S1, about 1 kOhm at ss_cold} 1740 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -660 0 0 {name=S0PP W=24 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -660 0 0 {name=lrp5 lab=rstb}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=lrp6 lab=hp}
C {devices/lab_pin.sym} 2020 -690 0 1 {name=lrp7 lab=bp}
C {devices/lab_pin.sym} 2020 -660 0 1 {name=lrp8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 660 0 0 {name=S0NN W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 660 0 0 {name=lrn1 lab=rst}
C {devices/lab_pin.sym} 1700 630 0 1 {name=lrn2 lab=hn}
C {devices/lab_pin.sym} 1700 690 0 1 {name=lrn3 lab=bn}
C {devices/lab_pin.sym} 1700 660 0 1 {name=lrn4 lab=vss}
T {reset path beside S1, about 1 kOhm at ss_cold} 1740 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 660 0 0 {name=S0NP W=24 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 660 0 0 {name=lrn5 lab=rstb}
C {devices/lab_pin.sym} 2020 690 0 1 {name=lrn6 lab=hn}
C {devices/lab_pin.sym} 2020 630 0 1 {name=lrn7 lab=bn}
C {devices/lab_pin.sym} 2020 660 0 1 {name=lrn8 lab=vdd}
