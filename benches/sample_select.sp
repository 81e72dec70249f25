Noocel sample_select bench: both sampling gate pairs onto the CDAC top plates
* ----------------------------------------------------------------------------
* sample_select.sp   Differential and common-mode sampling through one CDAC
* ----------------------------------------------------------------------------

* ============================================================================
* Supply, clock and enables
* ============================================================================
* Cycle k starts at 7.5 us + k * 5 us: reset, one OSA cycle, a sample cycle
* like cycle 32, two SAR cycles, a sample cycle like cycle 41 with en_cm
* high, a SAR cycle with en_cm high, and reset. Each enable moves 5 ns after
* its CLK edge starts and takes 3 ns, as the logic's bridges do.
vsup    vdd       0  pwl(0 0 1u {vdd})
vclk    clk_src   0  pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
rclk    clk_src   clk        50

vrst    rst_src   0  pwl(0 0 1u {vdd} 12.505u {vdd} 12.508u 0 42.505u 0 42.508u {vdd})
rrst    rst_src   en_rst     50
vosa    osa_src   0  pwl(0 0 12.505u 0 12.508u {vdd} 22.505u {vdd} 22.508u 0
+                        32.505u 0 32.508u {vdd} 37.505u {vdd} 37.508u 0)
rosa    osa_src   en_osa     50
vsmp    smp_src   0  pwl(0 0 1u {vdd} 12.505u {vdd} 12.508u 0 17.505u 0 17.508u {vdd}
+                        22.505u {vdd} 22.508u 0 32.505u 0 32.508u {vdd} 37.505u {vdd}
+                        37.508u 0 42.505u 0 42.508u {vdd})
rsmp    smp_src   en_sample  50
vsar    sar_src   0  pwl(0 0 22.505u 0 22.508u {vdd} 32.505u {vdd} 32.508u 0
+                        37.505u 0 37.508u {vdd} 42.505u {vdd} 42.508u 0)
rsar    sar_src   en_sar     50
vcm     cm_src    0  pwl(0 0 32.505u 0 32.508u {vdd} 42.505u {vdd} 42.508u 0)
rcm     cm_src    en_cm      50

* ============================================================================
* Held outputs and references
* ============================================================================
* Differential outputs 0.2 V either side of VCM, common-mode outputs at the
* ends of their 0.45 V swing, each behind 50 Ohm and 2 pF as a held output.
vop     op_src    0  {vdd/2 - 0.2}
rop     op_src    outp   50
cop     outp      0      2p
von     on_src    0  {vdd/2 + 0.2}
ron     on_src    outn   50
con     outn      0      2p
vocp    ocp_src   0  {vdd/2 + 0.45}
rocp    ocp_src   outcp  50
cocp    outcp     0      2p
vocn    ocn_src   0  {vdd/2 - 0.45}
rocn    ocn_src   outcn  50
cocn    outcn     0      2p

vrefp   refp_src  0  0.9
rrefp   refp_src  vrefp  50
vrefn   refn_src  0  0
rrefn   refn_src  vrefn  50
vlo     lo        0  0

* ============================================================================
* Clock generator, select, CDAC and comparator
* ============================================================================
* The phases only carry wire loads here; the select, the CDAC and the
* comparator are connected as in the channel, with the CDAC code at zero.
xclock  vdd 0 clk en_rst en_osa en_sample en_sar ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb tx_drv rst rstb sample sampleb cmp_clk cph1 cph1b cph2 cph2b
+ blank blankb clockgen
xselect vdd 0 sample sampleb en_cm outcp outcn topp topn sample_diff sample_diffb
+ sample_select
xdac    vdd 0 outn outp topp topn sample_diff sample_diffb lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo vrefp vrefn cdac
xcomp   vdd 0 topp topn cmp_clk comp compb comparator
ccomp   comp      0  5f
ccompb  compb     0  5f

* wire estimates
cw_ph1      ph1           0  20f
cw_ph1b     ph1b          0  20f
cw_ph2      ph2           0  20f
cw_ph2b     ph2b          0  20f
cw_ph3      ph3           0  20f
cw_ph3b     ph3b          0  20f
cw_rst      rst           0  20f
cw_rstb     rstb          0  20f
cw_xon      xon           0  20f
cw_xonb     xonb          0  20f
cw_tx       tx_drv        0  10f
cw_cph1     cph1          0  10f
cw_cph1b    cph1b         0  10f
cw_cph2     cph2          0  10f
cw_cph2b    cph2b         0  10f
cw_blank    blank         0  30f
cw_blankb   blankb        0  30f
cw_cmp      cmp_clk       0  20f
cw_sample   sample        0  40f
cw_sampleb  sampleb       0  40f
cw_diff     sample_diff   0  20f
cw_diffb    sample_diffb  0  20f
cw_topp     topp          0  5f
cw_topn     topn          0  5f

