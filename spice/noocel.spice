* ----------------------------------------------------------------------------
* noocel.spice   Noocel channel, front end to SAR code
* ----------------------------------------------------------------------------

.subckt noocel vdd vss vr vrefp vrefn ibias clk rst_n start range cm_en tx ap an
+ done code7 code6 code5 code4 code3 code2 code1 code0
+ cm_code7 cm_code6 cm_code5 cm_code4 cm_code3 cm_code2 cm_code1 cm_code0
+ status2 status1 status0

* front end
xcore vdd vss vr ibias tx ap an outp outn range_q
+ ph1 ph1b ph2 ph2b ph3 ph3b xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b
+ blank blankb
+ osa_core

* clock generator
xclock vdd vss clk en_rst en_osa en_sample en_sar
+ ph1 ph1b ph2 ph2b ph3 ph3b xon xonb tx_drv rst rstb sample sampleb cmp_clk
+ cph1 cph1b cph2 cph2b blank blankb
+ clockgen

* common-mode channel
* It meets the core at its pins, so the drawn core stays as it is.
xcm vdd vss ibias cm_en cm_en_q ap an outcp outcn ph2 ph2b ph3 ph3b xon xonb rst rstb
+ cph1 cph1b cph2 cph2b
+ cm_channel

* sampling gate select
* OUTCP takes the positive top plate, so the common-mode code rises with
* OUTCP - OUTCN.
xselect vdd vss sample sampleb en_cm outcp outcn topp topn
+ sample_diff sample_diffb
+ sample_select

* CDAC and comparator
* The stage inverts, so the CDAC's positive input takes OUTN.
xdac vdd vss outn outp topp topn sample_diff sample_diffb
+ swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ vrefp vrefn
+ cdac
xcomp vdd vss topp topn cmp_clk comp compb comparator

* SAR logic
xsar vdd vss clk rst_n start range cm_en comp
+ en_rst en_osa en_sample en_sar en_cm range_q cm_en_q
+ swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ code7 code6 code5 code4 code3 code2 code1 code0 done
+ cm_code7 cm_code6 cm_code5 cm_code4 cm_code3 cm_code2 cm_code1 cm_code0
+ status2 status1 status0
+ sar_digital

* wire estimates
cwire_outp  outp  vss 15f
cwire_outn  outn  vss 15f
cwire_topp  topp  vss 5f
cwire_topn  topn  vss 5f
cwire_outcp outcp vss 15f
cwire_outcn outcn vss 15f

.ends noocel
