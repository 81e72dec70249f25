startup of the OSA core from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp   Output common-mode settling after the supply ramp
* ----------------------------------------------------------------------------
.include ../spice/osa_core.spice

* supply, bias and reference
vdd   vdd   0 pwl(0 0 1u {vdd})
iib   0     ibias 5u
vvr   vrs   0 0.9
rvr   vrs   vr 50

* reset configuration, static levels follow the ramp
vhi   hi    0 pwl(0 0 1u {vdd})
vlo   lo    0 0
rrst  hi    rst   50
rrstb lo    rstb  50
rph1  hi    ph1   50
rph1b lo    ph1b  50
rph2  lo    ph2   50
rph2b hi    ph2b  50
rph3  hi    ph3   50
rph3b lo    ph3b  50
rxon  hi    xon   50
rxonb lo    xonb  50
rtx   lo    tx_drv 50
rrng  lo    range 50

* CMFB phases run from CLK: cph2 50 ns after the rise, cph1 35 ns after the fall
vcp1  cp1s  0 pulse(0 {vdd} 2.535u 5n 5n 2.49u 5u)
vcp1b cp1bs 0 pulse({vdd} 0 2.535u 5n 5n 2.49u 5u)
vcp2  cp2s  0 pulse(0 {vdd} 50n 5n 5n 2.46u 5u)
vcp2b cp2bs 0 pulse({vdd} 0 50n 5n 5n 2.46u 5u)
rcp1  cp1s  cph1  50
rcp1b cp1bs cph1b 50
rcp2  cp2s  cph2  50
rcp2b cp2bs cph2b 50

* bench cell, CP = 100 pF
rtx1  tx    txc   1k
c1    txc   apc   64.4f
c2    txc   anc   24.4f
cp1   apc   0     100p
cp2   anc   0     100p
rap   apc   ap    1k
ran   anc   an    1k

* CDAC top plates behind an open sampling switch
xsp   outp  lo    topp  0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xspp  outp  hi    topp  hi  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsn   outn  lo    topn  0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsnp  outn  hi    topn  hi  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ctp   topp  0     2.6p
ctn   topn  0     2.6p

xdut  vdd 0 vr ibias tx ap an outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b osa_core

.save v(outp) v(outn) v(vdd)
.tran 10n 60u

.control
run
let cm = (v(outp) + v(outn))/2 - v(vdd)/2
meas tran cm_end find cm at=60u
let cm_abs = abs(cm)
meas tran t_last when cm_abs=0.01 cross=last
if abs(cm_end) < 0.01 and t_last < 40u
  let settle = t_last*1e6
  echo cm_settle_us = $&settle
else
  echo output common mode did not settle within 10 mV
end
.endc
.end
