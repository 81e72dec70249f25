.. ----------------------------------------------------------------------------
.. datasheet.rst   Noocel capacitance-to-digital channel datasheet
.. ----------------------------------------------------------------------------

=========================================================
Noocel capacitance-to-digital channel for SKY130
=========================================================

1. Design
=========

Noocel converts the differential capacitance dC = C1 - C2 of one
mutual-capacitance sensing cell into an 8-bit code. The cell may carry up
to 100 pF of grounded parasitic on each plate (CP1, CP2). The channel has
two ranges, set by the RANGE pin, which switches the feedback array C_D.
RANGE low gives 5 mV/fF with C_D = 180 fF and a full scale of +/-180 fF.
RANGE high gives 1 mV/fF with C_D = 900 fF and a full scale of +/-900 fF.

The front end is a fully differential switched-capacitor charge amplifier
that uses oversampling successive approximation (OSA). Each of 32 OSA steps
drives the excitation TX from ground to VR, and injects VR x C1 and
VR x C2 into the sense pins AP and AN. C_D stays connected from each sense
node to its output, and a matched capacitor C_X, driven from the opposite
output, returns the charge of the previous step. Each step therefore only
has to move the output by the remaining error, and the error shrinks
geometrically. The capacitor C_OSA between each sense node and its OTA
input stores the input error in every hold phase, so the charge lost into
CP1 and CP2 follows the change of the output and not its value. Each pin
is isolated from C_OSA and C_D while the excitation and replica charges
meet, so the gain does not follow the trace resistance of the panel.

After the last step the output is held on C_H. A differential top-plate
CDAC samples the held output directly, and a StrongARM comparator and the
SAR logic resolve 8 bits, MSB first. The stage inverts, so positive dC
gives codes above 128. The CDAC references come from the same 0.9 V as VR,
so the channel is ratiometric, with a full scale of +/-900 mV differential
and 1 LSB = 7.03 mV. The ideal code is 127.5 + VR x dC / (C_D x LSB), with
C_D taken at the corner.

The channel contains the blocks listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - OTA
     - Folded-cascode fully differential OTA with a low-Vt input pair
   * - CMFB
     - Switched-capacitor common-mode feedback on free-running phases, VCM
       divider at VDD / 2
   * - OSA network
     - Pin isolation switches, C_OSA, C_H, C_D and C_X unit arrays of
       cap_mim_m3_1, hold, reset and phase switches, TX driver, RANGE
       switches
   * - Clock generator
     - Nested non-overlapping phases in transistors, xon delay, blank
       window, sample and comparator clocks, CMFB phases
   * - Comparator
     - StrongARM with NAND SR latch
   * - CDAC
     - 8-bit differential top-plate array, 2 x 128 units of 39.6 fF,
       monotonic switching
   * - Sampling select
     - Routes sample to the CDAC's own sampling switches, or with en_cm
       high to a second switch pair from the common-mode outputs
   * - SAR logic
     - Synthesisable SystemVerilog sequencer and register, co-simulated in
       ngspice through d_cosim

The OTA, the CMFB and the OSA network are drawn together as one core in
Magic. Every channel figure of section 4 marked extracted core is
simulated with the extracted netlist of that core and the other blocks as
schematics.

2. Pins
=======

