start-up of the OSA core alone, held in reset with the CMFB phases running
* ----------------------------------------------------------------------------
* core_startup.sp   Core output common mode after the supply ramp
* ----------------------------------------------------------------------------
.include loads.inc

.param tclk = 5u
.param tedge = 5n
.param tguard = 50n

* supply, bias and reference
vdd   vdd   0 pwl(0 0 1u {vdd})
iib   0     ibias 5u
vvr   vrs   0 0.9
rvr   vrs   vr 50

* reset state: unity-gain feedback, AP and AN grounded, C_X on the opposite
* output, TX low, pins joined to the inner sense nodes; the levels follow the
* supply ramp
vhi   hi    0 pwl(0 0 1u {vdd})
vlo   lo    0 0
rrst  hi    rst    50
rrstb lo    rstb   50
rph1  hi    ph1    50
rph1b lo    ph1b   50
rph2  lo    ph2    50
rph2b hi    ph2b   50
rph3  hi    ph3    50
rph3b lo    ph3b   50
rxon  hi    xon    50
rxonb lo    xonb   50
rtxd  lo    tx_drv 50
rrng  lo    range  50
rblk  lo    blank  50
rblkb hi    blankb 50

* CMFB phases from the 200 kHz clock, non-overlapping by tguard
vc1   c1s   0 pulse(0 {vdd} {tguard} {tedge} {tedge} {tclk/2 - 2*tguard - tedge} {tclk})
vc1b  c1bs  0 pulse({vdd} 0 {tguard} {tedge} {tedge} {tclk/2 - 2*tguard - tedge} {tclk})
vc2   c2s   0 pulse(0 {vdd} {tclk/2 + tguard} {tedge} {tedge} {tclk/2 - 2*tguard - tedge} {tclk})
vc2b  c2bs  0 pulse({vdd} 0 {tclk/2 + tguard} {tedge} {tedge} {tclk/2 - 2*tguard - tedge} {tclk})
rc1   c1s   cph1  50
rc1b  c1bs  cph1b 50
rc2   c2s   cph2  50
rc2b  c2bs  cph2b 50

* bench cell, CP = 100 pF, and the CDAC top plates behind an open switch
xcell tx ap an sense_cell cpar=100p
xtop  outp outn vdd topplates_open

xdut  vdd 0 vr ibias tx ap an outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b blank blankb osa_core

.save v(outp) v(outn) v(vdd)
.tran 10n 60u

.control
set num_threads=1
run
let cm = (v(outp) + v(outn))/2 - v(vdd)/2
let cm_abs = abs(cm)
meas tran cm_end find cm at=60u
meas tran cm_pp pp cm from=50u to=60u
meas tran t_last when cm_abs=0.01 cross=last
* A common mode still outside the band at the end has not settled: its
* settling time is then at least the run, printed as 60 us.
if abs(cm_end) < 0.01
  let settle = t_last*1e6
else
  echo output common mode is still outside 10 mV at 60 us
  let settle = 60
end
let cm_end_mv = cm_end*1e3
let cm_ripple_mv = cm_pp*1e3
echo cm_settle_us = $&settle
echo cm_end_mv = $&cm_end_mv
echo cm_ripple_mv = $&cm_ripple_mv
.endc
.end
