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

where a = C0 VR / (C0 + CP + 5 (C_X + C_D)) is the rise of both sense nodes
under the common-mode charge C0 VR (C0 = (C1 + C2) / 2), which the CMFB keeps
off the outputs. C_D and C_X here are one unit each, and all five units of
each array load the sense node, because RANGE parks the unused ones at
VCM. With unequal parasitics the same charge adds
a (CP1 - CP2) / C_D. The settling s of one transfer is

    s = (1 - exp(-K_SETTLE (1 / sigma + 1 / A0))) (A0 / sigma) / (1 + A0 / sigma)

with sigma = (C0 + CP + 5 (C_X + C_D)) / C_D at RANGE = 0. This is a single-pole OTA in a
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

The common-mode channel is modelled by its held output alone, V_CM = VR (C1
+ C2) / C_CM with the nominal C_CM, which the CDAC samples in cycle 41 while
en_cm is high, for the logic bench's second SAR pass. The model bench, the
sweeps and ``model_run.sv`` run with CM_EN low, so their conversions are the
differential ones of 42 cycles, and the model leaves out the common-mode
loop's hold on the sense pins, which at CP1 = CP2 moves the differential
output by under 0.1 LSB (design note 6.7). The model bench's transistor
conversion runs the channel's normal mode, CM_EN high, so the agreement
row compares the model with the channel as it is used.

The ports of ``noocel_model`` are listed below.

======================  =========  ================================================
Port                    Direction  Meaning
======================  =========  ================================================
clk, rst_n, start       in         as the channel's pins
range                   in         0 for 5 mV/fF, 1 for 1 mV/fF
cm_en                   in         1 adds the common-mode pass
C1, C2, CP1, CP2        in, real   the sensing cell, in F
code[7:0], done         out        as the channel's pins
comp                    out        the comparator's decision
en_rst, en_osa,         out        the SAR logic's enables, latched RANGE and CM_EN
en_sample, en_sar,
en_cm, range_q,
cm_en_q
swp[6:0], swn[6:0]      out        CDAC group switches
cm_code[7:0], status    out        common-mode code and touch status
held                    out, real  OUTP - OUTN after the last step, in V
cm_held                 out, real  common-mode output V_CM, in V
sampled                 out, real  on the CDAC's top plates, OUTN - OUTP or V_CM, in V
top                     out, real  comparator input, in V
steps                   out        OSA steps since the last reset
======================  =========  ================================================

The parameters are the channel's own symbols. Each is set at one corner by
the block run in the table below, which the model bench makes at that
corner.

=========  ==================================================  ================================================
Parameter  Meaning                                             Source
=========  ==================================================  ================================================
C_D        one C_D unit                                        kit MIM replica in the front-end run
C_X        one C_X unit as it returns charge, wiring in        fixed point of the held output, +/-40 fF, 100 pF
A0         OTA DC gain                                         OTA schematic, 10 Hz, unity feedback
K_SETTLE   ph2 time x OTA gm over its load                     step-to-step ratio of the held output, 100 pF
V_OS       hold offset of the OTA                              mean of the +/-40 fF fixed points
C_OSA      sense node to OTA input, 7.03 pF                    schematic value
C_H        hold capacitor, 1.76 pF                             schematic value
UNITS      units in each C_D and C_X array, 5                  schematic value
K_CM       share of the common-mode charge on the sense nodes  1, the CMFB holds VCM in every step
C_CM       common-mode feedback, both halves                   nominal 500 fF, not fitted
C_TP       top-plate parasitic a side                          CDAC MSB step, comparator as load
V_OS_CMP   comparator offset                                   comparator decisions on a 0.2 mV ramp
=========  ==================================================  ================================================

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
CI corner, one run each at commit 9516487. The parameters come from the
block runs (extracted core, the other blocks as schematics, the OTA's gain
from its schematic), the codes and the INL from the model, and the
transistor code and held output from the bench's transistor conversion at
dC = +40 fF, CP = 100 pF.

