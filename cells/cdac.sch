v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac.sch   Differential top-plate CDAC, monotonic switching} 0 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=vinn}
C {devices/opin.sym} 40 -780 0 1 {name=p5 lab=topp}
C {devices/opin.sym} 40 -750 0 1 {name=p6 lab=topn}
C {devices/ipin.sym} 40 -720 0 0 {name=p7 lab=sample}
C {devices/ipin.sym} 40 -690 0 0 {name=p8 lab=sampleb}
C {devices/ipin.sym} 40 -660 0 0 {name=p9 lab=swp6}
C {devices/ipin.sym} 40 -630 0 0 {name=p10 lab=swp5}
C {devices/ipin.sym} 40 -600 0 0 {name=p11 lab=swp4}
C {devices/ipin.sym} 40 -570 0 0 {name=p12 lab=swp3}
C {devices/ipin.sym} 40 -540 0 0 {name=p13 lab=swp2}
C {devices/ipin.sym} 40 -510 0 0 {name=p14 lab=swp1}
C {devices/ipin.sym} 40 -480 0 0 {name=p15 lab=swp0}
C {devices/ipin.sym} 40 -450 0 0 {name=p16 lab=swn6}
C {devices/ipin.sym} 40 -420 0 0 {name=p17 lab=swn5}
C {devices/ipin.sym} 40 -390 0 0 {name=p18 lab=swn4}
C {devices/ipin.sym} 40 -360 0 0 {name=p19 lab=swn3}
C {devices/ipin.sym} 40 -330 0 0 {name=p20 lab=swn2}
C {devices/ipin.sym} 40 -300 0 0 {name=p21 lab=swn1}
C {devices/ipin.sym} 40 -270 0 0 {name=p22 lab=swn0}
C {devices/iopin.sym} 40 -240 0 0 {name=p23 lab=vrefp}
C {devices/iopin.sym} 40 -210 0 0 {name=p24 lab=vrefn}
T {P half} 300 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -700 0 0 {name=MSPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l1 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l2 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l3 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {LVT gate: a few kOhm at VCM, ss_cold} 360 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -580 0 0 {name=MSPP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l5 sig_type=std_logic lab=sampleb}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l6 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l7 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 300 -440 0 0 {name=CWP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l9 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire estimate} 340 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -760 0 0 {name=CP6[63:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -790 0 1 {name=l11 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 700 -730 0 1 {name=l12 sig_type=std_logic lab=bp6}
T {unit 39.6 fF, 128 a side} 760 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -640 0 0 {name=MIP6N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l13 sig_type=std_logic lab=swp6}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l14 sig_type=std_logic lab=swp6b}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -640 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input inverter} 760 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -540 0 0 {name=MIP6P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l17 sig_type=std_logic lab=swp6}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l18 sig_type=std_logic lab=swp6b}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l19 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 720 -540 0 1 {name=l20 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=MBP6N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l21 sig_type=std_logic lab=swp6b}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l22 sig_type=std_logic lab=bp6}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l23 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l24 sig_type=std_logic lab=vss}
T {plate driver on VREFP, VREFN} 760 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=MBP6P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l25 sig_type=std_logic lab=swp6b}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l26 sig_type=std_logic lab=bp6}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l27 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l28 sig_type=std_logic lab=vrefp}
T {wide: holds the plate against kickback} 760 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -760 0 0 {name=CP5[31:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -790 0 1 {name=l29 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 960 -730 0 1 {name=l30 sig_type=std_logic lab=bp5}
C {sky130_fd_pr/nfet_01v8.sym} 960 -640 0 0 {name=MIP5N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -640 0 0 {name=l31 sig_type=std_logic lab=swp5}
C {devices/lab_pin.sym} 980 -670 0 1 {name=l32 sig_type=std_logic lab=swp5b}
C {devices/lab_pin.sym} 980 -610 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -640 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -540 0 0 {name=MIP5P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -540 0 0 {name=l35 sig_type=std_logic lab=swp5}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l36 sig_type=std_logic lab=swp5b}
C {devices/lab_pin.sym} 980 -570 0 1 {name=l37 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 980 -540 0 1 {name=l38 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 960 -420 0 0 {name=MBP5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -420 0 0 {name=l39 sig_type=std_logic lab=swp5b}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l40 sig_type=std_logic lab=bp5}
C {devices/lab_pin.sym} 980 -390 0 1 {name=l41 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 980 -420 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -320 0 0 {name=MBP5P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -320 0 0 {name=l43 sig_type=std_logic lab=swp5b}
C {devices/lab_pin.sym} 980 -290 0 1 {name=l44 sig_type=std_logic lab=bp5}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l45 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 980 -320 0 1 {name=l46 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -760 0 0 {name=CP4[15:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -790 0 1 {name=l47 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l48 sig_type=std_logic lab=bp4}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -640 0 0 {name=MIP4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -640 0 0 {name=l49 sig_type=std_logic lab=swp4}
C {devices/lab_pin.sym} 1240 -670 0 1 {name=l50 sig_type=std_logic lab=swp4b}
C {devices/lab_pin.sym} 1240 -610 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -640 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -540 0 0 {name=MIP4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -540 0 0 {name=l53 sig_type=std_logic lab=swp4}
C {devices/lab_pin.sym} 1240 -510 0 1 {name=l54 sig_type=std_logic lab=swp4b}
C {devices/lab_pin.sym} 1240 -570 0 1 {name=l55 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 1240 -540 0 1 {name=l56 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -420 0 0 {name=MBP4N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l57 sig_type=std_logic lab=swp4b}
C {devices/lab_pin.sym} 1240 -450 0 1 {name=l58 sig_type=std_logic lab=bp4}
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l59 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1240 -420 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -320 0 0 {name=MBP4P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -320 0 0 {name=l61 sig_type=std_logic lab=swp4b}
C {devices/lab_pin.sym} 1240 -290 0 1 {name=l62 sig_type=std_logic lab=bp4}
C {devices/lab_pin.sym} 1240 -350 0 1 {name=l63 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1240 -320 0 1 {name=l64 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -760 0 0 {name=CP3[7:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -790 0 1 {name=l65 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1480 -730 0 1 {name=l66 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -640 0 0 {name=MIP3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -640 0 0 {name=l67 sig_type=std_logic lab=swp3}
C {devices/lab_pin.sym} 1500 -670 0 1 {name=l68 sig_type=std_logic lab=swp3b}
C {devices/lab_pin.sym} 1500 -610 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -640 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -540 0 0 {name=MIP3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -540 0 0 {name=l71 sig_type=std_logic lab=swp3}
C {devices/lab_pin.sym} 1500 -510 0 1 {name=l72 sig_type=std_logic lab=swp3b}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l73 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 1500 -540 0 1 {name=l74 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -420 0 0 {name=MBP3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -420 0 0 {name=l75 sig_type=std_logic lab=swp3b}
C {devices/lab_pin.sym} 1500 -450 0 1 {name=l76 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 1500 -390 0 1 {name=l77 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1500 -420 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -320 0 0 {name=MBP3P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -320 0 0 {name=l79 sig_type=std_logic lab=swp3b}
C {devices/lab_pin.sym} 1500 -290 0 1 {name=l80 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 1500 -350 0 1 {name=l81 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l82 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -760 0 0 {name=CP2[3:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -790 0 1 {name=l83 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1740 -730 0 1 {name=l84 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -640 0 0 {name=MIP2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -640 0 0 {name=l85 sig_type=std_logic lab=swp2}
C {devices/lab_pin.sym} 1760 -670 0 1 {name=l86 sig_type=std_logic lab=swp2b}
C {devices/lab_pin.sym} 1760 -610 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -640 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -540 0 0 {name=MIP2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -540 0 0 {name=l89 sig_type=std_logic lab=swp2}
C {devices/lab_pin.sym} 1760 -510 0 1 {name=l90 sig_type=std_logic lab=swp2b}
C {devices/lab_pin.sym} 1760 -570 0 1 {name=l91 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 1760 -540 0 1 {name=l92 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -420 0 0 {name=MBP2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l93 sig_type=std_logic lab=swp2b}
C {devices/lab_pin.sym} 1760 -450 0 1 {name=l94 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 1760 -390 0 1 {name=l95 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1760 -420 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -320 0 0 {name=MBP2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l97 sig_type=std_logic lab=swp2b}
C {devices/lab_pin.sym} 1760 -290 0 1 {name=l98 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 1760 -350 0 1 {name=l99 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1760 -320 0 1 {name=l100 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -760 0 0 {name=CP1[1:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -790 0 1 {name=l101 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 2000 -730 0 1 {name=l102 sig_type=std_logic lab=bp1}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -640 0 0 {name=MIP1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -640 0 0 {name=l103 sig_type=std_logic lab=swp1}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l104 sig_type=std_logic lab=swp1b}
C {devices/lab_pin.sym} 2020 -610 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -640 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -540 0 0 {name=MIP1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -540 0 0 {name=l107 sig_type=std_logic lab=swp1}
C {devices/lab_pin.sym} 2020 -510 0 1 {name=l108 sig_type=std_logic lab=swp1b}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l109 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 2020 -540 0 1 {name=l110 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -420 0 0 {name=MBP1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l111 sig_type=std_logic lab=swp1b}
C {devices/lab_pin.sym} 2020 -450 0 1 {name=l112 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 2020 -390 0 1 {name=l113 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -320 0 0 {name=MBP1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -320 0 0 {name=l115 sig_type=std_logic lab=swp1b}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l116 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=l117 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2020 -320 0 1 {name=l118 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -760 0 0 {name=CP0 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -790 0 1 {name=l119 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 2260 -730 0 1 {name=l120 sig_type=std_logic lab=bp0}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -640 0 0 {name=MIP0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -640 0 0 {name=l121 sig_type=std_logic lab=swp0}
C {devices/lab_pin.sym} 2280 -670 0 1 {name=l122 sig_type=std_logic lab=swp0b}
C {devices/lab_pin.sym} 2280 -610 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -640 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -540 0 0 {name=MIP0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -540 0 0 {name=l125 sig_type=std_logic lab=swp0}
C {devices/lab_pin.sym} 2280 -510 0 1 {name=l126 sig_type=std_logic lab=swp0b}
C {devices/lab_pin.sym} 2280 -570 0 1 {name=l127 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 2280 -540 0 1 {name=l128 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -420 0 0 {name=MBP0N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -420 0 0 {name=l129 sig_type=std_logic lab=swp0b}
C {devices/lab_pin.sym} 2280 -450 0 1 {name=l130 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 2280 -390 0 1 {name=l131 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2280 -420 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -320 0 0 {name=MBP0P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -320 0 0 {name=l133 sig_type=std_logic lab=swp0b}
C {devices/lab_pin.sym} 2280 -290 0 1 {name=l134 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 2280 -350 0 1 {name=l135 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2280 -320 0 1 {name=l136 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -760 0 0 {name=CPD model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -790 0 1 {name=l137 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l138 sig_type=std_logic lab=vrefn}
T {dummy unit} 2580 -770 0 0 0.2 0.2 {}
T {N half} 300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=MSNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l139 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l140 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l141 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l142 sig_type=std_logic lab=vss}
T {LVT gate: a few kOhm at VCM, ss_cold} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 20 0 0 {name=MSNP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 20 0 0 {name=l143 sig_type=std_logic lab=sampleb}
C {devices/lab_pin.sym} 320 50 0 1 {name=l144 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l145 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 320 20 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 300 160 0 0 {name=CWN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 130 0 1 {name=l147 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 300 190 0 1 {name=l148 sig_type=std_logic lab=vss}
T {wire estimate} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -160 0 0 {name=CN6[63:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -190 0 1 {name=l149 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l150 sig_type=std_logic lab=bn6}
T {unit 39.6 fF, 128 a side} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MIN6N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l151 sig_type=std_logic lab=swn6}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l152 sig_type=std_logic lab=swn6b}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l154 sig_type=std_logic lab=vss}
T {input inverter} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 60 0 0 {name=MIN6P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 60 0 0 {name=l155 sig_type=std_logic lab=swn6}
C {devices/lab_pin.sym} 720 90 0 1 {name=l156 sig_type=std_logic lab=swn6b}
C {devices/lab_pin.sym} 720 30 0 1 {name=l157 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 720 60 0 1 {name=l158 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=MBN6N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 180 0 0 {name=l159 sig_type=std_logic lab=swn6b}
C {devices/lab_pin.sym} 720 150 0 1 {name=l160 sig_type=std_logic lab=bn6}
C {devices/lab_pin.sym} 720 210 0 1 {name=l161 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 720 180 0 1 {name=l162 sig_type=std_logic lab=vss}
T {plate driver on VREFP, VREFN} 760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 280 0 0 {name=MBN6P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 280 0 0 {name=l163 sig_type=std_logic lab=swn6b}
C {devices/lab_pin.sym} 720 310 0 1 {name=l164 sig_type=std_logic lab=bn6}
C {devices/lab_pin.sym} 720 250 0 1 {name=l165 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 720 280 0 1 {name=l166 sig_type=std_logic lab=vrefp}
T {wide: holds the plate against kickback} 760 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -160 0 0 {name=CN5[31:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -190 0 1 {name=l167 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l168 sig_type=std_logic lab=bn5}
C {sky130_fd_pr/nfet_01v8.sym} 960 -40 0 0 {name=MIN5N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -40 0 0 {name=l169 sig_type=std_logic lab=swn5}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l170 sig_type=std_logic lab=swn5b}
C {devices/lab_pin.sym} 980 -10 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 60 0 0 {name=MIN5P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 60 0 0 {name=l173 sig_type=std_logic lab=swn5}
C {devices/lab_pin.sym} 980 90 0 1 {name=l174 sig_type=std_logic lab=swn5b}
C {devices/lab_pin.sym} 980 30 0 1 {name=l175 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 980 60 0 1 {name=l176 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 960 180 0 0 {name=MBN5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 180 0 0 {name=l177 sig_type=std_logic lab=swn5b}
C {devices/lab_pin.sym} 980 150 0 1 {name=l178 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 980 210 0 1 {name=l179 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 980 180 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 280 0 0 {name=MBN5P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 280 0 0 {name=l181 sig_type=std_logic lab=swn5b}
C {devices/lab_pin.sym} 980 310 0 1 {name=l182 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 980 250 0 1 {name=l183 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 980 280 0 1 {name=l184 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -160 0 0 {name=CN4[15:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l185 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l186 sig_type=std_logic lab=bn4}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -40 0 0 {name=MIN4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l187 sig_type=std_logic lab=swn4}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=l188 sig_type=std_logic lab=swn4b}
C {devices/lab_pin.sym} 1240 -10 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -40 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 60 0 0 {name=MIN4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l191 sig_type=std_logic lab=swn4}
C {devices/lab_pin.sym} 1240 90 0 1 {name=l192 sig_type=std_logic lab=swn4b}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l193 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 1240 60 0 1 {name=l194 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 1220 180 0 0 {name=MBN4N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l195 sig_type=std_logic lab=swn4b}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l196 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 1240 210 0 1 {name=l197 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1240 180 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 280 0 0 {name=MBN4P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l199 sig_type=std_logic lab=swn4b}
C {devices/lab_pin.sym} 1240 310 0 1 {name=l200 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l201 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1240 280 0 1 {name=l202 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -160 0 0 {name=CN3[7:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -190 0 1 {name=l203 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1480 -130 0 1 {name=l204 sig_type=std_logic lab=bn3}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -40 0 0 {name=MIN3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -40 0 0 {name=l205 sig_type=std_logic lab=swn3}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l206 sig_type=std_logic lab=swn3b}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -40 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 60 0 0 {name=MIN3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l209 sig_type=std_logic lab=swn3}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l210 sig_type=std_logic lab=swn3b}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l211 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l212 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 1480 180 0 0 {name=MBN3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l213 sig_type=std_logic lab=swn3b}
C {devices/lab_pin.sym} 1500 150 0 1 {name=l214 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 1500 210 0 1 {name=l215 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1500 180 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 280 0 0 {name=MBN3P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l217 sig_type=std_logic lab=swn3b}
C {devices/lab_pin.sym} 1500 310 0 1 {name=l218 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l219 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l220 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -160 0 0 {name=CN2[3:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -190 0 1 {name=l221 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1740 -130 0 1 {name=l222 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -40 0 0 {name=MIN2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l223 sig_type=std_logic lab=swn2}
C {devices/lab_pin.sym} 1760 -70 0 1 {name=l224 sig_type=std_logic lab=swn2b}
C {devices/lab_pin.sym} 1760 -10 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -40 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 60 0 0 {name=MIN2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l227 sig_type=std_logic lab=swn2}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l228 sig_type=std_logic lab=swn2b}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l229 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l230 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 1740 180 0 0 {name=MBN2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l231 sig_type=std_logic lab=swn2b}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l232 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1760 210 0 1 {name=l233 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1760 180 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 280 0 0 {name=MBN2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l235 sig_type=std_logic lab=swn2b}
C {devices/lab_pin.sym} 1760 310 0 1 {name=l236 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1760 250 0 1 {name=l237 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1760 280 0 1 {name=l238 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -160 0 0 {name=CN1[1:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -190 0 1 {name=l239 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l240 sig_type=std_logic lab=bn1}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=MIN1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l241 sig_type=std_logic lab=swn1}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l242 sig_type=std_logic lab=swn1b}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -40 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 60 0 0 {name=MIN1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l245 sig_type=std_logic lab=swn1}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l246 sig_type=std_logic lab=swn1b}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l247 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l248 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 2000 180 0 0 {name=MBN1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l249 sig_type=std_logic lab=swn1b}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l250 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l251 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=MBN1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 280 0 0 {name=l253 sig_type=std_logic lab=swn1b}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l254 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l255 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l256 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -160 0 0 {name=CN0 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -190 0 1 {name=l257 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 2260 -130 0 1 {name=l258 sig_type=std_logic lab=bn0}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -40 0 0 {name=MIN0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -40 0 0 {name=l259 sig_type=std_logic lab=swn0}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l260 sig_type=std_logic lab=swn0b}
C {devices/lab_pin.sym} 2280 -10 0 1 {name=l261 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -40 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 60 0 0 {name=MIN0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 60 0 0 {name=l263 sig_type=std_logic lab=swn0}
C {devices/lab_pin.sym} 2280 90 0 1 {name=l264 sig_type=std_logic lab=swn0b}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l265 sig_type=std_logic lab=pre_supply}
C {devices/lab_pin.sym} 2280 60 0 1 {name=l266 sig_type=std_logic lab=pre_supply}
C {sky130_fd_pr/nfet_01v8.sym} 2260 180 0 0 {name=MBN0N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 180 0 0 {name=l267 sig_type=std_logic lab=swn0b}
C {devices/lab_pin.sym} 2280 150 0 1 {name=l268 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 2280 210 0 1 {name=l269 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2280 180 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 280 0 0 {name=MBN0P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 280 0 0 {name=l271 sig_type=std_logic lab=swn0b}
C {devices/lab_pin.sym} 2280 310 0 1 {name=l272 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 2280 250 0 1 {name=l273 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2280 280 0 1 {name=l274 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -160 0 0 {name=CND model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -190 0 1 {name=l275 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l276 sig_type=std_logic lab=vrefn}
T {dummy unit} 2580 -170 0 0 0.2 0.2 {}
T {Input inverter supply} 2800 -900 0 0 0.3 0.3 {}
T {The input inverters run from VREFP while VDD is below it, so every bottom plate sits at VREFN} 2800 -860 0 0 0.2 0.2 {}
T {through the supply ramp and the floating top plates take no step. With VDD up, the VREFP switch is off.} 2800 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -660 0 0 {name=MSUPD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 -660 0 0 {name=l9001 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2880 -690 0 1 {name=l9002 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -660 0 1 {name=l9003 sig_type=std_logic lab=pre_supply}
T {2/0.15: recharges the 14 input inverters within ns} 2920 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -520 0 0 {name=MSUPR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 -520 0 0 {name=l9004 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -490 0 1 {name=l9005 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2880 -520 0 1 {name=l9006 sig_type=std_logic lab=pre_supply}
N 2880 -630 2880 -590 {lab=pre_supply}
N 2880 -590 2880 -550 {lab=pre_supply}
C {devices/lab_pin.sym} 2880 -590 0 1 {name=l9007 sig_type=std_logic lab=pre_supply}
T {0.42/1: no DC current, long for little leakage into VREFP} 2920 -530 0 0 0.2 0.2 {}
