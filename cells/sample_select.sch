v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_select.sch   Sampling gate select for the common-mode pass} 0 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=sample}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=sampleb}
C {devices/ipin.sym} 40 -780 0 0 {name=p5 lab=en_cm}
C {devices/ipin.sym} 40 -750 0 0 {name=p6 lab=vcinp}
C {devices/ipin.sym} 40 -720 0 0 {name=p7 lab=vcinn}
C {devices/iopin.sym} 40 -690 0 0 {name=p8 lab=topp}
C {devices/iopin.sym} 40 -660 0 0 {name=p9 lab=topn}
C {devices/opin.sym} 40 -630 0 1 {name=p10 lab=sample_diff}
C {devices/opin.sym} 40 -600 0 1 {name=p11 lab=sample_diffb}
T {Select} 300 -920 0 0 0.3 0.3 {}
T {en_cm moves only at the CLK rises that start cycle 41 and cycle 50. Cycles 40 and 49 are SAR cycles,} 300 -880 0 0 0.2 0.2 {}
T {so sample is low on both sides of each move and sample and sampleb hold every gate output still.} 300 -860 0 0 0.2 0.2 {}
T {A RST_N fall clears en_cm at any time, but the reset abandons that conversion.} 300 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -700 0 0 {name=MPSEL L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -540 0 0 {name=MNSEL L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -700 320 -540 {lab=en_cm}
C {devices/lab_pin.sym} 320 -620 0 0 {name=l1 sig_type=std_logic lab=en_cm}
N 360 -670 360 -570 {lab=en_cmb}
C {devices/lab_pin.sym} 360 -620 0 1 {name=l2 sig_type=std_logic lab=en_cmb}
C {devices/lab_pin.sym} 360 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -510 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -540 0 1 {name=l6 sig_type=std_logic lab=vss}
T {minimum: static select} 400 -710 0 0 0.2 0.2 {}
T {Differential sampling gates of the CDAC} 700 -920 0 0 0.3 0.3 {}
T {One gate from sample or sampleb to each CDAC gate: the sampling edge goes through the parallel devices.} 700 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -760 0 0 {name=MPD1 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -660 0 0 {name=MPD2 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -500 0 0 {name=MND1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 930 -500 0 0 {name=MND2 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -760 0 0 {name=l7 sig_type=std_logic lab=en_cm}
C {devices/lab_pin.sym} 780 -790 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -760 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 780 -730 780 -690 {lab=sample_diff_s1}
C {devices/lab_pin.sym} 780 -660 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 740 -660 740 -500 {lab=sampleb}
C {devices/lab_pin.sym} 740 -580 0 0 {name=l11 sig_type=std_logic lab=sampleb}
N 780 -630 780 -530 {lab=sample_diff}
N 780 -530 950 -530 {lab=sample_diff}
N 950 -530 1020 -530 {lab=sample_diff}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l12 sig_type=std_logic lab=sample_diff}
C {devices/lab_pin.sym} 780 -470 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -500 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 910 -500 0 0 {name=l15 sig_type=std_logic lab=en_cm}
C {devices/lab_pin.sym} 950 -470 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 -500 0 1 {name=l17 sig_type=std_logic lab=vss}
T {NMOS 0.84: fall into the CDAC NMOS gates and wire in under 1 ns} 820 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -760 0 0 {name=MPD3 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1370 -760 0 0 {name=MPD4 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MND3 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MND4 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -790 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -760 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 -760 0 0 {name=l20 sig_type=std_logic lab=en_cmb}
C {devices/lab_pin.sym} 1390 -790 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1390 -760 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 1180 -760 1180 -600 {lab=sample}
C {devices/lab_pin.sym} 1180 -680 0 0 {name=l23 sig_type=std_logic lab=sample}
N 1220 -730 1220 -630 {lab=sample_diffb}
N 1220 -730 1390 -730 {lab=sample_diffb}
N 1390 -730 1460 -730 {lab=sample_diffb}
C {devices/lab_pin.sym} 1460 -730 0 1 {name=l24 sig_type=std_logic lab=sample_diffb}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1220 -570 1220 -530 {lab=sample_diffb_s1}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l26 sig_type=std_logic lab=en_cmb}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
T {PMOS 1.68: rise into the CDAC PMOS gates and wire in under 1 ns} 1260 -820 0 0 0.2 0.2 {}
T {Common-mode sampling gates} 700 -300 0 0 0.3 0.3 {}
T {The same gates as the differential ones, so both pairs open at the same edge.} 700 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -140 0 0 {name=MPC1 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -40 0 0 {name=MPC2 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MNC1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 930 120 0 0 {name=MNC2 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l29 sig_type=std_logic lab=en_cmb}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 780 -110 780 -70 {lab=sample_cm_s1}
C {devices/lab_pin.sym} 780 -40 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 740 -40 740 120 {lab=sampleb}
C {devices/lab_pin.sym} 740 40 0 0 {name=l33 sig_type=std_logic lab=sampleb}
N 780 -10 780 90 {lab=sample_cm}
N 780 90 950 90 {lab=sample_cm}
N 950 90 1020 90 {lab=sample_cm}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l34 sig_type=std_logic lab=sample_cm}
C {devices/lab_pin.sym} 780 150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 910 120 0 0 {name=l37 sig_type=std_logic lab=en_cmb}
C {devices/lab_pin.sym} 950 150 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 120 0 1 {name=l39 sig_type=std_logic lab=vss}
T {as sample_diff} 820 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -140 0 0 {name=MPC3 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1370 -140 0 0 {name=MPC4 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=MNC3 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MNC4 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 -140 0 0 {name=l42 sig_type=std_logic lab=en_cm}
C {devices/lab_pin.sym} 1390 -170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1390 -140 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1180 -140 1180 20 {lab=sample}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l45 sig_type=std_logic lab=sample}
N 1220 -110 1220 -10 {lab=sample_cmb}
N 1220 -110 1390 -110 {lab=sample_cmb}
N 1390 -110 1460 -110 {lab=sample_cmb}
C {devices/lab_pin.sym} 1460 -110 0 1 {name=l46 sig_type=std_logic lab=sample_cmb}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1220 50 1220 90 {lab=sample_cmb_s1}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l48 sig_type=std_logic lab=en_cm}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l50 sig_type=std_logic lab=vss}
T {as sample_diffb} 1260 -200 0 0 0.2 0.2 {}
T {Common-mode top-plate switches} 1700 -920 0 0 0.3 0.3 {}
T {Same devices and sizes as the CDAC sampling switches, so the top plates see the same charge and load.} 1700 -890 0 0 0.2 0.2 {}
T {Until the common-mode channel drives vcinp and vcinn they float behind switches held open.} 1700 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -700 0 0 {name=MCPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -700 0 0 {name=MCPP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 -700 0 0 {name=l51 sig_type=std_logic lab=sample_cm}
C {devices/lab_pin.sym} 1800 -700 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 -700 0 0 {name=l53 sig_type=std_logic lab=sample_cmb}
C {devices/lab_pin.sym} 2000 -700 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1720 -730 1800 -730 {lab=vcinp}
C {devices/lab_pin.sym} 1720 -730 0 0 {name=l55 sig_type=std_logic lab=vcinp}
N 1800 -730 2000 -730 {lab=vcinp}
N 1800 -670 2000 -670 {lab=topp}
N 2000 -670 2080 -670 {lab=topp}
C {devices/lab_pin.sym} 2080 -670 0 1 {name=l56 sig_type=std_logic lab=topp}
T {LVT gate: a few kOhm at VCM, ss_cold} 1820 -780 0 0 0.2 0.2 {}
T {L 0.35: as the CDAC PMOS switch} 2020 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -450 0 0 {name=MCNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -450 0 0 {name=MCNP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 -450 0 0 {name=l57 sig_type=std_logic lab=sample_cm}
C {devices/lab_pin.sym} 1800 -450 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 -450 0 0 {name=l59 sig_type=std_logic lab=sample_cmb}
C {devices/lab_pin.sym} 2000 -450 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 1720 -480 1800 -480 {lab=vcinn}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l61 sig_type=std_logic lab=vcinn}
N 1800 -480 2000 -480 {lab=vcinn}
N 1800 -420 2000 -420 {lab=topn}
N 2000 -420 2080 -420 {lab=topn}
C {devices/lab_pin.sym} 2080 -420 0 1 {name=l62 sig_type=std_logic lab=topn}
T {LVT gate: a few kOhm at VCM, ss_cold} 1820 -530 0 0 0.2 0.2 {}
T {L 0.35: as the CDAC PMOS switch} 2020 -460 0 0 0.2 0.2 {}
