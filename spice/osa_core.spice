* ----------------------------------------------------------------------------
* osa_core.spice   OTA, CMFB and OSA network of the front end
* ----------------------------------------------------------------------------

* The stage inverts, so BP drives the OTA's inn and BN its inp.
.subckt osa_core vdd vss vr ibias tx ap an outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b blank blankb
xota  vdd vss bn bp outp outn cmfb vbn ibias vcm ota
xcmfb vdd vss outp outn cmfb vbn vcm cph1 cph1b cph2 cph2b rst cmfb
xnet  vdd vss vr vcm tx_drv tx ap an bp bn outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb rst rstb blank blankb osa_network
.ends osa_core
