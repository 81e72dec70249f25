Noocel clockgen bench: phase guards, xon lag, SAR glitches and power
* ----------------------------------------------------------------------------
* clockgen.sp   Phase guards of the clock generator over one sequence
* ----------------------------------------------------------------------------

* ============================================================================
* Supply, clock and enables
* ============================================================================
* Cycle k starts at 7.5 us + k * 5 us: reset, three OSA cycles (the last
* with en_sample), two SAR cycles and reset. The logic also raises
* en_sample in reset, so that the CDAC tracks the outputs there. An enable
* changes 5 ns after its CLK edge starts and takes 2 ns.
vsup    vdd       0  pwl(0 0 1u {vdd})
vclk    clk_src   0  pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
rclk    clk_src   clk        50

vrst    rst_src   0  pwl(0 0 1u {vdd} 12.505u {vdd} 12.507u 0 37.505u 0 37.507u {vdd})
rrst    rst_src   en_rst     50
vosa    osa_src   0  pwl(0 0 12.505u 0 12.507u {vdd} 27.505u {vdd} 27.507u 0)
rosa    osa_src   en_osa     50
vsmp    smp_src   0  pwl(0 0 1u {vdd} 12.505u {vdd} 12.507u 0 22.505u 0 22.507u {vdd} 27.505u {vdd} 27.507u 0 37.505u 0 37.507u {vdd})
rsmp    smp_src   en_sample  50
vsar    sar_src   0  pwl(0 0 27.505u 0 27.507u {vdd} 37.505u {vdd} 37.507u 0)
rsar    sar_src   en_sar     50

* ============================================================================
* Clock generator and its next stages
* ============================================================================
* The phases drive the gates of the blocks that take them in the channel:
* the OSA core, the common-mode channel with CM_EN high, the sampling
* select in front of the CDAC and the comparator's clock. The core sits in
* a bench cell of CP = 100 pF with VR and its bias, the CDAC holds its code
* at zero with en_cm low, and each output carries its own wire estimate.
* The next stages take their own supply, so power_uw and idle_na stay the
* generator's.
.include loads.inc
.include ../spice/cm_channel.spice

xdut vdd 0 clk en_rst en_osa en_sample en_sar ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb tx_drv rst rstb sample sampleb cmp_clk cph1 cph1b cph2 cph2b
+ blank blankb clockgen

vload   vddl      0          pwl(0 0 1u {vdd})
iib     0         ibias      pwl(0 0 1u 5u)
vvr     vr_src    0          0.9
rvr     vr_src    vr         50
vrefp   refp_src  0          0.9
rrefp   refp_src  vrefp      50
vrefn   refn_src  0          0
rrefn   refn_src  vrefn      50
vlo     lo        0          0

xcell   tx ap an sense_cell cpar=100p
xcore   vddl 0 vr ibias tx ap an outp outn lo ph1 ph1b ph2 ph2b ph3 ph3b
+ xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b blank blankb osa_core
xcm     vddl 0 ibias vddl vddl ap an outcp outcn ph2 ph2b ph3 ph3b xon xonb rst rstb
+ cph1 cph1b cph2 cph2b cm_channel
xselect vddl 0 sample sampleb lo outcp outcn topp topn sample_diff sample_diffb
+ sample_select
xdac    vddl 0 outn outp topp topn sample_diff sample_diffb lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo vrefp vrefn cdac
xcomp   vddl 0 topp topn cmp_clk comp compb comparator
ccomp   comp      0          5f
ccompb  compb     0          5f

* wire estimates, about 200 um of metal to each side of the core
cw_ph1      ph1      0  20f
cw_ph1b     ph1b     0  20f
cw_ph2      ph2      0  20f
cw_ph2b     ph2b     0  20f
cw_ph3      ph3      0  20f
cw_ph3b     ph3b     0  20f
cw_rst      rst      0  20f
cw_rstb     rstb     0  20f
cw_xon      xon      0  20f
cw_xonb     xonb     0  20f
cw_tx       tx_drv   0  10f
cw_cph1     cph1     0  10f
cw_cph1b    cph1b    0  10f
cw_cph2     cph2     0  10f
cw_cph2b    cph2b    0  10f
cw_sample   sample   0  40f
cw_sampleb  sampleb  0  40f
cw_diff     sample_diff   0  20f
cw_diffb    sample_diffb  0  20f
cw_cmp      cmp_clk  0  20f
cw_blank    blank    0  30f
cw_blankb   blankb   0  30f

.save v(vdd) v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph3) v(ph3b) v(xon) v(xonb)
+ v(tx_drv) v(rst) v(rstb) v(sample) v(sampleb) v(cmp_clk) v(cph1) v(cph1b)
+ v(cph2) v(cph2b) v(blank) v(blankb) i(vsup)

* Sub-ns edges inside a 2 ns step otherwise blur the order of ph3 and xon.
.options trtol=1
.tran 1n 42.5u 0 2n

.control
set num_threads=1
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2

