.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings of the channel plan
.. ----------------------------------------------------------------------------

=====================
Noocel design review
=====================

1. Findings
===========

The channel plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and
with a behavioural model of the step equations, and reported faults that they
could show. A second review of the plan added the cases R1 to R4. Each finding
below gives the failing case, its severity, the fix now in the design, and the
bench, row or run that covers it. "Open" means that the covering run does not
exist yet, and the item is then listed in ``signoff/pending``.

1.1 First review
----------------

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - C_D reset to VCM in every ph3 makes each ph2 start by drawing
       C_D x V_OD from the output. At CP = 100 pF the slow ph2 loop gives
       back a quarter of it per step, so the gain settles near -15 %.
     - Serious
     - C_D stays connected. A replica C_X, driven from the opposite output
       in ph1 and from VCM in ph2, returns the charge.
     - ``convert.gain_error_pct`` at every corner; a run with C_X 1 % off
       in the design notes.
   * - DR2
     - The stage inverts. BP on the wrong OTA input makes every loop
       positive, and a CDAC fed the wrong way reads 99 for an ideal 156.
     - Serious
     - BP drives the OTA's inn and BN its inp. The CDAC takes vinp from
       OUTN. Positive dC gives codes above 128.
     - ``convert.code_error_lsb`` at +40 and -40 fF, which fails on a
       wrong sign.
   * - DR3
     - TX taken as ph3b rises again in ph1 while AP floats, and the
       excitation charge is lost through C_OSA and C_H.
     - Serious
     - clockgen has its own output tx_drv, rising inside ph2 and falling
       inside ph3.
     - ``convert`` codes; ``clockgen.guard_min_ns``.
   * - DR4
     - An SC CMFB with no sink-bias reference misses VCM by up to 0.11 V,
       and with phases gated by the SAR it is not refreshed before START.
     - Serious
     - vbn port from the OTA bias; CMFB clocked by the free-running pair
       cph1/cph2; CMFB node precharged in reset.
     - ``startup.cm_settle_us`` and ``cmfb_loop.pm_deg`` at every corner.
   * - DR5
     - No reset of the logic: after the ramp the enables are arbitrary and
       the reset short and a ph2 switch can close together.
     - Serious
     - RST_N pin, START through two flops as a restart, enables decoded
       from one state, RANGE latched at START.
     - Every channel bench drives RST_N after the ramp. ``sar_bench``
       checks restart, RANGE changed during a conversion, START held high
       and RST_N in the middle of a conversion (row ``logic_bench``) and
       counts unknown outputs after reset (row ``logic_reset``).
   * - DR6
     - At 1.62 V and -40 C regular-Vt switches at VCM are nearly off; the
       HP to BP switch at 40 kOhm leaves 34 deg of margin.
     - Serious
     - LVT transmission gates, sized for about 1 kOhm at VCM and ss_cold.
     - ``ota_loop.pm_deg`` at ss_cold with the switches in the loop. A run
       with regular-Vt hold switches of the same size still gave 66.6 deg
       at ss_cold (schematic), so at these sizes the case is milder than
       the review found.
   * - DR7
     - osa_network had no vdd, so the PMOS of its output switches could
       only be tied to VR and would forward-bias.
     - Serious
     - vdd port on osa_network.
     - ``convert`` and ``range1`` at ss_cold.
   * - DR8
     - A .noise of the transfer phase alone prints about half of the real
       figure. The term that counts is the noise frozen on BP when the
       hold switch opens, times (CP + C1 + C_D) / C_D.
     - Serious
     - The noise bench estimates that term.
     - ``noise.noise_ff`` (stretch row, an estimate). In the CI run of
       ``signoff run`` it reads 1.3 to 1.7 fF over the corners on the
       schematic, above the 0.5 fF goal; a larger C_OSA or a narrower hold
       loop has not been tried yet.
   * - DR9
     - Separate benches and 20 mismatch samples came to 46 or more whole
       conversions, over two hours on two cores.
     - Serious
     - One convert bench carries gain, codes, shift and power.
     - CI wall time and the CPU time of one conversion, in the README. The
       three conversions of the convert bench run at a tighter tolerance
       and take about 5 CPU minutes each.
   * - DR10
     - At CP = 1 nF the ph2 time constant is near 80 us and 32 steps leave
       about a third of the signal missing.
     - Minor
     - The supported parasitic is stated; 1 nF is a make target.
     - ``make cp-sweep``: -30.6 % at 1 nF in transistors and -31.7 % in
       the model, tt (``doc/model.rst``).
   * - DR11
     - The common-mode charge gives an odd nonlinearity that grows as CP
       falls.
     - Minor
     - INL is stated at 100 pF and plotted against CP.
     - ``model.inl_lsb`` at every corner, and ``make linearity`` at 10 pF
       and 100 pF (1.26 LSB on range 1 at 10 pF, model, tt).
   * - DR12
     - A monotonic SAR returns floor(128 + u), and C_D moves with the MIM
       corner.
     - Minor
     - The ideal code is 127.5 + u with C_D measured on a replica in the
       same deck.
     - ``convert`` and ``range1`` decks.
   * - DR13
     - The hold phase passes the OTA offset to the output 1:1.
     - Minor
     - The OTA offset is in the offset budget.
     - ``offset.offset_lsb`` over 20 seeds.
   * - DR14
     - A comparator pair sized for 2.5 mV sigma adds about 70 fF a side, so
       10 fF units attenuate the DAC steps by 7 %.
     - Minor
     - Units of at least 20 fF, comparator counted in the 2 % budget.
     - ``convert`` and ``range1`` codes.