=============================  ========  ========  ========
Figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
C_D (fF)                       180.12    204.88    157.11
C_X (fF)                       180.15    205.23    156.71
A0 (dB)                        71.89     71.64     71.48
Step ratio at 100 pF           0.701     0.676     0.739
K_SETTLE                       206.9     200.7     201.8
V_OS (mV)                      -0.010    -0.003    +0.021
Top-plate attenuation (%)      0.63      0.58      0.73
Comparator offset (mV)         0.1       0.1       0.1
Held output, model (mV)        -199.61   -175.21   -229.29
Held output, transistors (mV)  -199.66   -175.23   -229.22
Model minus run, 10 pF (mV)    -0.35     +0.03     -1.14
Ideal code                     155.93    152.49    160.09
Code, model                    156       153       160
Code, transistors              156       153       161
agreement_lsb                  0         0         -1
INL, range 0 (LSB)             0.072     0.079     0.063
INL, range 1 (LSB)             0.167     0.200     0.174
CPU time of the bench (min)    4.4       3.5       4.4
=============================  ========  ========  ========

The 10 pF line compares the model's held output with the front-end block
run's after its third step, where that run has settled. The comparator
offset reads the resolution of its ramp, so the comparator
decides within 0.2 mV of balance at every corner. The model and the
transistors agree on the code at tt and ss_cold. At ff_hot the transistor
channel reads one code higher although its held output is within 0.07 mV
of the model's. The model puts this input 0.15 LSB below the transition to
161, so about 1 mV is missing between the held output and the comparator in
the model. A hand run of the CDAC deck at ff_hot found 0.2 mV of sampling
error on a 229 mV input and 0.04 mV of top-plate droop over 40 us, so
neither accounts for it, and the cause is not traced.

The INL is that of the model's ramp over the full code range, with
transitions resolved to 1/16 LSB and an endpoint fit. Its main term on
range 1 is the common-mode charge, which makes the gain fall with the size
of dC.

4. Sweeps
=========

Two sweeps of the fitted model run outside CI, each from its own block runs
at tt. ``make cp-sweep`` writes ``doc/model_cp_sweep.csv`` and
``doc/model_cp_sweep.png``, and ``make linearity`` writes
``doc/model_linearity.csv`` and ``doc/model_linearity.png``. The figures
below come from one run of each at commit 9516487.

4.1 Gain error against the parasitic
------------------------------------

The cp-sweep runs the model at 25 values of CP1 = CP2 from 1 pF to 1 nF at
dC = +40 and -40 fF, and the whole channel in transistors (extracted core,
default tolerance) at four of them. The gain error is taken from the held
outputs against VR x dC / C_D at the corner. The points with transistor runs
are listed below.

=========  ==============  ==============  =============  =============
CP (pF)    Gain, model     Gain, trans.    Codes, model   Codes, trans.
=========  ==============  ==============  =============  =============
1          -1.60 %         -1.64 %         156 / 99       155 / 99
10         -0.42 %         -0.58 %         156 / 99       155 / 100
100        -0.15 %         -0.10 %         156 / 99       156 / 99
1000       -31.7 %         -30.6 %         147 / 108      148 / 108
=========  ==============  ==============  =============  =============

The model's gain error is within 1 % at every sweep point from 3.2 pF to
237 pF, and -1.10 % at 2.4 pF and -1.60 % at 1 pF, where the common-mode
charge dominates. At 1 nF one transfer removes only 3.6 % of the error, and
the transistors confirm a gain error near -31 %, so 1 nF is outside the
supported parasitic. The model and the transistors differ by one code at
1 pF, 10 pF and 1 nF. At 10 pF the transistors lose 0.16 % more gain than
the model, and the cause is not traced.

4.2 Linearity
-------------

The linearity sweep ramps the model over the full code range of both
ranges at CP = 10 pF and 100 pF, in steps of 1/16 LSB, and fits a line
through the first and last transitions. The largest INL is listed below.

=========  ===========  ===========
CP (pF)    Range 0      Range 1
=========  ===========  ===========
10         0.28 LSB     1.26 LSB
100        0.07 LSB     0.17 LSB
=========  ===========  ===========

The INL is the odd bow of the common-mode charge, which grows as CP falls
and as the full scale in dC grows. At 10 pF on range 1 it passes 1 LSB, as
the plan's review estimated, so the INL row is taken at 100 pF. The small
steps along each curve are the 1/16 LSB resolution of the ramp.