* ----------------------------------------------------------------------------
* Edges of the OSA cycles
* ----------------------------------------------------------------------------
* Each edge is the first crossing after its own CLK edge, so every window
* starts inside the run whatever the corner. osa keeps the smallest of each
* guard over the cycles, in the order of the compose below. Every composed
* value is bracketed, because the control language reads a list such as
* 20 -5 as one subtraction and would hide a negative guard.
let osa = vector(13) * 0 + 1
foreach k 1 2 3
  let tr = 7.5u + $k * 5u
  let tf = tr + 2.5u
  meas tran t_clk_r  when v(clk)=$&vh rise=1 td=$&tr
  meas tran t_ph3_f  when v(ph3)=$&vh fall=1 td=$&tr
  meas tran t_ph1_f  when v(ph1)=$&vh fall=1 td=$&tr
  meas tran t_ph2_r  when v(ph2)=$&vh rise=1 td=$&tr
  meas tran t_tx_r   when v(tx_drv)=$&vh rise=1 td=$&tr
  meas tran t_xon_f  when v(xon)=$&vh fall=1 td=$&tr
  meas tran t_bl_r   when v(blank)=$&vh rise=1 td=$&tr
  meas tran t_bl_f   when v(blank)=$&vh fall=1 td=$&tr
  meas tran t_ph2_f  when v(ph2)=$&vh fall=1 td=$&tf
  meas tran t_ph1_r  when v(ph1)=$&vh rise=1 td=$&tf
  meas tran t_ph3_r  when v(ph3)=$&vh rise=1 td=$&tf
  meas tran t_tx_f   when v(tx_drv)=$&vh fall=1 td=$&tf
  meas tran t_xon_r  when v(xon)=$&vh rise=1 td=$&tf
  let g0 = t_ph1_f - t_ph3_f
  let g1 = t_ph2_r - t_ph1_f
  let g2 = t_tx_r - t_ph2_r
  let g3 = t_ph2_f - t_tx_r
  let g4 = t_ph1_r - t_ph2_f
  let g5 = t_ph3_r - t_ph1_r
  let g6 = t_tx_f - t_ph3_r
  let g7 = t_ph2_r - t_clk_r
  let g8 = t_xon_r - t_ph3_r
  let g9 = t_bl_r - t_ph1_f
  let g10 = t_tx_r - t_bl_r
  let g11 = t_ph2_f - t_bl_f
  let g12 = t_bl_f - t_xon_f
  compose cycle values ($&g0) ($&g1) ($&g2) ($&g3) ($&g4) ($&g5) ($&g6) ($&g7) ($&g8) ($&g9) ($&g10)
+ ($&g11) ($&g12)
  let osa = osa - (osa - cycle) * (cycle lt osa)
  let xon_lag_ns = (t_xon_f - t_tx_r) / 1n
  print xon_lag_ns
end

* ----------------------------------------------------------------------------
* Reset against ph2, sample and comparator clock against CLK
* ----------------------------------------------------------------------------
meas tran t_rst_f    when v(rst)=$&vh fall=1 td=12.5u
meas tran t_ph2_r1   when v(ph2)=$&vh rise=1 td=12.5u
meas tran t_ph3_r3   when v(ph3)=$&vh rise=1 td=25u
meas tran t_sample_r when v(sample)=$&vh rise=1 td=25u
meas tran t_clk_r4   when v(clk)=$&vh rise=1 td=27.5u
meas tran t_sample_f when v(sample)=$&vh fall=1 td=27.5u
meas tran t_clk_f4   when v(clk)=$&vh fall=1 td=27.5u
meas tran t_cmp_r    when v(cmp_clk)=$&vh rise=1 td=27.5u
meas tran t_clk_r5   when v(clk)=$&vh rise=1 td=32.5u
meas tran t_cmp_f    when v(cmp_clk)=$&vh fall=1 td=32.5u
let rst_to_ph2_ns    = (t_ph2_r1 - t_rst_f) / 1n
let ph3_to_sample_ns = (t_sample_r - t_ph3_r3) / 1n
let sample_fall_ns   = (t_sample_f - t_clk_r4) / 1n
let cmp_rise_ns      = (t_cmp_r - t_clk_f4) / 1n
let cmp_fall_ns      = (t_cmp_f - t_clk_r5) / 1n

* ----------------------------------------------------------------------------
* CMFB phases in every cycle
* ----------------------------------------------------------------------------
let cmfb = vector(2) * 0 + 1
foreach k 0 1 2 3 4 5 6
  let tr = 7.5u + $k * 5u
  let tf = tr + 2.5u
  meas tran t_cph1_f when v(cph1)=$&vh fall=1 td=$&tr
  meas tran t_cph2_r when v(cph2)=$&vh rise=1 td=$&tr
  meas tran t_cph2_f when v(cph2)=$&vh fall=1 td=$&tf
  meas tran t_cph1_r when v(cph1)=$&vh rise=1 td=$&tf
  let g0 = t_cph2_r - t_cph1_f
  let g1 = t_cph1_r - t_cph2_f
  compose cycle values ($&g0) ($&g1)
  let cmfb = cmfb - (cmfb - cycle) * (cycle lt cmfb)
end

