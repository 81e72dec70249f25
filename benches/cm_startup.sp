start-up of the common-mode channel from a supply ramp with CM_EN high
* ----------------------------------------------------------------------------
* cm_startup.sp   Common-mode outputs after the supply ramp
* ----------------------------------------------------------------------------
.include loads.inc
.include ../spice/cm_channel.spice

* supply, bias and reference
vdd   vdd   0 pwl(0 0 1u {vdd})
iib   0     ibias 5u
vvr   vrs   0 0.9
rvr   vrs   vr 50

* Idle channel after RST_N, as in startup.sp: the OSA network and the
* common-mode network sit in reset while the clock generator runs from CLK.
* CM_EN is high from the ramp and the logic holds CM_EN latched low until
* START.
vhi   hi    0 pwl(0 0 1u {vdd})
vlo   lo    0 0
vclk  clks  0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
rclk  clks  clk 50
renr  hi    en_rst    50
reno  lo    en_osa    50
rens  hi    en_sample 50
rena  lo    en_sar    50
rrng  lo    range 50
ren   hi    cm_en   50
renq  lo    cm_en_q 50
xclock vdd 0 clk en_rst en_osa en_sample en_sar
+ ph1 ph1b ph2 ph2b ph3 ph3b xon xonb tx_drv rst rstb sample sampleb cmp_clk
+ cph1 cph1b cph2 cph2b blank blankb
+ clockgen
cl_cmp     cmp_clk 0 50f

* bench cell, CP = 100 pF
xcell tx ap an sense_cell cpar=100p

* CDAC with its code at zero, and the open second pair of sampling gates
vrefp refp_src 0 0.9
rrefp refp_src vrefp 50
vrefn refn_src 0 0
rrefn refn_src vrefn 50
xdac  vdd 0 outn outp topp topn sample sampleb lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo vrefp vrefn cdac
xtop  outcp outcn vdd topplates_open

xdut  vdd 0 vr ibias tx ap an outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b blank blankb osa_core
xcm   vdd 0 ibias cm_en cm_en_q ap an outcp outcn ph2 ph2b ph3 ph3b xon xonb rst rstb
+ cph1 cph1b cph2 cph2b cm_channel

.save v(outcp) v(outcn) v(xcm.vcm) v(vdd)
.tran 10n 60u

.control
set num_threads=1
run
* each output against the channel's own vcm, the level of its reset
let offp = abs(v(outcp) - v(xcm.vcm))
let offn = abs(v(outcn) - v(xcm.vcm))
let off = offp * (offp ge offn) + offn * (offn gt offp)
meas tran off_end find off at=60u
meas tran t_last when off=0.01 cross=last
* An output still outside the band at the end of the run has not settled:
* its settling time is then at least the run, printed as 60 us.
if off_end < 0.01
  let settle = t_last*1e6
else
  echo a common-mode output is still outside 10 mV at 60 us
  let settle = 60
end
let off_end_mv = off_end*1e3
echo cm_settle_us = $&settle
echo cm_off_end_mv = $&off_end_mv
.endc
.end
