* ----------------------------------------------------------------------------
* cells.spice   Common-mode network with its return unit alone
* ----------------------------------------------------------------------------
.subckt cm_network vdd vss sp rp
XCXP1 sp rp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
.ends