* ----------------------------------------------------------------------------
* Guards of the phase table
* ----------------------------------------------------------------------------
let ph3_to_ph1_ns    = osa[0] / 1n
let ph1_to_ph2_ns    = osa[1] / 1n
let ph2_to_tx_ns     = osa[2] / 1n
let tx_to_ph2_end_ns = osa[3] / 1n
let ph2_to_ph1_ns    = osa[4] / 1n
let ph1_to_ph3_ns    = osa[5] / 1n
let ph3_to_tx_ns     = osa[6] / 1n
let ph2_delay_ns     = osa[7] / 1n
let xon_after_ph3_ns = osa[8] / 1n
let ph1_to_blank_ns  = osa[9] / 1n
let blank_to_tx_ns   = osa[10] / 1n
let blank_to_ph2_end_ns = osa[11] / 1n
let blank_after_xon_ns  = osa[12] / 1n
let cph1_to_cph2_ns  = cmfb[0] / 1n
let cph2_to_cph1_ns  = cmfb[1] / 1n
compose guards values ($&ph3_to_ph1_ns) ($&ph1_to_ph2_ns) ($&ph2_to_tx_ns) ($&tx_to_ph2_end_ns)
+ ($&ph2_to_ph1_ns) ($&ph1_to_ph3_ns) ($&ph3_to_tx_ns) ($&rst_to_ph2_ns) ($&ph3_to_sample_ns)
+ ($&cph1_to_cph2_ns) ($&cph2_to_cph1_ns) ($&ph1_to_blank_ns) ($&blank_to_tx_ns)
+ ($&blank_to_ph2_end_ns)
let guard_min_ns = vecmin(guards)

* ----------------------------------------------------------------------------
* Glitches at the mode changes
* ----------------------------------------------------------------------------
* Edges are counted as crossings of half the supply between samples, so a
* pulse that reaches half the supply anywhere after the ramp is counted.
let last = length(time) - 1
let at = time[1, $&last]
let high = v(ph2) gt vh
let rising = (high[1, $&last] gt high[0, $&last - 1]) * (at ge 27.5u) * (at le 37.5u)
let ph2_pulses_sar = nint(mean(rising) * last)

let extra_edges = 0
foreach s ph1 ph1b ph2 ph2b ph3 ph3b tx_drv xon xonb blank blankb
  let high = v($s) gt vh
  let moves = (high[1, $&last] ne high[0, $&last - 1]) * (at ge 6u)
  let extra_edges = extra_edges + abs(nint(mean(moves) * last) - 6)
end
foreach s rst rstb
  let high = v($s) gt vh
  let moves = (high[1, $&last] ne high[0, $&last - 1]) * (at ge 6u)
  let extra_edges = extra_edges + abs(nint(mean(moves) * last) - 2)
end
* sample also runs in the low halves of the reset cycles, falling at 7.5 and
* 12.5 us and rising at 10 and 40 us
foreach s sample sampleb
  let high = v($s) gt vh
  let moves = (high[1, $&last] ne high[0, $&last - 1]) * (at ge 6u)
  let extra_edges = extra_edges + abs(nint(mean(moves) * last) - 6)
end
* cmp_clk also pulses in the reset cycles, falling at 7.5 and 12.5 us and rising at 40 us
let high = v(cmp_clk) gt vh
let moves = (high[1, $&last] ne high[0, $&last - 1]) * (at ge 6u)
let extra_edges = extra_edges + abs(nint(mean(moves) * last) - 8)
foreach s cph1 cph1b cph2 cph2b
  let high = v($s) gt vh
  let moves = (high[1, $&last] ne high[0, $&last - 1]) * (at ge 6u)
  let extra_edges = extra_edges + abs(nint(mean(moves) * last) - 14)
end

meas tran ph2_peak max v(ph2) from=27.5u to=42.5u
meas tran ph1_low min v(ph1) from=27.45u to=27.8u
meas tran ph3_low min v(ph3) from=27.45u to=27.8u
meas tran xon_low min v(xon) from=27.45u to=27.8u
let ph2_peak_sar_mv = ph2_peak / 1m
compose lows values ($&ph1_low) ($&ph3_low) ($&xon_low)
let phase_dip_mv = (2 * vh - vecmin(lows)) / 1m

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
meas tran i_run  avg i(vsup) from=7.5u to=42.5u
meas tran i_idle avg i(vsup) from=38.5u to=39.9u
let power_uw = -i_run * 2 * vh / 1u
let idle_na  = -i_idle / 1n

print ph3_to_ph1_ns ph1_to_ph2_ns ph2_to_tx_ns tx_to_ph2_end_ns ph2_to_ph1_ns
print ph1_to_ph3_ns ph3_to_tx_ns rst_to_ph2_ns ph3_to_sample_ns cph1_to_cph2_ns
print cph2_to_cph1_ns guard_min_ns ph2_delay_ns xon_after_ph3_ns sample_fall_ns
print cmp_rise_ns cmp_fall_ns ph1_to_blank_ns blank_to_tx_ns blank_to_ph2_end_ns
print blank_after_xon_ns
print ph2_pulses_sar extra_edges ph2_peak_sar_mv phase_dip_mv power_uw idle_na
.endc
.end
