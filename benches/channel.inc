* ----------------------------------------------------------------------------
* channel.inc   Bench sources, sensing cell and loads of the channel
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and references
* ============================================================================
vvdd   vdd     0  pwl(0 0 2u {vdd})
vvr    vr_src  0  0.9
rvr    vr_src  vr  50
vvrefp vrefp_src 0 0.9
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 0
rvrefn vrefn_src vrefn 50
iibias vdd ibias pwl(0 0 2u 5u)

* ============================================================================
* Clock and controls
* ============================================================================
* The first rising edge of CLK comes at 2.5 us. RST_N releases the logic
* after the supply ramp, and START, held for three clock periods, starts the
* conversion at the CLK edge of 17.5 us.
vclk   clk_src   0  pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
rclk   clk_src   clk  50
vrstn  rstn_src  0  pwl(0 0 2.2u 0 2.205u {vdd})
rrstn  rstn_src  rst_n  50
vstart start_src 0  pwl(0 0 8u 0 8.005u {vdd} 23u {vdd} 23.005u 0)
rstart start_src start  50
vrange range_src 0  {range_level*vdd}
rrange range_src range  50
* CM_EN follows the supply ramp when cm_level = 1, so the common-mode
* channel has started before START; with cm_level = 0 a conversion takes
* 42 cycles without the common-mode pass.
vcmen  cmen_src  0  pwl(0 0 2u {cm_level*vdd})
rcmen  cmen_src  cm_en  50

* ============================================================================
* Sensing cell
* ============================================================================
xcell  tx ap an sense_cell cplate1={c1val} cplate2={c2val} cpar={cpval}

* ============================================================================
* Channel and its loads
* ============================================================================
xdut vdd 0 vr vrefp vrefn ibias clk rst_n start range cm_en tx ap an
+ done code7 code6 code5 code4 code3 code2 code1 code0
+ cm_code7 cm_code6 cm_code5 cm_code4 cm_code3 cm_code2 cm_code1 cm_code0
+ status2 status1 status0
+ noocel
cdone    done      0  50f
ccode7   code7     0  50f
ccode6   code6     0  50f
ccode5   code5     0  50f
ccode4   code4     0  50f
ccode3   code3     0  50f
ccode2   code2     0  50f
ccode1   code1     0  50f
ccode0   code0     0  50f
ccmcode7 cm_code7  0  50f
ccmcode6 cm_code6  0  50f
ccmcode5 cm_code5  0  50f
ccmcode4 cm_code4  0  50f
ccmcode3 cm_code3  0  50f
ccmcode2 cm_code2  0  50f
ccmcode1 cm_code1  0  50f
ccmcode0 cm_code0  0  50f
cstatus2 status2   0  50f
cstatus1 status1   0  50f
cstatus0 status0   0  50f

* ============================================================================
* C_D replica
* ============================================================================
* One unit of C_D, ramped by 1 V in 1 us, so its current in uA reads as its
* capacitance in pF.
xcdrep crep 0 sky130_fd_pr__cap_mim_m3_1 w={cd_unit_w} l={cd_unit_l}
vcdrep crep 0 pwl(0 0 4u 0 5u 1)

* ============================================================================
* C_CM replica
* ============================================================================
* One 250 fF unit of the common-mode return, ramped in the same way. C_CM is
* two of them.
xccrep ccrep 0 sky130_fd_pr__cap_mim_m3_1 w={cm_unit_w} l={cm_unit_l}
vccrep ccrep 0 pwl(0 0 4u 0 5u 1)

* ============================================================================
* Supply charge
* ============================================================================
* The supply current is integrated on a capacitor, so the charge comes from
* the simulator's own integration; an average of the sampled current counts
* every edge spike over the whole of its neighbouring steps.
fqvdd  0     qvdd  vvdd  1
cqvdd  qvdd  0     1n
* 1 TOhm gives the node a DC path and a time constant of 1000 s; the
* picoamperes that leak from VREFP into the unpowered VDD before the ramp
* leave it at tens of volts, and the power is read as a difference.
rqvdd  qvdd  0     1e12

* ============================================================================
* Simulator
* ============================================================================
* XSPICE drops trtol to 1 whenever a co-simulated block is present, which
* triples the run time of a conversion; each deck sets xtrtol back to the
* analog default in its control block.
.options klu

* The plain trapezoidal rule moved SAR decisions by 2 to 3 mV, either way
* (design note 3.22). xmu = 0.4 damps it, at about a quarter more CPU time.
.options xmu=0.4
