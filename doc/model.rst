.. ----------------------------------------------------------------------------
.. model.rst   Real-number model of the channel and its fit
.. ----------------------------------------------------------------------------

==========================
Noocel real-number model
==========================

1. Model
========

``model/noocel_model.sv`` models the channel in real numbers around the
project's own SAR logic (``rtl/sar_logic.sv``, instantiated unchanged). The
front end advances one OSA step at each CLK edge that ends a cycle with
``en_osa`` high, resets with ``en_rst``, and the CDAC tracks the held output
while ``en_sample`` is high. The comparator decides from the sampled output
and the switched CDAC groups, so the SAR logic runs exactly as in the
transistor channel. The model runs in Icarus (``iverilog -g2012``).

Each step is the charge balance of the two sense nodes. With the outputs
held against VCM, the differential held output h moves in the transfer phase
by

    h' = h + s (-C_X h - dC (VR - a)) / C_D

where a = C0 VR / (C0 + CP + C_X + C_D) is the rise of both sense nodes
under the common-mode charge C0 VR (C0 = (C1 + C2) / 2), which the CMFB keeps
off the outputs. With unequal parasitics the same charge adds
a (CP1 - CP2) / C_D. The settling s of one transfer is

    s = (1 - exp(-K_SETTLE (1 / sigma + 1 / A0))) (A0 / sigma) / (1 + A0 / sigma)

with sigma = (C0 + CP + C_X + C_D) / C_D. This is a single-pole OTA in a
loop of feedback factor 1 / sigma: its closed-loop time constant is the
OTA's own pole over 1 + A0 / sigma, and K_SETTLE is the transfer time
times gm over the output load. The held output converges as
1 - (1 - s)^n over n transfers, and 1 - s = 1 / (1 + A0 / sigma) when the
transfer settles within its phase. A conversion makes 32 transfers, cycles
1 to 32, because cycle 0 only resets, so the specification's exponent N + 1
reads 32 here. The hold phase adds the OTA offset V_OS
through C_H, with the finite gain A0 and the charge C_OSA stores from the
previous step. At the fixed point the gain is set by C_X, not C_D, and a hold
offset appears as V_OS / s, because each transfer removes only s of it.

The CDAC moves its top plates by the switched units over 128, reduced by the
top-plate parasitic C_TP, and the comparator adds V_OS_CMP to the input.

The ports of ``noocel_model`` are listed below.

======================  =========  ================================================
Port                    Direction  Meaning
======================  =========  ================================================
clk, rst_n, start       in         as the channel's pins
range                   in         0 for 5 mV/fF, 1 for 1 mV/fF
C1, C2, CP1, CP2        in, real   the sensing cell, in F
code[7:0], done         out        as the channel's pins
comp                    out        the comparator's decision
en_rst, en_osa,         out        the SAR logic's enables and latched RANGE
en_sample, en_sar,
range_q
swp[6:0], swn[6:0]      out        CDAC group switches
held                    out, real  OUTP - OUTN after the last step, in V
sampled                 out, real  OUTN - OUTP on the CDAC's top plates, in V
top                     out, real  comparator input, in V
steps                   out        OSA steps since the last reset
======================  =========  ================================================

The parameters are the channel's own symbols. Each is set at one corner by
the block run in the table below, which the model bench makes at that
corner.

=========  ==============================================  =================================
Parameter  Meaning                                         Source
=========  ==============================================  =================================
C_D        one C_D unit                                    kit MIM replica in the front-end run
C_X        one C_X unit as it returns charge, wiring in    fixed point of the held output, +/-40 fF, 100 pF
A0         OTA DC gain                                     OTA schematic, 10 Hz, unity feedback
K_SETTLE   ph2 time x OTA gm over its load                step-to-step ratio of the held output, 100 pF
V_OS       hold offset of the OTA                          mean of the +/-40 fF fixed points
C_OSA      sense node to OTA input, 7.03 pF                schematic value
C_H        hold capacitor, 1.76 pF                         schematic value
K_CM       CMFB correction of the output common mode       1, the CMFB holds VCM in every step
C_TP       top-plate parasitic a side                      CDAC MSB step, comparator as load
V_OS_CMP   comparator offset                               comparator decisions on a 0.2 mV ramp
=========  ==============================================  =================================

2. Parameter runs
=================

The model bench (``benches/model.py bench``, bench ``model`` of
``signoff/noocel.toml``) runs the blocks at the corner through the netlist
that signoff hands it. The front-end runs use the extracted core with the
clock generator, the CDAC and the comparator as schematics, stop after 8
OSA steps at CP = 100 pF (dC = +40 and -40 fF) and 3 steps at 10 pF, and
read the held output before each step. The CDAC and comparator runs take a
few microseconds each. The model then converts dC = +40 fF at CP = 100 pF,
and one transistor conversion of the same cell (the ``one`` case of the
channel bench, default tolerance) is its reference. The bench also ramps the
model over the full code range on both ranges at 100 pF for the INL.

The ``model_cdac`` bench runs the CDAC and comparator decks alone. Its
top-plate attenuation holds the architecture's budget of 2 %.

3. Results
==========

The figures below come from ``signoff sim signoff/noocel.toml model`` at each
CI corner, one run each, on the extracted core with the other blocks as
schematics (model parameters) and from the model (codes and INL).

RESULTS_TABLE

4. Sweeps
=========

SWEEPS_TABLE