1.2 Second review
-----------------

The table below lists the cases of the second review.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C_X returns its charge at the pin AP, behind 1 kOhm from CP, while
       TX's charge enters at the cell. The extra pulse at the OTA input,
       of area q x 1 kOhm, costs about 1.4 % of the output per step, and
       the slow ph2 loop at 100 pF settles near -4 %.
     - Serious
     - xon, which returns XP to VCM, falls about R x CP = 100 ns after
       tx_drv rises, so the OTA integrates TX's step for that time and the
       two areas cancel at 100 pF.
     - ``convert.gain_error_pct``; ``clockgen.xon_lag_ns``; runs with the
       lag at 0 and 100 ns in the design notes.
   * - R2
     - CMFB capacitors connected to the outputs in ph2 take charge that
       nothing on C_OSA returns, so the held output settles low (2 % at
       C_S = 20 fF).
     - Serious
     - The switched CMFB capacitors reach the outputs only in the cph1
       window and are recharged from vcm and vbn in cph2.
     - ``convert.gain_error_pct``.
   * - R3
     - No gating conversion uses more than about a quarter of full scale,
       so an OTA that clips 0.3 V from VCM passes every row.
     - Serious
     - Conversions at +/-170 fF on range 0 and +/-850 fF on range 1, at
       CP = 100 pF and every corner, with the ideal limited to the code
       range because C_D moves with the MIM corner.
     - ``fullscale.code_error_lsb`` (row ``fullscale_codes``).
   * - R4
     - The CMFB needs phases whenever CLK runs, while the OSA network needs
       them gated; one phase pair cannot serve both.
     - Serious
     - clockgen has a free-running pair cph1/cph2 for the CMFB and gates
       only ph1/ph2 of the OSA network.
     - ``convert`` (clockgen in the loop); ``startup``, which now runs
       the clock generator from CLK with the logic idle in reset, and its
       rows ``idle_ph2`` and ``idle_reset``.

1.3 Review of the netlists at commit 017ed0f
--------------------------------------------