The pins of the channel's top level (``spice/noocel.spice``) are listed
below. Digital levels are VSS and VDD. The bench drives every input
through 50 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 22 44

   * - Pin
     - Direction
     - Type
     - Range
     - Function
   * - VDD
     - input
     - supply
     - 1.62 to 1.98 V
     - Supply of every block
   * - VSS
     - input
     - supply
     - 0 V
     - Ground
   * - VR
     - input
     - analog
     - 0.9 V
     - Excitation reference of the TX driver
   * - VREFP
     - input
     - analog
     - 0.9 V
     - High reference of the CDAC, from the same source as VR
   * - VREFN
     - input
     - analog
     - 0 V
     - Low reference of the CDAC
   * - IBIAS
     - input
     - analog
     - 5 uA into the pin
     - Bias current of the OTA
   * - CLK
     - input
     - digital
     - 200 kHz, 5 ns edges
     - Conversion clock, also runs the CMFB phases
   * - RST_N
     - input
     - digital
     - active low
     - Clears the SAR logic after the supply ramp
   * - START
     - input
     - digital
     - active high
     - Starts a conversion, synchronised by two flip-flops
   * - RANGE
     - input
     - digital
     - low or high
     - Low for 5 mV/fF, high for 1 mV/fF, latched at START
   * - CM_EN
     - input
     - digital
     - low or high
     - High adds the common-mode conversion, 51 CLK periods in all, low
       gives the 42 of the differential one and powers the common-mode
       channel down; latched at START
   * - TX
     - output
     - analog
     - 0 V to VR
     - Excitation of the sensing cell's common plate
   * - AP
     - input
     - analog
     - near VSS
     - Sense pin of C1, grounded in reset and in ph3
   * - AN
     - input
     - analog
     - near VSS
     - Sense pin of C2, grounded in reset and in ph3
   * - DONE
     - output
     - digital
     - active high
     - CODE is valid, high until the next START
   * - CODE[7:0]
     - output
     - digital
     - 0 to 255
     - Conversion result, offset binary, 128 at dC = 0
   * - CM_CODE[7:0]
     - output
     - digital
     - 0 to 255
     - Common-mode result, 127.5 + VR (C1 + C2) / (C_CM x LSB) with
       C_CM = 500 fF, 1.95 fF of C_cm = (C1 + C2) / 2 a code; 0 when
       CM_EN was low at START
   * - STATUS[2:0]
     - output
     - digital
     - 0 to 4
     - Touch status from CODE and CM_CODE, valid with DONE; 0 when CM_EN
       was low at START

STATUS follows the status table of the reference paper (Section III.B,
Table I), with thresholds in code space that keep the paper's five cells in
their status at every MIM corner. A common-mode code of 154 to 217 counts as 30 to 200 fF and one of 218 or more
as above 200 fF. The differential code counts as above 30 fF at 149 or more
or 106 or less with RANGE low, and at 138 or more or 117 or less with RANGE
high. The thresholds are derived in section 3.18 of the design notes.

.. list-table::
   :header-rows: 1
   :widths: 10 42 24 24

   * - STATUS
     - Touch status
     - CM_CODE
     - CODE
   * - 0
     - A, not touched
     - 153 or less
     - inside the band
   * - 1
     - B, fully touched by finger
     - 218 or more
     - any
   * - 2
     - C, partly touched (Y)
     - 154 to 217
     - inside the band
   * - 3
     - D, partly touched (X)
     - 153 or less
     - outside the band
   * - 4
     - E, partly touched (X and Y)
     - 154 to 217
     - outside the band

The band is 107 to 148 with RANGE low and 118 to 137 with RANGE high.

CM_EN must be high for the common-mode start-up time (row cm_startup)
before START. With CM_EN low at START the common-mode channel is powered
down, a conversion takes 42 CLK periods, and CM_CODE and STATUS read 0.
Unequal plate parasitics are held up to C_cm = 250 fF, where CM_CODE
reaches 255; a larger C_cm reads as fully touched, and the sense pins'
common mode is then no longer held.

3. Operating conditions
=======================

The channel is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - CLK frequency
     -
     - 200
     -
     - kHz
   * - VR, VREFP
     -
     - 0.9
     -
     - V
   * - VREFN
     -
     - 0
     -
     - V
   * - IBIAS
     -
     - 5
     -
     - uA
   * - CP1 = CP2, specified
     -
     - 100
     -
     - pF
   * - CP1 = CP2, swept by the model
     - 1
     -
     - 1000
     - pF
   * - Conversion time, 42 CLK periods
     -
     - 210
     -
     - us

A conversion is one reset cycle, 32 OSA steps, eight SAR cycles and a done
cycle. The CDAC samples the held output inside the hold phase of the last
OSA step.

4. Results by corner
====================

The CI corners are listed below. Every row of the specification is judged
at each of them unless the row names fewer.

.. include:: generated/corners.rst

The results of every row are listed below. The View column says what was
simulated for the row: the extracted core with the other blocks as
schematics, the schematic, the model, or the logic. Rows that are missed
or not yet measured are shown as such, and section 10 gives the open
items with their reasons.

