* ----------------------------------------------------------------------------
* cm_attach.inc   Common-mode channel on the front end's pins
* ----------------------------------------------------------------------------

* ============================================================================
* Enable, latched enable and supply
* ============================================================================
* CM_EN follows the supply ramp when cm_level = 1. The logic latches it at
* START, the CLK edge of 17.5 us, and its bridge moves 5 ns later in 3 ns.
vcmen  cmen_src 0  pwl(0 0 2u {cm_level*vdd})
rcmen  cmen_src cm_en    50
vcmq   cmq_src  0  pwl(0 0 17.505u 0 17.508u {cm_level*vdd})
rcmq   cmq_src  cm_en_q  50

* The channel's supply runs through its own meter.
vcmdd  vdd vdd_cm 0

xcm vdd_cm 0 ibias cm_en cm_en_q ap an outcp outcn ph2 ph2b ph3 ph3b xon xonb rst rstb
+ cph1 cph1b cph2 cph2b
+ cm_channel

* ============================================================================
* Loads of the common-mode outputs
* ============================================================================
* second pair of top-plate sampling gates, open in the OSA steps
xcmtop outcp outcn vdd topplates_open
cwire_outcp  outcp  0  15f
cwire_outcn  outcn  0  15f

* ============================================================================
* C_CM replica
* ============================================================================
* One 250 fF unit, ramped by 1 V in 1 us: its current in uA reads as its
* capacitance in pF. C_CM is two of them.
xccrep ccrep 0 sky130_fd_pr__cap_mim_m3_1 w={cm_unit_w} l={cm_unit_l}
vccrep ccrep 0 pwl(0 0 4u 0 5u 1)
