input-referred noise estimate of the held output
* ----------------------------------------------------------------------------
* noise.sp   Noise frozen on BP at the end of ph1, referred to the input
* ----------------------------------------------------------------------------
* The loop is broken between the OTA and the network, inside the drawn core,
* so this deck runs on the schematic blocks.
.include ../build/core/osa_core.spice
.include loads.inc
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate. The term that reaches the held output is
* the noise on BP when the HP to BP switch opens at the end of ph1 (kT/C of
* C_OSA and C_H through the switch, and the OTA noise in the hold loop),
* multiplied by (CP + C1 + C_D) / C_D. The kT/C of AP cancels, because C_OSA
* stores it and ph2 returns AP to the same voltage, so the sensing cell's
* trace resistors are made noiseless here, as are the bench's source
* resistors. At VR / C_D volts per farad the input-referred noise in farads
* is v_BP x (CP + C1 + C_D) / VR. The noise is integrated from 1 kHz, about
* a fifth of the conversion rate: slower flicker noise stays nearly constant
* over a conversion and reads as offset.
* KLU breaks .noise, so this deck uses the default solver. noise.py runs it
* at CP = 10 pF and 100 pF and sets the C_D replica from the netlist.

* supply, bias and reference
vdd   vdd   0 {vdd}
iib   0     ibias 5u
vvr   vrs   0 dc 0.9 ac 0
rvr   vrs   vr 50 noisy=0

* hold configuration at the end of ph1: ph1, ph3 and xon closed, ph2 open
vhi   hi    0 {vdd}
vlo   lo    0 0
rrst  lo    rst   50 noisy=0
rrstb hi    rstb  50 noisy=0
rph1  hi    ph1   50 noisy=0
rph1b lo    ph1b  50 noisy=0
rph2  lo    ph2   50 noisy=0
rph2b hi    ph2b  50 noisy=0
rph3  hi    ph3   50 noisy=0
rph3b lo    ph3b  50 noisy=0
rxon  hi    xon   50 noisy=0
rxonb lo    xonb  50 noisy=0
rtx   lo    tx_drv 50 noisy=0
rrng  lo    range 50 noisy=0
rblk  lo    blank 50 noisy=0
rblkb hi    blankb 50 noisy=0
rcp1  hi    cph1  50 noisy=0
rcp1b lo    cph1b 50 noisy=0
rcp2  lo    cph2  50 noisy=0
rcp2b hi    cph2b 50 noisy=0

* bench cell at dC = 0
.param c1val=24.4f
rtx1  tx    txc   1k noisy=0
c1    txc   apc   {c1val}
c2    txc   anc   24.4f
cp1   apc   0     {cpval}
cp2   anc   0     {cpval}
rap   apc   ap    1k noisy=0
ran   anc   an    1k noisy=0

* CDAC top plates behind an open sampling switch
xtop  outp outn vdd topplates_open

* core, wired as in osa_core: BP drives the OTA's inn and BN its inp
xota  vdd 0 bn bp outp outn cmfb vbn ibias vcm ota
xcmfb vdd 0 outp outn cmfb vbn vcm cph1 cph1b cph2 cph2b rst cmfb
xnet  vdd 0 vr vcm tx_drv tx ap an bp bn outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb rst rstb blank blankb osa_network

* DC paths for nodes that only capacitors hold, noiseless and open above
* 1 Hz: BP to OUTP, and a common-mode servo on the CMFB node
lhp   outp  bp    1G
lhn   outn  bn    1G
bsv   sv    0     v = v(vbn) + 30*((v(outp) + v(outn))/2 - v(vcm))
lsv   sv    cmfb  1G

* one unit of C_D, to read its value at the corner
xcdrep crep 0 sky130_fd_pr__cap_mim_m3_1 w={cd_unit_w} l={cd_unit_l}
vcdrep crep 0 dc 0 ac 1

* CP, read by the control block
vcp   cpv   0 {cpval}

.control
op
let cp = v(cpv)
set cp_value = $&cp
ac lin 1 1meg 1meg
let cd = abs(i(vcdrep)) / (2 * pi * 1e6)
let cd_ff = cd * 1e15
echo cd_ff = $&cd_ff
set cd_value = $&cd
noise v(bp,bn) vvr dec 20 1k 10G
setplot noise2
let vbp_uv = onoise_total * 1e6
echo vbp_noise_uv = $&vbp_uv
let scale = ($cp_value + 24.4f + $cd_value) / 0.9
let noise = onoise_total * scale * 1e15
echo noise_ff = $&noise
.endc
.end
