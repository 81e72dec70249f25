common-mode loop gain of the switched-capacitor CMFB
* ----------------------------------------------------------------------------
* cmfb_loop.sp   CMFB loop phase margin in reset
* ----------------------------------------------------------------------------
* The loop is broken between the OTA and the network, inside the drawn core,
* so this deck runs on the schematic blocks.
.include ../build/core/osa_core.spice
.include loads.inc

* The core is wired here as in osa_core, with the loop broken at the sink
* gates of the OTA. They are fed from the CMFB node through 1 GH and driven
* from the test source through 1 F. The CMFB node holds no DC level of its
* own, so a common-mode servo sets the operating point through 1 GH, and
* BP and BN get their DC level from the outputs through 1 GH.

* supply, bias and reference
vdd   vdd   0 {vdd}
iib   0     ibias 5u
vvr   vrs   0 0.9
rvr   vrs   vr 50

* static switch states, set per analysis
vhi   hi    0 {vdd}
vlo   lo    0 0
vrst  rsts  0 {vdd}
vrstb rstbs 0 0
vph1  p1s   0 {vdd}
vph1b p1bs  0 0
vph2  p2s   0 0
vph2b p2bs  0 {vdd}
vph3  p3s   0 {vdd}
vph3b p3bs  0 0
vxon  xons  0 {vdd}
vxonb xonbs 0 0
vtx   txs   0 0
vcp1  cp1s  0 {vdd}
vcp1b cp1bs 0 0
vcp2  cp2s  0 0
vcp2b cp2bs 0 {vdd}
rrst  rsts  rst    50
rrstb rstbs rstb   50
rph1  p1s   ph1    50
rph1b p1bs  ph1b   50
rph2  p2s   ph2    50
rph2b p2bs  ph2b   50
rph3  p3s   ph3    50
rph3b p3bs  ph3b   50
rxon  xons  xon    50
rxonb xonbs xonb   50
rtx   txs   tx_drv 50
rrng  lo    range  50
rblk  lo    blank  50
rblkb hi    blankb 50
rcp1  cp1s  cph1   50
rcp1b cp1bs cph1b  50
rcp2  cp2s  cph2   50
rcp2b cp2bs cph2b  50

* bench cell, CP = 10 pF
xcell tx ap an sense_cell cpar=10p

* CDAC top plates behind an open sampling switch
xtop  outp outn vdd topplates_open

* core with the common-mode break
xota  vdd 0 bn bp outp outn gate vbn ibias vcm ota
xcmfb vdd 0 outp outn cmfb vbn vcm cph1 cph1b cph2 cph2b rst cmfb
xnet  vdd 0 vr vcm tx_drv tx ap an bp bn outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb rst rstb blank blankb osa_network
lcm   cmfb  gate  1G
ccm   gate  inj   1
vinj  inj   0     dc 0 ac 1
lhp   outp  bp    1G
lhn   outn  bn    1G
bsv   sv    0     v = v(vbn) + 30*((v(outp) + v(outn))/2 - v(vcm))
lsv   sv    gate  1G

.control
set units=degrees
op
let vdd_level = v(vdd)
set vdd_value = $&vdd_level

* reset, pair A on the outputs
ac dec 40 1k 10G
let loop = -v(cmfb)/v(gate)
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac f_reset when loop_db=0 fall=1
meas ac ph_reset find loop_ph at=f_reset
let pm_reset = 180 + ph_reset
echo pm_deg = $&pm_reset

* transfer phase, Cc alone on the outputs and C_H to vcm
alter vrst dc = 0
alter vrstb dc = $vdd_value
alter vph1 dc = 0
alter vph1b dc = $vdd_value
alter vph2 dc = $vdd_value
alter vph2b dc = 0
alter vph3 dc = 0
alter vph3b dc = $vdd_value
alter vxon dc = 0
alter vxonb dc = $vdd_value
alter vtx dc = $vdd_value
alter vcp1 dc = 0
alter vcp1b dc = $vdd_value
alter vcp2 dc = $vdd_value
alter vcp2b dc = 0
ac dec 40 1k 10G
let loop = -v(cmfb)/v(gate)
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac f_transfer when loop_db=0 fall=1
meas ac ph_transfer find loop_ph at=f_transfer
let pm_transfer = 180 + ph_transfer
echo pm_deg = $&pm_transfer
.endc
.end
