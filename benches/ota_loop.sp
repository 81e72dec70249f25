differential loop gain of the OTA in the reset and hold configurations
* ----------------------------------------------------------------------------
* ota_loop.sp   OTA loop phase margin, reset and hold
* ----------------------------------------------------------------------------
* The loop is broken between the OTA and the network, inside the drawn core,
* so this deck runs on the schematic blocks.
.include ../build/core/osa_core.spice
.include loads.inc

* The core is wired here as in osa_core, with the loop broken at the OTA
* inputs. Each input is fed from the network through 1 GH and driven from the
* test source through 1 F, so the operating point stays closed-loop.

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
vrng  rngs  0 0
vblk  blks  0 0
vblkb blkbs 0 {vdd}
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
rtx   lo    tx_drv 50
rrng  rngs  range  50
rblk  blks  blank  50
rblkb blkbs blankb 50
rcp1  hi    cph1   50
rcp1b lo    cph1b  50
rcp2  lo    cph2   50
rcp2b hi    cph2b  50

* bench cell, CP = 10 pF
xcell tx ap an sense_cell cpar=10p

* CDAC top plates behind an open sampling switch
xtop  outp outn vdd topplates_open

* core with the differential break
xota  vdd 0 ibn ibp outp outn cmfb vbn ibias vcm ota
xcmfb vdd 0 outp outn cmfb vbn vcm cph1 cph1b cph2 cph2b rst cmfb
xnet  vdd 0 vr vcm tx_drv tx ap an bp bn outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb rst rstb blank blankb osa_network
lbp   bp    ibp   1G
lbn   bn    ibn   1G
cbp   ibp   injn  1
cbn   ibn   injp  1
vinjn injn  0     dc 0 ac 0.5
vinjp injp  0     dc 0 ac -0.5

* DC paths for nodes that only capacitors hold: BP to OUTP for the hold
* configuration, and a common-mode servo on the CMFB node
lhp   outp  bp    1G
lhn   outn  bn    1G
bsv   sv    0     v = v(vbn) + 30*((v(outp) + v(outn))/2 - v(vcm))
lsv   sv    cmfb  1G

.control
set units=degrees
op
let vdd_level = v(vdd)
set vdd_value = $&vdd_level

* reset: unity gain through the rst and ph1 switches
ac dec 40 1k 10G
let loop = -(v(bn) - v(bp))/(v(ibn) - v(ibp))
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac f_reset when loop_db=0 fall=1
meas ac ph_reset find loop_ph at=f_reset
let pm_reset = 180 + ph_reset
echo pm_deg = $&pm_reset

* hold: C_H feedback through the HP to BP switch
alter vrst dc = 0
alter vrstb dc = $vdd_value
ac dec 40 1k 10G
let loop = -(v(bn) - v(bp))/(v(ibn) - v(ibp))
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac f_hold when loop_db=0 fall=1
meas ac ph_hold find loop_ph at=f_hold
let pm_hold = 180 + ph_hold
echo pm_deg = $&pm_hold

* blank: transfer phase with the pin isolated, C_D feedback through AI, at
* RANGE = 1, where C_D is largest
alter vph1 dc = 0
alter vph1b dc = $vdd_value
alter vph2 dc = $vdd_value
alter vph2b dc = 0
alter vph3 dc = 0
alter vph3b dc = $vdd_value
alter vxon dc = 0
alter vxonb dc = $vdd_value
alter vrng dc = $vdd_value
alter vblk dc = $vdd_value
alter vblkb dc = 0
ac dec 40 1k 10G
let loop = -(v(bn) - v(bp))/(v(ibn) - v(ibp))
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac f_blank when loop_db=0 fall=1
meas ac ph_blank find loop_ph at=f_blank
let pm_blank = 180 + ph_blank
echo pm_deg = $&pm_blank
.endc
.end
