differential loop gain of the common-mode channel in transfer and hold
* ----------------------------------------------------------------------------
* cm_loop.sp   Common-mode loop phase margin, transfer and hold
* ----------------------------------------------------------------------------
.include loads.inc

* The channel is wired here as in cm_channel, with the loop broken at the
* amplifier's inputs. Each input is fed from the network through 1 GH and
* driven from the test source through 1 F, so the operating point stays
* closed-loop. The core's bias diode is repeated here to set ibias.

* supply, bias and reference
vdd   vdd   0 {vdd}
iib   0     ibias 5u
xmb1  ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* static switch states, set per analysis: transfer first
vhi   hi    0 {vdd}
vlo   lo    0 0
vph2  p2s   0 {vdd}
vph2b p2bs  0 0
vph3  p3s   0 0
vph3b p3bs  0 {vdd}
vxon  xons  0 0
vxonb xonbs 0 {vdd}
rph2  p2s   ph2    50
rph2b p2bs  ph2b   50
rph3  p3s   ph3    50
rph3b p3bs  ph3b   50
rxon  xons  xon    50
rxonb xonbs xonb   50
rrst  lo    rst    50
rrstb hi    rstb   50
rcp1  p3s   cph1   50
rcp1b p3bs  cph1b  50
rcp2  p2s   cph2   50
rcp2b p2bs  cph2b  50
ren   hi    cm_en   50
renq  hi    cm_en_q 50

* bench cell at CP = 1 pF, where the transfer loop is widest, with the
* core's ph3 ground switches on the pins
.param cpval=1p
xcell tx ap an sense_cell cpar={cpval}
vtx   tx    0 0.9
xg1   ap ph3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xg2   an ph3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
lap   ap    0     1G
lan   an    0     1G

* common-mode outputs behind the open second pair of sampling gates
xtop  outcp outcn vdd topplates_open

* channel with the differential break
xbias vdd  0 ibias cm_en vddc ibc cm_bias
xamp  vddc 0 inbc inbd outcp outcn cmfb vbn ibc vcm ota
xcmfb vddc 0 outcp outcn cmfb vbn vcm cph1 cph1b cph2 cph2b rst cmfb
xnet  vddc 0 vcm ap an bc bd outcp outcn ph2 ph2b ph3 ph3b xon xonb rst rstb cm_en_q cm_network
lbc   bc    inbc  1G
lbd   bd    inbd  1G
cbc   inbc  injp  1
cbd   inbd  injn  1
vinjp injp  0     dc 0 ac 0.5
vinjn injn  0     dc 0 ac -0.5

* DC paths for nodes that only capacitors hold: the inputs to their hold
* outputs, and a common-mode servo on the CMFB node
lhs   outcn bc    1G
lhd   outcp bd    1G
bsv   sv    0     v = v(vbn) + 30*((v(outcp) + v(outcn))/2 - v(vcm))
lsv   sv    cmfb  1G

.control
set num_threads=1
set units=degrees

* transfer: C_D on OUTCN feeds the floating pins, C_H to vcm
op
let vdd_level = v(vdd)
set vdd_value = $&vdd_level
ac dec 40 1k 10G
let loop = -(v(bc) - v(bd))/(v(inbc) - v(inbd))
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac f_transfer when loop_db=0 fall=1
meas ac ph_transfer find loop_ph at=f_transfer
let pm_transfer = 180 + ph_transfer
echo pm_transfer_deg = $&pm_transfer
set pm_first = $&pm_transfer

* hold: C_H feedback through S1, pins grounded
alter vph2 dc = 0
alter vph2b dc = $vdd_value
alter vph3 dc = $vdd_value
alter vph3b dc = 0
alter vxon dc = $vdd_value
alter vxonb dc = 0
op
ac dec 40 1k 10G
let loop = -(v(bc) - v(bd))/(v(inbc) - v(inbd))
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac f_hold when loop_db=0 fall=1
meas ac ph_hold find loop_ph at=f_hold
let pm_hold = 180 + ph_hold
echo pm_hold_deg = $&pm_hold

let pm_worst = $pm_first
if pm_hold < pm_worst
  let pm_worst = pm_hold
end
echo pm_deg = $&pm_worst
.endc
.end
