* ----------------------------------------------------------------------------
* sar_digital.spice   SAR logic co-simulation with bridges and buffers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
.subckt sar_buffer vdd vss in out
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0
.ends sar_buffer

* ----------------------------------------------------------------------------
* Logic input load
* ----------------------------------------------------------------------------
* One minimum inverter stands for the D input of a sky130_fd_sc_hd flip-flop
* (about 2 fF).
.subckt logic_input vdd vss in
XMN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
.ends logic_input

* ----------------------------------------------------------------------------
* Co-simulated logic
* ----------------------------------------------------------------------------
.subckt sar_digital vdd vss clk rst_n start range cm_en comp
+ en_rst en_osa en_sample en_sar en_cm range_q cm_en_q
+ swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ code7 code6 code5 code4 code3 code2 code1 code0 done
+ cm_code7 cm_code6 cm_code5 cm_code4 cm_code3 cm_code2 cm_code1 cm_code0
+ status2 status1 status0
+ vlevel={vdd}

* comparator load
* The decision fans out to the code register and the switch register, two
* flip-flop inputs and their wire.
xload_comp1 vdd vss comp logic_input
xload_comp2 vdd vss comp logic_input
cwire_comp  comp vss 5f

* input bridges
* Both thresholds sit at VDD/2. A gap between them would pass 0 -> x -> 1 on
* clk, which Verilog counts as two rising edges.
.model sar_in adc_bridge in_low={vlevel/2} in_high={vlevel/2}
abridge_in [clk rst_n start range cm_en comp] [d_clk d_rst_n d_start d_range d_cm_en d_comp] sar_in

* logic
.model sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]
alogic [d_clk d_rst_n d_start d_range d_cm_en d_comp]
+ [q_en_rst q_en_osa q_en_sample q_en_sar q_en_cm q_range_q q_cm_en_q q_swp6 q_swp5 q_swp4 q_swp3 q_swp2 q_swp1
+  q_swp0 q_swn6 q_swn5 q_swn4 q_swn3 q_swn2 q_swn1 q_swn0 q_code7 q_code6 q_code5 q_code4 q_code3 q_code2
+  q_code1 q_code0 q_done q_cm_code7 q_cm_code6 q_cm_code5 q_cm_code4 q_cm_code3 q_cm_code2 q_cm_code1
+  q_cm_code0 q_status2 q_status1 q_status0] sar_vvp

* output bridges
* Levels follow vlevel, so an unknown output shows up at mid-rail.
.model sar_out dac_bridge out_low=0 out_high={vlevel} out_undef={vlevel/2} t_rise=3n t_fall=3n
abridge_out [q_en_rst q_en_osa q_en_sample q_en_sar q_en_cm q_range_q q_cm_en_q q_swp6 q_swp5 q_swp4 q_swp3
+  q_swp2 q_swp1 q_swp0 q_swn6 q_swn5 q_swn4 q_swn3 q_swn2 q_swn1 q_swn0 q_code7 q_code6 q_code5 q_code4
+  q_code3 q_code2 q_code1 q_code0 q_done q_cm_code7 q_cm_code6 q_cm_code5 q_cm_code4 q_cm_code3 q_cm_code2
+  q_cm_code1 q_cm_code0 q_status2 q_status1 q_status0]
+ [a_en_rst a_en_osa a_en_sample a_en_sar a_en_cm a_range_q a_cm_en_q a_swp6 a_swp5 a_swp4 a_swp3 a_swp2 a_swp1
+  a_swp0 a_swn6 a_swn5 a_swn4 a_swn3 a_swn2 a_swn1 a_swn0 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2
+  a_code1 a_code0 a_done a_cm_code7 a_cm_code6 a_cm_code5 a_cm_code4 a_cm_code3 a_cm_code2 a_cm_code1
+  a_cm_code0 a_status2 a_status1 a_status0] sar_out

* buffers
xbuf_en_rst     vdd vss a_en_rst     en_rst     sar_buffer
xbuf_en_osa     vdd vss a_en_osa     en_osa     sar_buffer
xbuf_en_sample  vdd vss a_en_sample  en_sample  sar_buffer
xbuf_en_sar     vdd vss a_en_sar     en_sar     sar_buffer
xbuf_en_cm      vdd vss a_en_cm      en_cm      sar_buffer
xbuf_range_q    vdd vss a_range_q    range_q    sar_buffer
xbuf_cm_en_q    vdd vss a_cm_en_q    cm_en_q    sar_buffer
xbuf_swp6       vdd vss a_swp6       swp6       sar_buffer
xbuf_swp5       vdd vss a_swp5       swp5       sar_buffer
xbuf_swp4       vdd vss a_swp4       swp4       sar_buffer
xbuf_swp3       vdd vss a_swp3       swp3       sar_buffer
xbuf_swp2       vdd vss a_swp2       swp2       sar_buffer
xbuf_swp1       vdd vss a_swp1       swp1       sar_buffer
xbuf_swp0       vdd vss a_swp0       swp0       sar_buffer
xbuf_swn6       vdd vss a_swn6       swn6       sar_buffer
xbuf_swn5       vdd vss a_swn5       swn5       sar_buffer
xbuf_swn4       vdd vss a_swn4       swn4       sar_buffer
xbuf_swn3       vdd vss a_swn3       swn3       sar_buffer
xbuf_swn2       vdd vss a_swn2       swn2       sar_buffer
xbuf_swn1       vdd vss a_swn1       swn1       sar_buffer
xbuf_swn0       vdd vss a_swn0       swn0       sar_buffer
xbuf_code7      vdd vss a_code7      code7      sar_buffer
xbuf_code6      vdd vss a_code6      code6      sar_buffer
xbuf_code5      vdd vss a_code5      code5      sar_buffer
xbuf_code4      vdd vss a_code4      code4      sar_buffer
xbuf_code3      vdd vss a_code3      code3      sar_buffer
xbuf_code2      vdd vss a_code2      code2      sar_buffer
xbuf_code1      vdd vss a_code1      code1      sar_buffer
xbuf_code0      vdd vss a_code0      code0      sar_buffer
xbuf_done       vdd vss a_done       done       sar_buffer
xbuf_cm_code7   vdd vss a_cm_code7   cm_code7   sar_buffer
xbuf_cm_code6   vdd vss a_cm_code6   cm_code6   sar_buffer
xbuf_cm_code5   vdd vss a_cm_code5   cm_code5   sar_buffer
xbuf_cm_code4   vdd vss a_cm_code4   cm_code4   sar_buffer
xbuf_cm_code3   vdd vss a_cm_code3   cm_code3   sar_buffer
xbuf_cm_code2   vdd vss a_cm_code2   cm_code2   sar_buffer
xbuf_cm_code1   vdd vss a_cm_code1   cm_code1   sar_buffer
xbuf_cm_code0   vdd vss a_cm_code0   cm_code0   sar_buffer
xbuf_status2    vdd vss a_status2    status2    sar_buffer
xbuf_status1    vdd vss a_status1    status1    sar_buffer
xbuf_status0    vdd vss a_status0    status0    sar_buffer
.ends sar_digital
