* ----------------------------------------------------------------------------
* frontend.inc   Front end and clock generator without the SAR logic
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and references
* ============================================================================
vvdd   vdd       0  pwl(0 0 2u {vdd})
vvr    vr_src    0  0.9
rvr    vr_src    vr  50
vvrefp vrefp_src 0  0.9
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0  0
rvrefn vrefn_src vrefn 50
iibias vdd ibias pwl(0 0 2u 5u)

* ============================================================================
* Clock and enables
* ============================================================================
* The enables follow the SAR logic of a conversion started at the CLK edge
* of 17.5 us, as in the channel bench: reset until 22.5 us, osa_steps OSA
* cycles (32 in a conversion), en_sample in reset and in the last OSA cycle,
* and the SAR after it. Each enable moves 5 ns after its CLK edge starts and
* takes 3 ns, as the logic's bridges do.
.param osa_end = {22.505u + 5u * osa_steps}
vclk    clk_src  0  pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
rclk    clk_src  clk  50
venr    enr_src  0  pwl(0 0 2u {vdd} 22.505u {vdd} 22.508u 0)
renr    enr_src  en_rst     50
veno    eno_src  0  pwl(0 0 22.505u 0 22.508u {vdd} {osa_end} {vdd} {osa_end + 3n} 0)
reno    eno_src  en_osa     50
vens    ens_src  0  pwl(0 0 2u {vdd} 22.505u {vdd} 22.508u 0 {osa_end - 5u} 0 {osa_end - 4.997u} {vdd}
+                        {osa_end} {vdd} {osa_end + 3n} 0)
rens    ens_src  en_sample  50
vena    ena_src  0  pwl(0 0 {osa_end} 0 {osa_end + 3n} {vdd})
rena    ena_src  en_sar     50
vrange  rng_src  0  0
rrange  rng_src  range  50

xclock vdd 0 clk en_rst en_osa en_sample en_sar
+ ph1 ph1b ph2 ph2b ph3 ph3b xon xonb tx_drv rst rstb sample sampleb cmp_clk
+ cph1 cph1b cph2 cph2b blank blankb
+ clockgen

* ============================================================================
* Sensing cell, core and its next stages
* ============================================================================
xcell  tx ap an sense_cell cplate1={c1val} cplate2={c2val} cpar={cpval} rtrace={rtval}

xcore vdd 0 vr ibias tx ap an outp outn range
+ ph1 ph1b ph2 ph2b ph3 ph3b xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b
+ blank blankb
+ osa_core

* Sampling select with en_cm low, CDAC with its SAR register cleared, and
* the comparator
venc    enc_src  0  0
renc    enc_src  en_cm  50
xselect vdd 0 sample sampleb en_cm outcp_open outcn_open topp topn sample_diff sample_diffb
+ sample_select
xdac vdd 0 outn outp topp topn sample_diff sample_diffb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vrefp vrefn
+ cdac
xcomp vdd 0 topp topn cmp_clk comp compb comparator
ccomp  comp   0  20f
ccompb compb  0  20f

* wire estimates of the channel
cwire_outp  outp  0  15f
cwire_outn  outn  0  15f
cwire_topp  topp  0  5f
cwire_topn  topn  0  5f

* ============================================================================
* C_D replica
* ============================================================================
* One unit of C_D, ramped by 1 V in 1 us, so its current in uA reads as its
* capacitance in pF.
xcdrep crep 0 sky130_fd_pr__cap_mim_m3_1 w={cd_unit_w} l={cd_unit_l}
vcdrep crep 0 pwl(0 0 4u 0 5u 1)

* The linear solver is ngspice's own sparse one: with KLU, latches of the
* clock generator flipped at the default step control (frontend.py).
