core start-up test deck
xcell tx ap an sense_cell cpar=100p
xdut  vdd 0 vr ibias tx ap an outp outn range ph1 ph1b
+ osa_core
