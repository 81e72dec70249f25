v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_network.sch   Common-mode sense, hold and return network} 0 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=ap}
C {devices/iopin.sym} 40 -780 0 0 {name=p5 lab=an}
C {devices/iopin.sym} 40 -750 0 0 {name=p6 lab=bc}
C {devices/iopin.sym} 40 -720 0 0 {name=p7 lab=bd}
C {devices/iopin.sym} 40 -690 0 0 {name=p8 lab=outcp}
C {devices/iopin.sym} 40 -660 0 0 {name=p9 lab=outcn}
C {devices/ipin.sym} 40 -630 0 0 {name=p10 lab=ph2}
C {devices/ipin.sym} 40 -600 0 0 {name=p11 lab=ph2b}
C {devices/ipin.sym} 40 -570 0 0 {name=p12 lab=ph3}
C {devices/ipin.sym} 40 -540 0 0 {name=p13 lab=ph3b}
C {devices/ipin.sym} 40 -510 0 0 {name=p14 lab=xon}
C {devices/ipin.sym} 40 -480 0 0 {name=p15 lab=xonb}
C {devices/ipin.sym} 40 -450 0 0 {name=p16 lab=rst}
C {devices/ipin.sym} 40 -420 0 0 {name=p17 lab=rstb}
C {devices/ipin.sym} 40 -390 0 0 {name=p18 lab=cm_en_q}
T {Pin attach and sense} 3000 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -800 0 0 {name=MAP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -800 0 0 {name=l1 lab=cm_en_q}
C {devices/lab_pin.sym} 440 -800 0 1 {name=l2 lab=vss}
N 440 -830 440 -870 {lab=ap}
N 440 -770 440 -730 {lab=sp}
N 340 -870 440 -870 {lab=ap}
N 340 -730 440 -730 {lab=sp}
C {devices/lab_pin.sym} 340 -870 0 0 {name=l3 lab=ap}
C {devices/lab_pin.sym} 340 -730 0 0 {name=l4 lab=sp}
T {closed while cm_en_q, about 300 Ohm near ground} 360 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -800 0 0 {name=MAN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l5 lab=cm_en_q}
C {devices/lab_pin.sym} 660 -800 0 1 {name=l6 lab=vss}
N 660 -830 660 -870 {lab=an}
N 660 -770 660 -730 {lab=sn}
N 560 -870 660 -870 {lab=an}
N 560 -730 660 -730 {lab=sn}
C {devices/lab_pin.sym} 560 -870 0 0 {name=l7 lab=an}
C {devices/lab_pin.sym} 560 -730 0 0 {name=l8 lab=sn}
T {mirror of MAP} 580 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -800 0 0 {name=CSP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -800 0 0 {name=CSP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -800 0 0 {name=CSP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -800 0 0 {name=CSP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 840 -830 840 -870 {lab=tp}
N 840 -770 840 -730 {lab=bc}
N 920 -830 920 -870 {lab=tp}
N 920 -770 920 -730 {lab=bc}
N 1000 -830 1000 -870 {lab=tp}
N 1000 -770 1000 -730 {lab=bc}
N 1080 -830 1080 -870 {lab=tp}
N 1080 -770 1080 -730 {lab=bc}
N 780 -870 1080 -870 {lab=tp}
N 780 -730 1080 -730 {lab=bc}
C {devices/lab_pin.sym} 780 -870 0 0 {name=l9 lab=tp}
C {devices/lab_pin.sym} 780 -730 0 0 {name=l10 lab=bc}
T {sense, 1 pF a pin, behind its isolation} 800 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -800 0 0 {name=CSN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -800 0 0 {name=CSN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -800 0 0 {name=CSN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -800 0 0 {name=CSN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1240 -830 1240 -870 {lab=tn}
N 1240 -770 1240 -730 {lab=bc}
N 1320 -830 1320 -870 {lab=tn}
N 1320 -770 1320 -730 {lab=bc}
N 1400 -830 1400 -870 {lab=tn}
N 1400 -770 1400 -730 {lab=bc}
N 1480 -830 1480 -870 {lab=tn}
N 1480 -770 1480 -730 {lab=bc}
N 1180 -870 1480 -870 {lab=tn}
N 1180 -730 1480 -730 {lab=bc}
C {devices/lab_pin.sym} 1180 -870 0 0 {name=l11 lab=tn}
C {devices/lab_pin.sym} 1180 -730 0 0 {name=l12 lab=bc}
T {sense, 1 pF a pin} 1200 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -800 0 0 {name=CDA1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -800 0 0 {name=CDA2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -800 0 0 {name=CDA3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -800 0 0 {name=CDA4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -800 0 0 {name=CDB1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -800 0 0 {name=CDB2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -800 0 0 {name=CDB3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -800 0 0 {name=CDB4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1640 -830 1640 -870 {lab=ta}
N 1640 -770 1640 -730 {lab=bd}
N 1720 -830 1720 -870 {lab=ta}
N 1720 -770 1720 -730 {lab=bd}
N 1800 -830 1800 -870 {lab=ta}
N 1800 -770 1800 -730 {lab=bd}
N 1880 -830 1880 -870 {lab=ta}
N 1880 -770 1880 -730 {lab=bd}
N 1960 -830 1960 -870 {lab=tb}
N 1960 -770 1960 -730 {lab=bd}
N 2040 -830 2040 -870 {lab=tb}
N 2040 -770 2040 -730 {lab=bd}
N 2120 -830 2120 -870 {lab=tb}
N 2120 -770 2120 -730 {lab=bd}
N 2200 -830 2200 -870 {lab=tb}
N 2200 -770 2200 -730 {lab=bd}
N 1580 -870 1880 -870 {lab=ta}
N 1940 -870 2200 -870 {lab=tb}
C {devices/lab_pin.sym} 1940 -870 0 0 {name=l115 lab=tb}
N 1580 -730 2200 -730 {lab=bd}
C {devices/lab_pin.sym} 1580 -870 0 0 {name=l13 lab=ta}
C {devices/lab_pin.sym} 1580 -730 0 0 {name=l14 lab=bd}
T {dummy of the sense pair, same units and switches} 1600 -920 0 0 0.2 0.2 {}
T {Return and feedback} 3000 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=CXP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -500 0 0 {name=CXP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 400 -530 400 -570 {lab=sp}
N 400 -470 400 -430 {lab=rp}
N 480 -530 480 -570 {lab=sp}
N 480 -470 480 -430 {lab=rp}
N 340 -570 480 -570 {lab=sp}
N 340 -430 480 -430 {lab=rp}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l15 lab=sp}
C {devices/lab_pin.sym} 340 -430 0 0 {name=l16 lab=rp}
T {return, 500 fF a pin at half the swing} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -500 0 0 {name=CXN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=CXN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 640 -530 640 -570 {lab=sn}
N 640 -470 640 -430 {lab=rn}
N 720 -530 720 -570 {lab=sn}
N 720 -470 720 -430 {lab=rn}
N 580 -570 720 -570 {lab=sn}
N 580 -430 720 -430 {lab=rn}
C {devices/lab_pin.sym} 580 -570 0 0 {name=l17 lab=sn}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l18 lab=rn}
T {return, matched to CXP} 600 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -500 0 0 {name=CXD1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -500 0 0 {name=CXD2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -500 0 0 {name=CXD3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -500 0 0 {name=CXD4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 880 -530 880 -570 {lab=vss}
N 880 -470 880 -430 {lab=rd}
N 960 -530 960 -570 {lab=vss}
N 960 -470 960 -430 {lab=rd}
N 1040 -530 1040 -570 {lab=vss}
N 1040 -470 1040 -430 {lab=rd}
N 1120 -530 1120 -570 {lab=vss}
N 1120 -470 1120 -430 {lab=rd}
N 820 -570 1120 -570 {lab=vss}
N 820 -430 1120 -430 {lab=rd}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l20 lab=rd}
T {dummy return: meets both at the midpoint} 840 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -500 0 0 {name=CFP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1280 -530 1280 -570 {lab=sp}
N 1280 -470 1280 -430 {lab=outcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -500 0 0 {name=CFP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1360 -530 1360 -570 {lab=sp}
N 1360 -470 1360 -430 {lab=outcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -500 0 0 {name=CFP3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1440 -530 1440 -570 {lab=sp}
N 1440 -470 1440 -430 {lab=outcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -500 0 0 {name=CFP4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1520 -530 1520 -570 {lab=sp}
N 1520 -470 1520 -430 {lab=outcn}
N 1220 -570 1520 -570 {lab=sp}
N 1220 -430 1520 -430 {lab=outcn}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l300 lab=sp}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l301 lab=outcn}
T {feedback, twice the return: ph2 loop twice as wide} 1240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -500 0 0 {name=CFN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1760 -530 1760 -570 {lab=sn}
N 1760 -470 1760 -430 {lab=outcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -500 0 0 {name=CFN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1840 -530 1840 -570 {lab=sn}
N 1840 -470 1840 -430 {lab=outcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -500 0 0 {name=CFN3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1920 -530 1920 -570 {lab=sn}
N 1920 -470 1920 -430 {lab=outcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -500 0 0 {name=CFN4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 2000 -530 2000 -570 {lab=sn}
N 2000 -470 2000 -430 {lab=outcn}
N 1700 -570 2000 -570 {lab=sn}
N 1700 -430 2000 -430 {lab=outcn}
C {devices/lab_pin.sym} 1700 -570 0 0 {name=l302 lab=sn}
C {devices/lab_pin.sym} 1700 -430 0 0 {name=l303 lab=outcn}
T {mirror of CFP} 1720 -620 0 0 0.2 0.2 {}
T {Return switches} 3000 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -200 0 0 {name=S4PN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l25 lab=xon}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -200 0 0 {name=S4PP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l27 lab=xonb}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l28 lab=vdd}
N 440 -230 440 -270 {lab=rp}
N 440 -170 440 -130 {lab=outcp}
N 580 -230 580 -270 {lab=rp}
N 580 -170 580 -130 {lab=outcp}
N 340 -270 580 -270 {lab=rp}
N 340 -130 580 -130 {lab=outcp}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l29 lab=rp}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l30 lab=outcp}
T {return on OUTCP while xon} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -200 0 0 {name=S5PN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l31 lab=xonb}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -200 0 0 {name=S5PP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l33 lab=xon}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l34 lab=vdd}
N 800 -230 800 -270 {lab=rp}
N 800 -170 800 -130 {lab=rd}
N 940 -230 940 -270 {lab=rp}
N 940 -170 940 -130 {lab=rd}
N 700 -270 940 -270 {lab=rp}
N 700 -130 940 -130 {lab=rd}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l35 lab=rp}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l36 lab=rd}
T {to the midpoint when xon falls} 720 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -200 0 0 {name=S4NN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l37 lab=xon}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -200 0 0 {name=S4NP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l39 lab=xonb}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l40 lab=vdd}
N 1160 -230 1160 -270 {lab=rn}
N 1160 -170 1160 -130 {lab=outcp}
N 1300 -230 1300 -270 {lab=rn}
N 1300 -170 1300 -130 {lab=outcp}
N 1060 -270 1300 -270 {lab=rn}
N 1060 -130 1300 -130 {lab=outcp}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=l41 lab=rn}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l42 lab=outcp}
T {mirror of S4P} 1080 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=S5NN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l43 lab=xonb}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -200 0 0 {name=S5NP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l45 lab=xon}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l46 lab=vdd}
N 1520 -230 1520 -270 {lab=rn}
N 1520 -170 1520 -130 {lab=rd}
N 1660 -230 1660 -270 {lab=rn}
N 1660 -170 1660 -130 {lab=rd}
N 1420 -270 1660 -270 {lab=rn}
N 1420 -130 1660 -130 {lab=rd}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l47 lab=rn}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l48 lab=rd}
T {mirror of S5P} 1440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -200 0 0 {name=S4DN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l49 lab=xon}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=S4DP W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l51 lab=xonb}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l52 lab=vdd}
N 1880 -230 1880 -270 {lab=rd}
N 1880 -170 1880 -130 {lab=outcn}
N 2020 -230 2020 -270 {lab=rd}
N 2020 -170 2020 -130 {lab=outcn}
N 1780 -270 2020 -270 {lab=rd}
N 1780 -130 2020 -130 {lab=outcn}
C {devices/lab_pin.sym} 1780 -270 0 0 {name=l53 lab=rd}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l54 lab=outcn}
T {twice S4P: twice the capacitor} 1800 -320 0 0 0.2 0.2 {}
T {Sense half} 3000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CHS1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 100 0 0 {name=CHS2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 400 70 400 30 {lab=outcn}
N 400 130 400 170 {lab=hs}
N 480 70 480 30 {lab=outcn}
N 480 130 480 170 {lab=hs}
N 340 30 480 30 {lab=outcn}
N 340 170 480 170 {lab=hs}
C {devices/lab_pin.sym} 340 30 0 0 {name=l55 lab=outcn}
C {devices/lab_pin.sym} 340 170 0 0 {name=l56 lab=hs}
T {C_H 500 fF, hold loop beta near 0.2} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 100 0 0 {name=S1SN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 100 0 0 {name=l57 lab=ph3}
C {devices/lab_pin.sym} 680 100 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=S1SP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l59 lab=ph3b}
C {devices/lab_pin.sym} 820 100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 100 0 0 {name=S0SN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 0 {name=l61 lab=rst}
C {devices/lab_pin.sym} 960 100 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 100 0 0 {name=S0SP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l63 lab=rstb}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l64 lab=vdd}
N 680 70 680 30 {lab=hs}
N 680 130 680 170 {lab=bc}
N 820 70 820 30 {lab=hs}
N 820 130 820 170 {lab=bc}
N 960 70 960 30 {lab=hs}
N 960 130 960 170 {lab=bc}
N 1100 70 1100 30 {lab=hs}
N 1100 130 1100 170 {lab=bc}
N 580 30 1100 30 {lab=hs}
N 580 170 1100 170 {lab=bc}
C {devices/lab_pin.sym} 580 30 0 0 {name=l65 lab=hs}
C {devices/lab_pin.sym} 580 170 0 0 {name=l66 lab=bc}
T {S1 minimum, opens on ph3 before the pins float; S0 reset path beside it} 600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=S2SN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l67 lab=rst}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 100 0 0 {name=S2SP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l69 lab=rstb}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l70 lab=vdd}
N 1320 70 1320 30 {lab=outcn}
N 1320 130 1320 170 {lab=hs}
N 1460 70 1460 30 {lab=outcn}
N 1460 130 1460 170 {lab=hs}
N 1220 30 1460 30 {lab=outcn}
N 1220 170 1460 170 {lab=hs}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l71 lab=outcn}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l72 lab=hs}
T {reset short of C_H} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 100 0 0 {name=S3SN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l73 lab=ph2}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 100 0 0 {name=S3SP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l75 lab=ph2b}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l76 lab=vdd}
N 1680 70 1680 30 {lab=hs}
N 1680 130 1680 170 {lab=vcm}
N 1820 70 1820 30 {lab=hs}
N 1820 130 1820 170 {lab=vcm}
N 1580 30 1820 30 {lab=hs}
N 1580 170 1820 170 {lab=vcm}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l77 lab=hs}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l78 lab=vcm}
T {C_H to vcm in ph2} 1600 -20 0 0 0.2 0.2 {}
T {Dummy half} 3000 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CHD1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=CHD2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 400 370 400 330 {lab=outcp}
N 400 430 400 470 {lab=hd}
N 480 370 480 330 {lab=outcp}
N 480 430 480 470 {lab=hd}
N 340 330 480 330 {lab=outcp}
N 340 470 480 470 {lab=hd}
C {devices/lab_pin.sym} 340 330 0 0 {name=l79 lab=outcp}
C {devices/lab_pin.sym} 340 470 0 0 {name=l80 lab=hd}
T {same as CHS} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 400 0 0 {name=S1DN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 400 0 0 {name=l81 lab=ph3}
C {devices/lab_pin.sym} 680 400 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=S1DP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l83 lab=ph3b}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 400 0 0 {name=S0DN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 400 0 0 {name=l85 lab=rst}
C {devices/lab_pin.sym} 960 400 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 400 0 0 {name=S0DP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l87 lab=rstb}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l88 lab=vdd}
N 680 370 680 330 {lab=hd}
N 680 430 680 470 {lab=bd}
N 820 370 820 330 {lab=hd}
N 820 430 820 470 {lab=bd}
N 960 370 960 330 {lab=hd}
N 960 430 960 470 {lab=bd}
N 1100 370 1100 330 {lab=hd}
N 1100 430 1100 470 {lab=bd}
N 580 330 1100 330 {lab=hd}
N 580 470 1100 470 {lab=bd}
C {devices/lab_pin.sym} 580 330 0 0 {name=l89 lab=hd}
C {devices/lab_pin.sym} 580 470 0 0 {name=l90 lab=bd}
T {same gates as S1S and S0S, so their charge cancels} 600 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=S2DN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l91 lab=rst}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 400 0 0 {name=S2DP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l93 lab=rstb}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l94 lab=vdd}
N 1320 370 1320 330 {lab=outcp}
N 1320 430 1320 470 {lab=hd}
N 1460 370 1460 330 {lab=outcp}
N 1460 430 1460 470 {lab=hd}
N 1220 330 1460 330 {lab=outcp}
N 1220 470 1460 470 {lab=hd}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l95 lab=outcp}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l96 lab=hd}
T {same as S2S} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 400 0 0 {name=S3DN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1640 400 0 0 {name=l97 lab=ph2}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=S3DP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l99 lab=ph2b}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l100 lab=vdd}
N 1680 370 1680 330 {lab=hd}
N 1680 430 1680 470 {lab=vcm}
N 1820 370 1820 330 {lab=hd}
N 1820 430 1820 470 {lab=vcm}
N 1580 330 1820 330 {lab=hd}
N 1580 470 1820 470 {lab=vcm}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l101 lab=hd}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l102 lab=vcm}
T {same as S3S} 1600 280 0 0 0.2 0.2 {}
T {Wire estimates} 3000 600 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 700 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 400 670 400 630 {lab=bc}
N 400 730 400 770 {lab=vss}
N 340 630 400 630 {lab=bc}
N 340 770 400 770 {lab=vss}
C {devices/lab_pin.sym} 340 630 0 0 {name=l103 lab=bc}
C {devices/lab_pin.sym} 340 770 0 0 {name=l104 lab=vss}
T {wire estimate} 360 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 700 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 560 670 560 630 {lab=bd}
N 560 730 560 770 {lab=vss}
N 500 630 560 630 {lab=bd}
N 500 770 560 770 {lab=vss}
C {devices/lab_pin.sym} 500 630 0 0 {name=l105 lab=bd}
C {devices/lab_pin.sym} 500 770 0 0 {name=l106 lab=vss}
T {wire estimate} 520 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 700 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 720 670 720 630 {lab=outcp}
N 720 730 720 770 {lab=vss}
N 660 630 720 630 {lab=outcp}
N 660 770 720 770 {lab=vss}
C {devices/lab_pin.sym} 660 630 0 0 {name=l107 lab=outcp}
C {devices/lab_pin.sym} 660 770 0 0 {name=l108 lab=vss}
T {wire estimate} 680 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 700 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 880 670 880 630 {lab=outcn}
N 880 730 880 770 {lab=vss}
N 820 630 880 630 {lab=outcn}
N 820 770 880 770 {lab=vss}
C {devices/lab_pin.sym} 820 630 0 0 {name=l109 lab=outcn}
C {devices/lab_pin.sym} 820 770 0 0 {name=l110 lab=vss}
T {wire estimate} 840 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 700 0 0 {name=C5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1040 670 1040 630 {lab=sp}
N 1040 730 1040 770 {lab=vss}
N 980 630 1040 630 {lab=sp}
N 980 770 1040 770 {lab=vss}
C {devices/lab_pin.sym} 980 630 0 0 {name=l111 lab=sp}
C {devices/lab_pin.sym} 980 770 0 0 {name=l112 lab=vss}
T {wire estimate} 1000 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 700 0 0 {name=C6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1200 670 1200 630 {lab=sn}
N 1200 730 1200 770 {lab=vss}
N 1140 630 1200 630 {lab=sn}
N 1140 770 1200 770 {lab=vss}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l113 lab=sn}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l114 lab=vss}
T {wire estimate} 1160 580 0 0 0.2 0.2 {}
T {Sense isolation} 3000 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1000 0 0 {name=SIPN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l200 lab=xonb}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l201 lab=vss}
N 440 970 440 930 {lab=sp}
N 440 1030 440 1070 {lab=tp}
N 340 930 440 930 {lab=sp}
N 340 1070 440 1070 {lab=tp}
C {devices/lab_pin.sym} 340 930 0 0 {name=l202 lab=sp}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l203 lab=tp}
T {minimum, joins the sense to the pin as xon falls} 360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1000 0 0 {name=SGPN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l204 lab=xon}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l205 lab=vss}
N 660 970 660 930 {lab=tp}
N 660 1030 660 1070 {lab=vss}
N 560 930 660 930 {lab=tp}
N 560 1070 660 1070 {lab=vss}
C {devices/lab_pin.sym} 560 930 0 0 {name=l206 lab=tp}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l207 lab=vss}
T {minimum, grounds the sense while xon is high} 580 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=SINN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l208 lab=xonb}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l209 lab=vss}
N 1020 970 1020 930 {lab=sn}
N 1020 1030 1020 1070 {lab=tn}
N 920 930 1020 930 {lab=sn}
N 920 1070 1020 1070 {lab=tn}
C {devices/lab_pin.sym} 920 930 0 0 {name=l210 lab=sn}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l211 lab=tn}
T {mirror of SIPN} 940 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1000 0 0 {name=SGNN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l212 lab=xon}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l213 lab=vss}
N 1240 970 1240 930 {lab=tn}
N 1240 1030 1240 1070 {lab=vss}
N 1140 930 1240 930 {lab=tn}
N 1140 1070 1240 1070 {lab=vss}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l214 lab=tn}
C {devices/lab_pin.sym} 1140 1070 0 0 {name=l215 lab=vss}
T {mirror of SGPN} 1160 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 1000 0 0 {name=SIAN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l216 lab=xonb}
C {devices/lab_pin.sym} 1600 1000 0 1 {name=l217 lab=vss}
N 1600 970 1600 930 {lab=vss}
N 1600 1030 1600 1070 {lab=ta}
N 1500 930 1600 930 {lab=vss}
N 1500 1070 1600 1070 {lab=ta}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l219 lab=ta}
T {dummy: same gates on bd} 1520 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=SGAN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l220 lab=xon}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l221 lab=vss}
N 1820 970 1820 930 {lab=ta}
N 1820 1030 1820 1070 {lab=vss}
N 1720 930 1820 930 {lab=ta}
N 1720 1070 1820 1070 {lab=vss}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l222 lab=ta}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 1000 0 0 {name=SIBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l224 lab=xonb}
C {devices/lab_pin.sym} 2180 1000 0 1 {name=l225 lab=vss}
N 2180 970 2180 930 {lab=vss}
N 2180 1030 2180 1070 {lab=tb}
N 2080 930 2180 930 {lab=vss}
N 2080 1070 2180 1070 {lab=tb}
C {devices/lab_pin.sym} 2080 930 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 2080 1070 0 0 {name=l227 lab=tb}
T {dummy: same gates on bd} 2100 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 1000 0 0 {name=SGBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 1000 0 0 {name=l228 lab=xon}
C {devices/lab_pin.sym} 2400 1000 0 1 {name=l229 lab=vss}
N 2400 970 2400 930 {lab=tb}
N 2400 1030 2400 1070 {lab=vss}
N 2300 930 2400 930 {lab=tb}
N 2300 1070 2400 1070 {lab=vss}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l230 lab=tb}
C {devices/lab_pin.sym} 2300 1070 0 0 {name=l231 lab=vss}
