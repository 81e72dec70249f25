v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_bias.sch   Switched supply and bias of the common-mode channel} 0 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=cm_en}
C {devices/opin.sym} 40 -780 0 0 {name=p5 lab=vddc}
C {devices/opin.sym} 40 -750 0 0 {name=p6 lab=ibc}
T {Enable and switched supply} 2200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -700 0 0 {name=I1P W=0.84 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -700 0 0 {name=l1 lab=cm_en}
C {devices/lab_pin.sym} 440 -700 0 1 {name=l2 lab=vdd}
N 440 -730 440 -770 {lab=vdd}
N 440 -670 440 -630 {lab=cm_enb}
N 340 -770 440 -770 {lab=vdd}
N 340 -630 440 -630 {lab=cm_enb}
C {devices/lab_pin.sym} 340 -770 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 340 -630 0 0 {name=l4 lab=cm_enb}
T {enable inverter, logic length} 360 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -700 0 0 {name=I1N W=0.42 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l5 lab=cm_en}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l6 lab=vss}
N 660 -730 660 -770 {lab=cm_enb}
N 660 -670 660 -630 {lab=vss}
N 560 -770 660 -770 {lab=cm_enb}
N 560 -630 660 -630 {lab=vss}
C {devices/lab_pin.sym} 560 -770 0 0 {name=l7 lab=cm_enb}
C {devices/lab_pin.sym} 560 -630 0 0 {name=l8 lab=vss}
T {enable inverter} 580 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -700 0 0 {name=MH W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -700 0 0 {name=l9 lab=cm_enb}
C {devices/lab_pin.sym} 880 -700 0 1 {name=l10 lab=vdd}
N 880 -730 880 -770 {lab=vdd}
N 880 -670 880 -630 {lab=vddc}
N 780 -770 880 -770 {lab=vdd}
N 780 -630 880 -630 {lab=vddc}
C {devices/lab_pin.sym} 780 -770 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 780 -630 0 0 {name=l12 lab=vddc}
T {header, under 10 mV at 21 uA} 800 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -700 0 0 {name=MD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -700 0 0 {name=l13 lab=cm_enb}
C {devices/lab_pin.sym} 1100 -700 0 1 {name=l14 lab=vss}
N 1100 -730 1100 -770 {lab=vddc}
N 1100 -670 1100 -630 {lab=vss}
N 1000 -770 1100 -770 {lab=vddc}
N 1000 -630 1100 -630 {lab=vss}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l15 lab=vddc}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=l16 lab=vss}
T {holds vddc at ground when off} 1020 -820 0 0 0.2 0.2 {}
T {Bias from the core's reference} 2200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=MN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l18 lab=vss}
N 440 -330 440 -370 {lab=pgate}
N 440 -270 440 -230 {lab=vss}
N 340 -370 440 -370 {lab=pgate}
N 340 -230 440 -230 {lab=vss}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l19 lab=pgate}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l20 lab=vss}
T {1 uA: one finger of the 5 uA diode} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MP1 W=2 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l21 lab=pgate}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l22 lab=vddc}
N 660 -330 660 -370 {lab=vddc}
N 660 -270 660 -230 {lab=pgate}
N 560 -370 660 -370 {lab=vddc}
N 560 -230 660 -230 {lab=pgate}
C {devices/lab_pin.sym} 560 -370 0 0 {name=l23 lab=vddc}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l24 lab=pgate}
T {diode, 1 um fingers} 580 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -300 0 0 {name=MP2 W=4 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l25 lab=pgate}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l26 lab=vddc}
N 880 -330 880 -370 {lab=vddc}
N 880 -270 880 -230 {lab=ibc}
N 780 -370 880 -370 {lab=vddc}
N 780 -230 880 -230 {lab=ibc}
C {devices/lab_pin.sym} 780 -370 0 0 {name=l27 lab=vddc}
C {devices/lab_pin.sym} 780 -230 0 0 {name=l28 lab=ibc}
T {2 uA into the amplifier's bias diode: the ph2 loop gm} 800 -420 0 0 0.2 0.2 {}
