* ----------------------------------------------------------------------------
* cm_channel.spice   Common-mode loop of the sense pins
* ----------------------------------------------------------------------------

* The sense side drives the amplifier's inp, so OUTCN is the output that
* feeds the pins in ph2 and OUTCP - OUTCN rises with C1 + C2. The amplifier
* and its CMFB run from vddc, which cm_en switches, and take 2 uA mirrored
* from the core's bias diode.
.subckt cm_channel vdd vss ibias cm_en cm_en_q ap an outcp outcn ph2 ph2b ph3 ph3b
+ xon xonb rst rstb cph1 cph1b cph2 cph2b
xbias vdd  vss ibias cm_en vddc ibc cm_bias
xamp  vddc vss bc bd outcp outcn cmfb vbn ibc vcm ota
xcmfb vddc vss outcp outcn cmfb vbn vcm cph1 cph1b cph2 cph2b rst cmfb
xnet  vddc vss vcm ap an bc bd outcp outcn ph2 ph2b ph3 ph3b xon xonb rst rstb cm_en_q
+ cm_network
.ends cm_channel