The netlists, the CI run and conversions outside CI at commit 017ed0f were
read and run, and the cases below were found. The table gives each case
with its fix and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - With the traces of the bench cell at 0 Ohm instead of 1 kOhm the
       gain error read +2.28 % (tt, CP = 100 pF), and it fell below -1 %
       above 1 kOhm. The xon lag cancels the pin pulse of C_X for one
       R_t x CP only.
     - Serious
     - Each sense node is split into the pin and an internal node, joined
       by an NMOS isolation switch that is open while the clock
       generator's blank is high, so the excitation and replica charges
       meet behind the pin while the OTA sits in a fast loop. The bench
       cell has no trace resistance unless a bench sets one.
     - ``traces.gain_error_pct`` (row ``trace_gain``, 2 kOhm, tt);
       ``clockgen.blank_after_xon_ns`` and ``guard_min_ns``; the sweep
       from 0 to 2 kOhm in design note 1.9.
   * - R6
     - Seed 1 of the offset bench moved from code 129 at CP = 10 pF to
       135 at 100 pF: the hold-switch charge on BP and BN reaches the
       output (CP + C1 + C_D) / C_D times larger.
     - Serious
     - Minimum hold switch S1 (the wide gate stays as S0 on rst), C_OSA
       of 6.9 pF.
     - ``mismatch.shift_lsb`` (row ``hold_charge_shift``, 10 samples,
       tt), open: see ``signoff/pending`` and design note 1.11.
   * - R7
     - At ff, -40 C, 1.98 V with low R and C, conversions at +100 and
       -130 fF read 223 and 16 for ideals 209.0 and 21.6: ``sample``
       pulsed in a SAR cycle.
     - Serious
     - The en_sample and en_sar latches are gated NAND latches whose
       every node is driven by a full gate. The clockgen bench is loaded
       by the core, the CDAC and the comparator.
     - ``fastcold.sar_sample_max_mv`` and ``fastcold.code_error_lsb``
       (rows ``sar_sample_fast_cold``, ``codes_fast_cold``);
       ``clockgen.extra_edges`` at the same crossing (row
       ``phase_edges_fast_cold``); design note 2.8.
   * - R8
     - m on the kit's MIM capacitors gave each array one mismatch draw
       sized for one unit.
     - Serious
     - Every MIM of osa_network, cmfb and the CDAC is a repeated unit
       instance.
     - ``offset.offset_lsb`` over 20 samples; ``mismatch.gain_error_pct``
       over 10 samples (row ``mismatch_gain``).
   * - R9
     - Output common mode 30 mV low; OTA gain 44 dB at 0.45 V a side at
       105 C and 1.62 V; the fullscale comment claimed 0.45 V a side; the
       top plates pulled both outputs near ground at sampling.
     - Moderate
     - The common mode reads within 1 mV of VDD/2 over the OSA cycles. The
       OTA gain is stated by corner (design note 1.13) and not mended.
       The fullscale comment gives the swing by corner. The CDAC tracks
       the outputs in reset and idle, so its top plates arrive at
       cycle 32 at VCM.
     - Design notes 1.13 and 1.14; ``fullscale.code_error_lsb``.
   * - R10
     - The comparator drove the logic bridge unloaded; the power leaves out
       the logic; the C_D replica size was typed twice; the log reader
       took trailing garbage; noise was reported at 10 pF only.
     - Minor
     - Two flip-flop input loads and a wire on the comparator output; the
       power figure is stated as the transistor blocks' only; the replica
       takes the C_D unit from the core's schematic netlist; a garbled
       number fails the run; the noise bench prints 10 pF and 100 pF.
     - ``tests/test_channel.py``, ``tests/test_frontend.py``;
       ``noise.noise_ff`` and ``noise.noise_100p_ff``.

2. Resolution of the second review
==================================

Each case of the second review was run on the blocks that it concerns.
The list below gives its outcome.

- R1 fixed. The xon delay of the clock generator (``clockgen.xon_lag_ns``,
  73 to 126 ns over the corners) lets TX's step pass the trace before C_X
  returns its charge. The front end alone read -7.6 % with no lag in a
  development run; in the CI run of ``signoff run`` the whole channel reads
  within the 1 % limit of ``convert.gain_error_pct`` at every corner, on the
  schematic.
- R2 already handled. The CMFB sense capacitors reach the outputs only in
  cph1, which runs with ph1, and are recharged from vcm and vbn in cph2.
  A second pair reaches the outputs in cph2 only while rst is high, in the
  reset cycle. With the CMFB in place the gain error at CP = 100 pF is
  -0.15 % at tt (schematic, CI run of ``signoff run``), where the case
  predicts about -2 % for 20 fF.
- R3 fixed. The conversions near full scale are the rows
  ``fullscale_codes`` of the project's own configuration.
- R4 fixed. The clock generator has the free-running pair cph1/cph2 for the
  CMFB and gates only the OSA network's phases; the startup bench runs the
  real clock generator with the logic idle, and the rows ``idle_ph2`` and
  ``idle_reset`` hold ph2 open and the reset short closed while it idles.

3. Resolution of the netlist review
===================================

Each case of the review at commit 017ed0f was run on the blocks that it
concerns, with the results below. Figures from the drawn core come from its
extracted netlist; the others come from the schematic, as each says.

- R5 fixed. The gain error of the front end at tt and CP = 100 pF reads
  +0.196 % at 0 Ohm and -0.042 % at 2 kOhm on the schematic, against
  +3.05 % and -3.20 % before (design note 1.9). On the extracted core,
  with the MIM contacts cut to their top end (design note 1.23), it reads
  -0.14 % at 0 Ohm (``convert``) and -0.25 % at 2 kOhm (``traces``, row
  ``trace_gain``), both at tt.
- R6 open. The minimum hold switch and the larger C_OSA brought seed 1 from
  6 codes to within one, but the spread over ten samples still gives -1.30
  to +1.43 LSB as mean minus and plus three sigma (design note 1.11). The
  row ``hold_charge_shift`` stays pending with its three attempts. The
  gain error under the same samples reads 0.05 to 0.42 % (row
  ``mismatch_gain``, schematic core).
