OTA loop test deck
xota vdd 0 inp inn outp outn cmfb vbn ibias ota
xnet vdd 0 vr vcm tx_drv tx ap an bp bn outp outn range ph1
+ ph1b osa_network
