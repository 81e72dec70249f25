startup of the OSA core from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp   Output common-mode settling after the supply ramp
* ----------------------------------------------------------------------------
.include loads.inc

* supply, bias and reference
vdd   vdd   0 pwl(0 0 1u {vdd})
iib   0     ibias 5u
vvr   vrs   0 0.9
rvr   vrs   vr 50

* Idle channel after RST_N: the logic holds en_rst and en_sample high and
* the others low, and the clock generator runs from CLK. The OSA network
* sits in its reset state while the CMFB takes the free-running phases cph1
* and cph2, and the CDAC tracks the outputs in every low half of CLK.
vhi   hi    0 pwl(0 0 1u {vdd})
vlo   lo    0 0
vclk  clks  0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
rclk  clks  clk 50
renr  hi    en_rst    50
reno  lo    en_osa    50
rens  hi    en_sample 50
rena  lo    en_sar    50
rrng  lo    range 50
xclock vdd 0 clk en_rst en_osa en_sample en_sar
+ ph1 ph1b ph2 ph2b ph3 ph3b xon xonb tx_drv rst rstb sample sampleb cmp_clk
+ cph1 cph1b cph2 cph2b blank blankb
+ clockgen
* comparator clock load
cl_cmp     cmp_clk 0 50f

* bench cell, CP = 100 pF
xcell tx ap an sense_cell cpar=100p

* sampling select with en_cm low and outcp, outcn floating as in the
* channel, and the CDAC with its code at zero
vrefp refp_src 0 0.9
rrefp refp_src vrefp 50
vrefn refn_src 0 0
rrefn refn_src vrefn 50
xselect vdd 0 sample sampleb lo outcp outcn topp topn sample_diff sample_diffb
+ sample_select
xdac  vdd 0 outn outp topp topn sample_diff sample_diffb lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo vrefp vrefn cdac

xdut  vdd 0 vr ibias tx ap an outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b blank blankb osa_core

.save v(outp) v(outn) v(vdd) v(ph2) v(rst) v(topp) v(topn)
.tran 10n 60u

.control
set num_threads=1
run
let cm = (v(outp) + v(outn))/2 - v(vdd)/2
meas tran cm_end find cm at=60u
let cm_abs = abs(cm)
* the OSA network must stay in reset with its ph2 switches open while idle
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran ph2_idle_max max v(ph2) from=2u to=60u
meas tran rst_idle_min min v(rst) from=2u to=60u
let ph2_idle_pulses = ph2_idle_max gt vhalf
let rst_idle_gaps = rst_idle_min lt vhalf
echo ph2_idle_pulses = $&ph2_idle_pulses
echo rst_idle_gaps = $&rst_idle_gaps
meas tran t_last when cm_abs=0.01 cross=last

* lowest top plate and output over the ramp and the first clock period
meas tran topp_low min v(topp) from=0 to=5u
meas tran topn_low min v(topn) from=0 to=5u
meas tran outp_low min v(outp) from=0 to=5u
meas tran outn_low min v(outn) from=0 to=5u
let top_min_mv = ((topp_low lt topn_low) * topp_low + (topp_low ge topn_low) * topn_low) / 1m
let out_min_mv = ((outp_low lt outn_low) * outp_low + (outp_low ge outn_low) * outn_low) / 1m
echo top_min_mv = $&top_min_mv
echo out_min_mv = $&out_min_mv
* A common mode still outside the band at the end of the run has not
* settled: its settling time is then at least the run, printed as 60 us.
if abs(cm_end) < 0.01
  let settle = t_last*1e6
else
  echo output common mode is still outside 10 mV at 60 us
  let settle = 60
end
echo cm_settle_us = $&settle
.endc
.end
