clock generator test deck
xdut vdd 0 clk en_rst ph1 ph1b
+ clockgen
xcore vdd 0 vr ibias tx ap an outp outn lo ph1 ph1b osa_core
xcell tx ap an sense_cell cpar=100p