.save v(vdd) v(clk) v(en_cm) v(sample) v(sampleb) v(sample_diff) v(sample_diffb)
+ v(xselect.sample_cm) v(xselect.sample_cmb) v(topp) v(topn) v(outp) v(outn)
+ v(outcp) v(outcn)

* Sub-ns edges inside a 2 ns step otherwise blur the gate delays.
.options trtol=1
.tran 1n 47.4u 0 2n

.control
set num_threads=1
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2

* ----------------------------------------------------------------------------
* Top plates after each sample
* ----------------------------------------------------------------------------
* Read after sample has fallen and before the comparator's first decision.
meas tran topp_diff   find v(topp)  at=24.9u
meas tran topn_diff   find v(topn)  at=24.9u
meas tran vinp_diff   find v(outn)  at=24.9u
meas tran vinn_diff   find v(outp)  at=24.9u
meas tran topp_cm     find v(topp)  at=39.9u
meas tran topn_cm     find v(topn)  at=39.9u
meas tran vinp_cm     find v(outcp) at=39.9u
meas tran vinn_cm     find v(outcn) at=39.9u
let diff_topp_err_mv = (topp_diff - vinp_diff) / 1m
let diff_topn_err_mv = (topn_diff - vinn_diff) / 1m
let cm_topp_err_mv   = (topp_cm - vinp_cm) / 1m
let cm_topn_err_mv   = (topn_cm - vinn_cm) / 1m

* ----------------------------------------------------------------------------
* Added delay on the sampling edges
* ----------------------------------------------------------------------------
meas tran t_smp_f   when v(sample)=$&vh fall=1 td=22u
meas tran t_smpb_r  when v(sampleb)=$&vh rise=1 td=22u
meas tran t_diff_f  when v(sample_diff)=$&vh fall=1 td=22u
meas tran t_diffb_r when v(sample_diffb)=$&vh rise=1 td=22u
meas tran t_smp_r   when v(sample)=$&vh rise=1 td=19u
meas tran t_diff_r  when v(sample_diff)=$&vh rise=1 td=19u
meas tran t_smp_f41 when v(sample)=$&vh fall=1 td=37u
meas tran t_cm_f    when v(xselect.sample_cm)=$&vh fall=1 td=37u
meas tran t_cmb_r   when v(xselect.sample_cmb)=$&vh rise=1 td=37u
let diff_fall_delay_ns  = (t_diff_f - t_smp_f) / 1n
let diffb_rise_delay_ns = (t_diffb_r - t_smpb_r) / 1n
let diff_rise_delay_ns  = (t_diff_r - t_smp_r) / 1n
let cm_fall_delay_ns    = (t_cm_f - t_smp_f41) / 1n
let cmb_rise_delay_ns   = (t_cmb_r - t_smp_f41) / 1n
let fall_later = diff_fall_delay_ns gt diffb_rise_delay_ns
let added_delay_ns = fall_later * diff_fall_delay_ns + (1 - fall_later) * diffb_rise_delay_ns

* ----------------------------------------------------------------------------
* Gate edges inside and outside the en_cm window
* ----------------------------------------------------------------------------
* From 8 us the differential gates open at about 10, 20 and 45 us and close
* at 12.5 and 22.5 us; the common-mode gates open at 35 us and close at
* 37.5 us. An edge is a crossing of half the supply between samples, and the
* window of en_cm runs from its rise at 32.5 us to its fall at 42.5 us.
let last = length(time) - 1
let at = time[1, $&last]
let inside = (at ge 32.5u) * (at le 42.6u)
let outside = (at ge 8u) * (1 - inside)

let diff_edges_in_cm = 0
let diff_extra_edges = 0
foreach s sample_diff sample_diffb
  let high = v($s) gt vh
  let moves = high[1, $&last] ne high[0, $&last - 1]
  let diff_edges_in_cm = diff_edges_in_cm + nint(mean(moves * inside) * last)
  let diff_extra_edges = diff_extra_edges + abs(nint(mean(moves * outside) * last) - 5)
end

let cm_edges_outside = 0
let cm_extra_edges = 0
foreach s xselect.sample_cm xselect.sample_cmb
  let high = v($s) gt vh
  let moves = high[1, $&last] ne high[0, $&last - 1]
  let cm_edges_outside = cm_edges_outside + nint(mean(moves * outside) * last)
  let cm_extra_edges = cm_extra_edges + abs(nint(mean(moves * inside) * last) - 2)
end
let extra_edges = diff_edges_in_cm + diff_extra_edges + cm_edges_outside + cm_extra_edges

print topp_diff topn_diff topp_cm topn_cm
print diff_topp_err_mv diff_topn_err_mv cm_topp_err_mv cm_topn_err_mv
print diff_fall_delay_ns diffb_rise_delay_ns diff_rise_delay_ns cm_fall_delay_ns
print cmb_rise_delay_ns added_delay_ns
print diff_edges_in_cm diff_extra_edges cm_edges_outside cm_extra_edges extra_edges
.endc
.end