.. include:: generated/results.rst

5. Transfer and linearity
=========================

The codes of the transistor conversions of the convert, range1, fullscale
and fastcold benches are plotted below against their ideal. Codes beyond
the ideal's rail sit on the rail.

.. include:: generated/codes.rst

The transfer curve and the INL over the full code range on both ranges
come from the real-number model, because a full-code sweep is too long in
transistors.

.. include:: generated/model_transfer.rst

6. Gain error against the parasitic
===================================

The gain error at CP1 = CP2 = 100 pF and the code shift from 10 pF to
100 pF are rows of section 4. The model sweeps the parasitic from 1 pF to
1 nF. The excitation common-mode charge raises the sense nodes by about
C0 x VR / CP, where C0 = (C1 + C2) / 2, which gives a gain error of about
-C0 / CP at low parasitic.

.. include:: generated/model_cp_sweep.rst

7. Noise
========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate. It is the noise on the OTA input
node when the hold switch opens at the end of ph1, from .noise of the hold
loop, multiplied by (CP + C1 + C_D) / VR to refer it to the input.

.. include:: generated/noise.rst

Transient check
---------------

A transient run checks the estimate with two of its sources. The front end
runs at tt up to the held output, on the schematic core, with seeded
random sources sized from .noise. One source sits in series with each OTA
input, at the white floor of 17.1 nV/rtHz across the input pair from an
open-loop .noise of the OTA. A current source across each hold switch S1
carries the thermal noise of its 8.0 kOhm on-resistance while ph1 is high,
so that S1 leaves its own kT/C sample when it opens. Each source holds a
value for 10 ns. The other devices are silent. The held output is read
after 4 OSA steps at 10 pF and 32 steps at 100 pF, with dC = +40 fF, on
eight seeds. Its spread is referred to the input at VR / C_D, with the
C_D replica of 180.1 fF, and is given with its standard error. The figures
come from ``make noise-transient`` at commit 5f6632f
(``doc/noise_transient.csv``).

.. list-table::
   :header-rows: 1
   :widths: 14 22 24 22

   * - CP1 = CP2
     - Held output spread (mV rms)
     - Transient, 8 seeds (fF rms)
     - .noise estimate (fF rms)
   * - 10 pF
     - 4.60
     - 0.92 +/- 0.25
     - 1.91
   * - 100 pF
     - 8.37
     - 1.67 +/- 0.45
     - 18.8

The transient figure grows 1.8 times from 10 pF to 100 pF, where the
estimate grows 9.8 times. The noise on BP from .noise is the same at both
parasitics (168.6 and 168.5 uV), so the growth of the estimate comes from
its referral alone, which assumes that the held output follows the noise
frozen on BP in full in every step. At 100 pF it follows only a part of
it, so the estimate's 100 pF figure is too high by most of its tenfold
growth (design note 1.24). No referral from .noise was found that agrees
with both transient figures, so the noise row keeps the estimate. The
transient figures count the OTA and S1 only. The pin isolation switches
and the switches that park unused C_D units, which make most of the
estimate's noise on BP, and the CMFB are silent in them, so neither
figure is yet the whole noise of a conversion at 100 pF.

At 10 pF the OTA's source alone gives 0.89 +/- 0.24 fF and the S1 source
alone 0.11 +/- 0.03 fF. With the sources held for 5 ns the 10 pF figure
reads 0.63 +/- 0.17 fF, within the sampling error of the 10 ns figure.
These come from ``make noise-transient-sources`` and ``make
noise-transient-step`` at commit 6f1313b, eight seeds each, schematic
core, tt (``doc/noise_transient_ota.csv``, ``doc/noise_transient_s1.csv``
and ``doc/noise_transient_half.csv``).

8. Power
========

.. include:: generated/power.rst

9. Area and layout
==================

.. include:: generated/area.rst

The layout of the drawn core is shown below (``make layout-png``).

.. figure:: osa_core_layout.png
   :width: 60%

   Layout of the OSA core: OTA, CMFB and OSA network.

10. Open items
==============

.. include:: generated/open_items.rst