- R7 fixed. The fast cold conversions read 209 and 22 for ideals 208.97 and
  21.59, with sample below 0.1 mV in the SAR cycles (design note 2.8). The
  clockgen bench alone did not show the old latch's glitch even with its
  real loads, so the whole-channel rows carry the case. The xon lag at
  that crossing, 61.6 ns, stays below the own row's 70 ns and is listed
  (design note 2.9).
- R8 fixed. Every MIM of the core and the CDAC is a unit instance. The
  offset row over 20 samples read -2.11 to +2.01 LSB on the schematic core.
- R9 fixed in part. The common mode of the outputs stays within 1 mV of
  VDD/2 over the OSA cycles, and the top plates arrive at sampling at VCM
  (design note 3.9). The OTA gain at 0.45 V a side is stated by corner
  (design note 1.13) and not mended.
- R10 fixed. See the table above and design notes 3.10 and 3.11.

The block benches and a pair of conversions at +/-100 fF were also run at
the five crossings of the corners. Every crossing converts within 1.03 LSB
and meets every block row except the xon lag at the fast cold crossing
(62.0 ns against the project's own 70 ns), which is listed in
``signoff/pending``. The table is in design notes section 4.

4. Checks added with the logic and the model
============================================

The SAR logic's own verification and the model brought the checks below.
Each gives the case it guards and its covering run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A START seen in the sample cycle moved the phase code from 11 to
       00, two bits at once, and each enable was a gate decode of the
       phase register, so skew between the two flip-flops could pulse
       en_sar or en_sample.
     - Moderate
     - Every enable is a flip-flop loaded from the next cycle's phase;
       the cycle timing of every output is unchanged.
     - ``sar_bench.decoded_enables`` (3 on the old RTL, 0 now), its
       enable monitor and its restart cases in cycles 10, 32, 36 and
       after DONE; ``one`` at tt still reads 156 (design note 3.14).
   * - R12
     - The logic had no placed and routed view, so its setup and hold
       margins at the kit's slow and fast corners were not known.
     - Moderate
     - ``flow/sar_flow.py`` runs the stock OpenROAD flow on sky130hd with
       a 5 % derate and a post-CTS hold repair.
     - ``sar_flow.setup_slack_ns``, ``hold_slack_ns`` and
       ``route_violations`` (rows ``logic_setup_slack``,
       ``logic_hold_slack``, ``logic_route_violations``); design note
       3.15.

5. Review of the common-mode channel
====================================

The plan of the common-mode channel was reviewed in the same way before
its design. A further review of the built channel added the cases R13 to
R17. The table below gives each finding with its fix and its covering run.
Figures from front-end runs are on the extracted core with the
common-mode channel's schematic. "Open" means the covering run does not
exist yet, and the item is then listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CM1
     - C_CM moves with the MIM corner by about +/-13 % against a fixed
       cell, so the reference paper's 200 fF and 30 fF put the full finger
       at ss_cold under the finger threshold and the untouched cell at
       ff_hot one code from the low one.
     - Serious
     - The thresholds are parameters of the logic in code space (154 and
       218 for the common mode, 21 and 10 codes of dC at RANGE = 0 and 1),
       derived over the three MIM scales in design note 3.18. C_CM is not
       switched by RANGE.
     - ``sar_bench`` converts every status at both ranges and cells on
       either side of each threshold (failures 0). The row
       ``touch_status`` converts the five cells in transistors at the
       three corners (range1 bench, 0 wrong), and ``cm_codes`` holds the
       common-mode codes of its cells within 3 LSB once the core OTA's
       sink replica follows the inputs' common mode (design note 6.12).
   * - CM2
     - A single-ended common-mode output leaves the CDAC's second top
       plate without a low-impedance reference (VCM steps by about 0.3 V
       at the +170 fF cell, VREFP misses VCM by 90 mV at the supply
       corners).
     - Serious
     - A fully differential amplifier (the ``ota`` and ``cmfb`` cells
       again) whose outputs OUTCP and OUTCN mirror each other about its
       own VCM, sampled in cycle 41 through a second pair of top-plate
       gates in ``sample_select``.
     - ``cm_frontend``: OUTCP - OUTCN within 1.08 LSB of VR (C1 + C2) /
       C_CM at tt (design note 6.7); ``sample_select`` bench: both pairs
       settle within 0.64 mV at the three corners. In the channel the
       finger cell's common-mode code reads +0.80 LSB at tt, so the 2.9
       LSB that the load bench lost (note 6.8) does not appear there.
       At the extreme corners the row ``cm_codes`` covers the codes
       (notes 6.11 and 6.12).
   * - CM3
     - A single-ended amplifier input stores its storage switch's charge
       in full, so (100, 10) pF costs about 4 LSB, of opposite sign at
       the two extreme corners.
     - Serious
     - A matched dummy side with identical switches on the amplifier's
       other input (``cm_network``).
     - Row ``unequal_cp_codes``: (100, 10) and (10, 100) pF convert
       within 1.09 LSB of the ideal at the three corners with the sense
       isolation of design note 6.9, and within -0.93 to +2.07 LSB with
       the sink replica of note 6.12 (CI run of 0a446bf), against +48.3
       and -47.4 LSB on the held output with CM_EN low. Open: the pins carry -11 to -13 uV at
       ss_cold and up to +18 uV at ff_hot against the 10 uV budget
       (``cm_pin_budget`` in ``signoff/pending``).
   * - CM4
     - CM_EN read live freezes the count above the done cycle or
       digitises a powered-down output.
     - Serious
     - CM_EN is latched at START with RANGE, and the conversion length
       follows the latched copy. The common-mode bias follows the pin.
     - ``sar_bench`` toggles CM_EN in every cycle and restarts in every
       cycle with CM_EN high; the fault ``sar_cm_en_live`` (CM_EN read
       live) fails ``logic_bench``.
   * - CM5
     - The stage adds about 80 CPU minutes to a CI run of about 250.
     - Serious
     - The gain comes from two front-end runs to the held output, the
       codes from conversions at the default tolerance, and the 10 pF
       mismatch runs sample after four OSA steps.
     - README section 4: about 345 CPU minutes, measured bench by bench
       with two benches estimated, with the common-mode channel in every
       run, and about 292 since the stop after the differential pass and
       the shorter 100 pF mismatch runs (design notes 3.28 and 3.29),
       over the 250 CPU minutes of the stage before; 91 minutes of wall
       time for the CI run of 46af9c3 and 70 min 34 s for that of
       0a446bf. Open (``ci_time``).
   * - R13
     - The noise estimate reads 18.8 fF rms at CP = 100 pF, where a
       transient check with the OTA's white noise alone read 1.31 fF.
     - Moderate
     - A transient of the front end with seeded sources sized from
       .noise (the OTA's white input noise and S1's noise while it
       conducts), outside CI (``make noise-transient``). The .noise
       estimate is kept: its referral through (CP + C1 + C_D) / C_D
       overstates the 100 pF figure, and no corrected referral has yet
       matched both transient figures (design note 1.24).
     - Datasheet section on noise: 0.92 fF rms at 10 pF and 1.67 fF at
       100 pF in the transient (tt, schematic core, eight seeds each),
       against 1.91 and 18.8 fF estimated.
   * - R14
     - CI took about 250 CPU minutes, 72 minutes of wall time.
     - Moderate
     - As CM5.
     - README section 4.
   * - R15
     - The gain error at CP = 1 pF is -1.64 %, from the common-mode
       charge of the excitation.
     - Moderate
     - The common-mode loop holds the pins' common mode.
     - Row ``low_cp_gain`` in the CI run of 46af9c3: -0.285, -0.211 and
       -0.341 % at tt, ss_cold and ff_hot, against -1.61 % at tt with
       CM_EN low (``cm_frontend_off``).
   * - R16
     - Five of the six leaf schematics join every net by label.
     - Minor
     - The new cells (``cm_network``, ``cm_bias``, ``sample_select``) are
       drawn with wires on their signal paths and have symbols. The
       ``ota`` and ``cmfb`` sheets are now drawn the same way, with
       labels kept for supplies, bias, phases and ports, and have
       symbols. Their devices, sizes and connections are unchanged. The
       ``clockgen``, ``comparator``, ``cdac`` and ``osa_network`` sheets
       still join their nets by label and have no symbol. The comparator
       and osa_network have no wire at all, clockgen has short wires
       only in its enable settling and blank window stages, and cdac
       only on its pre-supply node.
     - The schematics. The netlists of the redrawn ``ota`` and ``cmfb``
       match those of the label-joined sheets device for device (netgen,
       schematic against schematic), and the core's LVS in
       ``signoff/osa_core.toml`` matches with them.
   * - R17
     - While VDD ramps, the CDAC's top plates are pulled to -0.63 V and
       the outputs to -0.48 V, because the bottom plates start at VREFP
       and fall when the input inverters power up.
     - Minor
     - The CDAC's input inverters run from VREFP until VDD is up, so
       every bottom plate sits at VREFN from the start (design note
       3.23).
     - ``startup`` prints the lowest top-plate and output voltage over
       the first 5 us: 0 mV at the three corners, against -650 and
       -497 mV at tt before.
