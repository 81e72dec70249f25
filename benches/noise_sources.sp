sizes of the transient noise sources: OTA input noise and S1 conductance
* ----------------------------------------------------------------------------
* noise_sources.sp   OTA input noise and hold-switch conductance
* ----------------------------------------------------------------------------
.include ../build/core/osa_core.spice
.include loads.inc

* The core is wired as in ota_loop.sp, with the loop broken at the OTA
* inputs, so that the OTA's noise is referred to its own differential input.
* The switches stand in the hold configuration at the end of ph1.

* supply, bias and reference
vdd   vdd   0 {vdd}
iib   0     ibias 5u
vvr   vrs   0 0.9
rvr   vrs   vr 50

* static switch states, set per analysis
vhi   hi    0 {vdd}
vlo   lo    0 0
vrst  rsts  0 0
vrstb rstbs 0 {vdd}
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
vinj  injn  injp  dc 0 ac 1
rinj  injp  0     1 noisy=0

* DC paths for nodes that only capacitors hold: BP to OUTP for the hold
* configuration, and a common-mode servo on the CMFB node
lhp   outp  bp    1G
lhn   outn  bn    1G
bsv   sv    0     v = v(vbn) + 30*((v(outp) + v(outn))/2 - v(vcm))
lsv   sv    cmfb  1G

.control
set num_threads=1
op

* S1 on-conductance, both devices of the P half
let s1_gds = @m.xnet.xs1pn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xnet.xs1pp.msky130_fd_pr__pfet_01v8_lvt[gds]
let s1_gds_us = s1_gds * 1e6
echo s1_gds_us = $&s1_gds_us

* OTA input noise: the white floor and the density at 1 kHz and 100 kHz
noise v(outp,outn) vinj dec 20 100 1G
setplot noise1
let white = vecmin(inoise_spectrum) * 1e9
echo ota_white_nv = $&white
* points 20 and 60 of the sweep are 1 kHz and 100 kHz
let ota_1k = inoise_spectrum[20] * 1e9
let ota_100k = inoise_spectrum[60] * 1e9
echo ota_1k_nv = $&ota_1k
echo ota_100k_nv = $&ota_100k
.endc
.end
