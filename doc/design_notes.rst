.. ----------------------------------------------------------------------------
.. design_notes.rst   Design failures met while building the channel
.. ----------------------------------------------------------------------------

====================
Noocel design notes
====================

Each note gives the symptom, its cause, the fix and the run that showed it.
Runs are ``signoff sim signoff/noocel.toml BENCH --corner C`` on the
schematic unless a note says otherwise; block development runs used the
same decks with one parameter changed by hand, and their decks are not kept.

1. Front end (ota, cmfb, osa_network)
=====================================

The notes of this section and the next come from the development runs of
each block, made with block decks that are not kept; the figure after each
fix is from the bench named in its Run line.

1.1 Fold-source mirror and finger width
---------------------------------------
Symptom: the fold-source currents missed their ratio to the bias diode.
Cause: the diode and the fold sources had different finger widths, so the
ratio was not the ratio of total widths.
Fix: every device of the mirror uses 2 um fingers and the ratio is set by
the finger count (ota.sch, M3, M4, MPB).
Run: OTA operating point in the ota_loop deck at tt.

1.2 vbn replica without its cascode
-----------------------------------
Symptom: the output common mode settled off VCM.
Cause: the sink replica that sets the CMFB reference vbn had no cascode, so
its drain sat at a different voltage from the real sinks.
Fix: a replica branch with its own cascode (MNRC over MNRS, fed from MPRC).
Run: startup at tt, common mode at the end of the run.

1.3 Sinks in triode at ss_cold
------------------------------
Symptom: the OTA gain fell to 63 dB at ss_cold.
Cause: too little drain headroom for the sinks at 1.62 V.
Fix: L = 2 um sinks with a separate cascode bias (MNY over MNX); the gain
is now near 71.5 dB at zero output and 57 dB at +/-0.45 V a side at ss_cold.
Run: OTA operating point at ss_cold.

1.4 PMOS cascodes at ss_cold
----------------------------
Symptom: the output swing at ss_cold fell short of VCM + 0.45 V.
Cause: regular-Vt PMOS cascodes need too much headroom at 1.62 V.
Fix: low-Vt PMOS cascodes (M5, M6) biased from MPY over MPX.
Run: OTA operating point over the output swing at ss_cold.

1.5 TX driver from VR
---------------------
Symptom: the TX driver's second stage, fed from VR = 0.9 V, was slow.
Cause: regular-Vt devices with 0.9 V of gate drive.
Fix: low-Vt devices in the second stage, well at VR.
Run: TX edges in a front-end deck at ss_cold.

1.6 CMFB sense pair opening with the hold switch
------------------------------------------------
Symptom: a step on the held output at the end of ph1.
Cause: pair A of the CMFB (sense capacitors to the outputs) opened on the
same edge as the HP to BP switch.
Fix: pair A opens on ph1 delayed by about 3 ns (cmfb.sch, M7 to M14 with
their delay loads).
Run: front-end deck at tt.

1.7 VCM divider current
-----------------------
Symptom: the VCM divider drew more than its share of the power budget.
Cause: too short a divider.
Fix: 2 x 400 kOhm of res_high_po (L = 400 um) with split MIM decoupling, so
that VCM still follows the supply ramp.
Run: startup at tt.

1.8 Gain error of the replica return against the trace delay
------------------------------------------------------------
Symptom: with the front end alone, driven by bench phases, the gain error at
CP = 100 pF was -7.6 % with xon returning at the same time as tx_drv rose,
and -5.1 % with xon 100 ns later.
Cause: C_X returns its charge at the pin AP, behind the 1 kOhm trace from
CP, while TX's charge enters at the cell (case R1 of the review). The rest
of the error was not traced in the front-end deck; with the clock generator
in the loop it is gone.
Fix: clockgen delays xon by about 100 ns after tx_drv rises (216 kOhm and
713 fF, section "Replica return"). The whole channel reads -0.15 % at tt
in the gain runs of the convert bench (note 3.7).
Run: the front-end deck at tt with xon lags of 0 and 100 ns, and with C_X
1 % larger, which moved the gain error by -0.93 %; convert at tt.

1.9 Gain error against the trace resistance
-------------------------------------------
Symptom: the gain error followed the trace resistance R_t of the sensing
cell. The front-end bench (tt, CP = 100 pF, reltol = 1e-4 with Gear, pin
isolation held closed) read the figures in the table below, and the whole
channel at the previous netlist read +2.28 % at 0 Ohm and -0.15 % at
1 kOhm.
Cause: C_X returns its charge at the pin AP while the excitation charge
enters at the cell plate, so the pin carries a pulse of area q_X x R_t that
the partly settled ph2 loop integrates. The xon lag cancels it for one
R_t x CP only, and the lag itself is integrated when R_t is small.
Fix: each sense node is split into the pin and an internal node AI. C_OSA
and C_D hang on AI, C_X and the ph3 ground switch on the pin, and an NMOS
switch (0.84/0.15, gate blankb) joins them. The switch is open while blank
is high, from the rise of ph2 until about 60 ns after xon falls, so the
excitation and replica charges meet on the pin and the cell plate while
the OTA holds its output in a fast loop through C_D and AI. The switch's
opening and closing charges cancel to first order. A half-size dummy on AI,
driven by blank, was tried and removed: with it the transfer configuration
of cmfb_loop lost its crossing at ff_hot (the loop gain held exact zeros),
and the hold-switch shift of three mismatch seeds did not change without it.
Run: ``frontend.py trace_sweep`` on the schematic, tt, before and after.

The gain errors before and after the pin isolation are listed below, in
percent. "Before" is the previous core with the isolation switch held
closed, at the default tolerance and at reltol = 1e-4 with Gear; "after" is
the committed core at the tight tolerance. The whole channel at tt reads
+0.197 % at 0 Ohm after the change (convert bench), against +0.196 % from
the front-end bench.

=============  ================  ===============  ==========
R_t (kOhm)     before, default   before, tight    after (%)
=============  ================  ===============  ==========
0              +3.05             +0.81            +0.196
0.5            +2.00             not run          +0.109
1              +0.51             -1.24            +0.050
2              -3.20             not run          -0.042
=============  ================  ===============  ==========

1.10 Hold-switch charge turned into gain error
----------------------------------------------
Symptom: with the pin isolated and the hold switch S1 at 12/0.15 and
24/0.35, the gain error read -1.98 % at 0 Ohm (front-end bench, tt,
CP = 100 pF, reltol = 1e-4 with Gear).
Cause: S1 leaves a common-mode charge on BP and BN when ph1 falls. With the
outputs about 98 mV either side of VCM, the two OTA halves answer that kick
unequally, and the differential voltage stored on C_OSA moved by about
7 uV at 196 mV of held output. The ph2 loop returns AP - AN by that amount,
which leaves 0.7 fC a step in CP, 2 % of the signal charge.
Fix: S1 is a minimum LVT gate (n 0.42/0.15, p 0.42/0.35). The former wide
gate stays in parallel as S0 on rst, so the reset loop keeps about 1 kOhm.
The gain error read +0.20 % after the change. C_OSA was then doubled to
eight 20.77 um units a side (note 1.11).
Run: probes of BP, BN, AI and the outputs over the last OSA step of the
front-end bench at tt.

1.11 Hold-switch charge against CP
----------------------------------
Symptom: seed 1 of the offset bench at tt held -7.95 mV (code 129) at
CP = 10 pF and -52.8 mV (code 135) at 100 pF.
Cause: the charge that S1 leaves on BP and BN must be returned in ph2 by
moving AP by q / C_OSA, which costs (CP + C1 + C_D) / C_D times more at the
output. The 12/0.15 and 24/0.35 gate left about 0.3 fC of mismatch.
Fix: the minimum S1 of note 1.10 and C_OSA of 6.9 pF. The hold loop keeps
68.9 deg of phase margin at ss_cold (ota_loop), against 87.7 deg before;
with the minimum S1 and the 3.5 pF C_OSA it read 66.1 deg.
Run: ``frontend.py frontend`` with fixed-seed mismatch at tt on the
schematic, the held outputs at 10 pF and 100 pF turned into LSB.

The shift is not yet within 1 LSB as mean plus or minus three sigma. The
three attempts are listed below; the figures are the shift from 10 pF to
100 pF at dC = +40 fF, in LSB.

=====================================  ============  ==========================
Core                                   Samples       Shift (LSB)
=====================================  ============  ==========================
wide S1, C_OSA 3.5 pF                  seed 1        6 codes (offset bench)
minimum S1, C_OSA 3.5 pF               seeds 1-6     mean 0.09, sigma 0.20
minimum S1, C_OSA 6.9 pF (committed)   seeds 1-4, 6  mean 0.14, sigma 0.64
=====================================  ============  ==========================

The second row ran at the default tolerance; three of its seeds rerun at
the tight tolerance read 0.36, -0.17 and -0.10. The committed core ran at
the tight tolerance and its worst seed read +1.04 (seed 3). The OTA and
CMFB take the same mismatch draws in both cores, because they are
instantiated first, while the draws of osa_network and the blocks after it
move when C_OSA gains units. The same draws with C_OSA made of four larger
units (6.9 pF) read -0.28 and +0.16 on seeds 2 and 3, against -0.17 and
-0.10 at 3.5 pF. The spread therefore comes from a mismatch draw in
osa_network or a later block, not from the value of C_OSA, and S1 alone
accounts for about 0.23 LSB of sigma by hand. The device that sets it is
not traced yet.

Trace. Runs without mismatch (front end at tt on the core's schematic,
dC = +40 fF, Gear at reltol = 1e-4 and trtol = 70) read a shift of +0.146
LSB, the mean of the row. One deliberate change at a time moved it by:

=======================================================  ================
Change                                                   Shift moves by
=======================================================  ================
1 mV in series with the OTA's input                      -0.235 LSB
S1's NMOS on the P side 20 % wider (0.504 um)            -0.521 LSB
one unit of C_H, C_OSA or a CMFB capacitor 1 % larger    under 0.005 LSB
=======================================================  ================

The OTA's offset passes the hold phase 1:1 (C_H samples OUTP against VCM
in ph2 and is put back against BP in ph1) and each ph2 removes only the
share s of it, so the held output carries V_OS / s: 2.70 mV a mV at 100 pF
and 1.05 at 10 pF, as model note 5.3 gives. The OTA alone in differential
unity feedback (an ideal common-mode loop, 40 fixed seeds at tt, DC) has
an input offset sigma of 1.69 mV, which is 0.40 LSB of shift sigma against
the 0.46 LSB of the row; the rest, about 0.23 LSB, fits the charge of S1.
With the input pair at four times its area (W = 200 um, L = 0.5 um) the
OTA's sigma reads 1.09 mV, with the fold sources at four times their area
(W = 64 um, L = 4 um) 1.50 mV, and with both 0.87 mV. Both together would
bring the shift sigma to about 0.30 LSB, so mean plus three sigma to about
1.05 LSB: still at the limit, with the drawn core's input pair and fold
sources redrawn at four times their area and the OTA's loop rerun. That
change is not made; the row stays listed.
Run: the front end at CP = 10 pF and 100 pF with each change above, and
the OTA offset deck with 40 seeds for each size, outside CI.

1.12 Tolerance of the front-end runs
------------------------------------
Symptom: the same front-end run read different held outputs at the default
tolerance and at reltol = 1e-4 with Gear: 0.45 % against -1.98 % of gain
error with the wide S1, and 1.89 % against 0.24 % on mismatch seed 6 with
the minimum S1.
Cause: the held output builds over 32 steps from charges of a few aC a
step, as in note 3.7.
Fix: the front-end benches run at reltol = 1e-4 with Gear, about 3.3 CPU
minutes a run at tt. Gear at the default reltol read 0.12 % of gain and
0.03 LSB of shift away from the tight run on seed 6, at 1.5 CPU minutes.
Run: ``frontend.py frontend`` at tt, nominal and seed 6.

1.13 OTA gain over the output swing
-----------------------------------
The open-loop gain of the OTA at 0.45 V a side falls from about 71 dB at
zero output to the figures in the table below (``benches/ota_swing.sp``,
schematic, run by hand with the corner's models). It misses the 70 dB
budget of the plan at 0.45 V a side at every corner and is near 44 dB at
105 C and 1.62 V. More gain at full swing needs a larger OTA change
(longer cascodes or gain boosting), which is not made here.

=======================  =======  =========  =========
Corner                   0 V      0.376 V    0.45 V
=======================  =======  =========  =========
tt                       71.9     64.9       58.8
ss_cold                  71.6     64.4       57.2
ss, 105 C, 1.62 V        70.3     51.8       44.8
ff, 105 C, 1.62 V        69.0     49.8       43.8
ff_hot                   71.5     64.7       59.4
=======================  =======  =========  =========

1.14 Output common mode and the CDAC sampling
---------------------------------------------
In the front-end bench at tt the output common mode averaged -0.4 mV from
VDD/2 over the OSA cycles and +0.15 mV when the top plates opened. When
sample rises in cycle 32 the discharged top plates pull OUTP to -15 mV and
OUTN to 46 mV, and the common mode takes 1.7 us to return within 5 mV, of
the 2.33 us that sample is high. The held output is not disturbed at tt,
but the margin is small. The top plates are now precharged by the logic
(note 3.9).
Run: ``frontend.py frontend`` deck at tt with the outputs saved, default
tolerance, before the precharge.

1.15 Noise estimate
-------------------
The .noise estimate of ``noise.py`` reads 1.89 fF at CP = 10 pF and
18.5 fF at 100 pF at tt (schematic). The hold loop with C_OSA doubled
and the minimum S1 reads more than the previous 1.47 fF: C_OSA at 6.9 pF
with the wide S1 read 1.73 fF, so the frozen noise is not the kT/C of
C_OSA alone. The stretch goal of 0.5 fF stays missed.
Run: ``noise.py`` at tt on the schematic.

1.16 Gain error under mismatch
------------------------------
With fixed-seed mismatch of every device, C_D against C_X included, the
gain error of the committed core at tt read 0.131, 0.211, 0.197, 0.316 and
0.221 % on seeds 1 to 4 and 6: mean 0.215 % and sigma 0.066 %, so mean plus
or minus three sigma spans 0.02 to 0.41 %. Seeds 5 and 7 to 10 were not run.
Run: ``frontend.py frontend`` with mismatch at tt, tight tolerance,
schematic.

1.17 CMFB ripple from the spine order of the drawn core
-------------------------------------------------------
Symptom: the first drawn core matched LVS, but its output common mode
rippled by 42 mV peak to peak at the CMFB clock and never stayed within
10 mV of VDD/2, where the schematic ripples by 1 mV and settles in 10.1 us.
Cause: the vertical metal3 lines that join the rows were in alphabetical
order, so cmfb ran beside cph1 (14 fF) and outp beside ph1 over the whole
height of the core.
Fix: ground lines between the analog lines, the switching nets in a group of
their own beyond the supplies, and in every row channel a ground track
between analog and switching tracks (layout/osa_core.tcl). The largest
coupling of an analog net to a switching net is now 0.9 fF (bn to ph1b,
inside S1), and the ripple is 1 mV.
Run: core_startup at tt on the extracted core, signoff/osa_core.toml.

1.18 Gate contacts of 0.15 um fingers
-------------------------------------
Symptom: LVS of the first drawn core found outp, outn, ph1, ph2 and rst
shorted together.
Cause: the kit generator staggers the gate contacts of 0.15 um fingers to
both sides of a multi-finger device, so the drain and source strips, led
upwards to their tracks, met gate contacts on top.
Fix: the 0.15 um switches of the network (S1, S2, S3) are placed one finger
at a time, which LVS merges again, and the script stops on a gate contact
above the channel.
Run: signoff extract signoff/osa_core.toml osa_core.

1.19 Sense node beside the opposite output in a track channel
-------------------------------------------------------------
Symptom: the extracted core coupled AP to OUTN by 11.3 fF but AN to OUTP by
only 1.1 fF. A coupling from a sense node to the opposite output acts as a
negative part of C_D, 6 % of the 181.6 fF unit at 5 mV/fF.
Cause: the tracks of each channel were in alphabetical order, so in the
channel of the C_D and C_X units the ap track ran beside the outn track for
104 um.
Fix: a ground track between every two analog tracks of a channel. AP to
OUTN now reads 0.8 fF and AN to OUTP 1.0 fF; the wiring in parallel with
C_D and C_X reads 9.1 and 8.6 fF on the P half and 8.9 and 9.1 fF on the N
half. The total wiring capacitance rose from 5.7 pF to 7.2 pF.
Run: signoff extract signoff/osa_core.toml osa_core, couplings read from
build/extracted/osa_core.spice.

1.20 MIM top-plate metal counted twice in extraction
----------------------------------------------------
Symptom: the channel with the drawn core read a gain error of -5.35 % at
tt, against -0.17 % with the core's schematic, before the pin isolation.
Cause: Magic's extraction adds the metal4 over metal3 overlap of each MIM
unit to the kit's capacitor value, although the unit's own top plate lies
between the two metals: 8.3 fF on a bare 9.34 um unit, 4.6 % of its
181.6 fF, so C_D read about 9 fF large.
Fix: the top-plate contact of every unit is a strip of 5 % of its width
(layout/osa_core.tcl, cap_contact_cover). The wiring in parallel with C_D
fell to 2.2 fF and the gain error to -1.92 %. The strip's own edges still
count about 1.17 fF a unit, which is left in the figures.
Run: convert at tt with the extracted core and the other blocks'
schematics, from a configuration outside the repository, before and after.

1.21 Charge on the floating OTA inputs of the drawn core
--------------------------------------------------------
Symptom: with the drawn core the codes at CP = 100 pF sit 5 to 13 LSB low
at tt (held output offset +39 to +91 mV), while the 10 pF run is within
3 LSB, so the parasitic-shift row fails by 5 to 10 LSB.
Cause: traced by removing the extracted capacitors of chosen nets from the
netlist of the pos conversion at tt, before the pin isolation: without
those on bp, bn, hp and hn the code returned to 156, as on the schematic;
without those on ap and an, or on outp and outn, it stayed at 146. Those
nodes float on C_OSA and C_H, and carried 270 and 200 fF of wiring, mostly
ground shields, against the schematic's 2 fF estimate.
Fix, in part: the floating nets lost their shields and keep empty tracks
about them, which halved their wiring (bp 276 to 142 fF). The code did
not recover (142), and the halves differed (bp to hn 6.0 fF, bn to hp
1.2 fF); the nets now sit in mirrored order. With the frozen front end
(eight C_OSA units a side, whose bottom plates alone put about 110 fF on
bp) the channel reads codes 143 and 86 (ideal 155.9 and 99.1), a gain
error of -1.00 % and a shift of -10 LSB. In single pos conversions of
that core the code is 143 as drawn, 153 without the wiring of bp and bn,
145 without that of aip and ain, and 143 without that of hp and hn. The
OTA inputs carry the error. The load itself was not the cause: the
coupling of the TX driver into these nets was, as note 1.22 traces.
Run: convert at tt with the extracted core, as in 1.20; single pos
conversions with edited netlists for the trace.

1.22 TX driver beside the OTA inputs
------------------------------------
Symptom: with the extracted core the front-end bench at tt read held
outputs of -106.8 mV (dC = +40 fF, CP = 100 pF), +288.8 mV (-40 fF) and
-178.1 mV (+40 fF, CP = 10 pF), where the schematic reads -200.5, +200.5
and -199.1 mV. The offset of about +91 mV at 100 pF put the code 13 LSB
off and the 10 to 100 pF shift at -10 LSB.
Cause: the TX driver (I1, I2) and the range inverter (I3) sat in the middle
of the network rows, and the track of txb ran from the spine over the P
half only. The node swings 1.8 V at every step and coupled 0.79 fF to bp
against 0.38 fF to bn, and 0.93 fF to aip against 0.25 fF to ain. A charge
mismatch on BP against BN reaches the held output about CP / (C_OSA x C_X)
times, so 0.4 fF at 1.8 V gives tens of mV at 100 pF. Deleting only the
couplings between {bp, bn, aip, ain} and {txb, tx} from the netlist of one
pos run at tt moved its held output from -106.8 to -197.2 mV. The floating
nets were also drawn unlike their mirrors. Their P stubs ran further than
the N stubs, mirrored devices with an even finger count had drain and
source exchanged, the ain tracks started 16 um further left than the aip
tracks, and a ground track lay beside one outer half of the group only.
Fix: in layout/osa_core.tcl, I1, I2 and I3 moved to the end of the clock
rows of the CMFB, with I2P in a VR well of its own, so that txb, tx and
tx_drv no longer enter the network rows. A mirrored device with an even
finger count keeps its strip order, which is already its mirror image. The
stubs of the floating nets run across the whole floating group, their
tracks start at the first floating spine line, and the group has a ground
track on both outer sides and a ground line after its last spine line.

The extracted couplings before and after the fix are listed below, in fF,
as P half / N half.

======================  ===============  ===============
Coupling                Before           After
======================  ===============  ===============
txb to bp / bn          0.791 / 0.375    none
txb to aip / ain        0.928 / 0.251    none
rstb to bp / bn         0.800 / 0.757    0.801 / 0.801
hp to bp, hn to bn      25.72 / 20.73    30.41 / 29.77
hp to outp, hn to outn  26.66 / 19.56    27.78 / 27.80
vss to aip / ain        96.5 / 102.2     106.7 / 106.7
bp / bn, all wiring     246.5 / 243.4    262.6 / 262.2
aip / ain, all wiring   181.8 / 185.3    196.0 / 196.5
======================  ===============  ===============

The extraction finds no coupling from txb, tx or tx_drv to any floating net
now, and no switching net differs by more than 0.001 fF between bp and bn,
or between aip and ain. The wiring in parallel with C_D reads 2.33 and
2.02 fF (aip to outp, ain to outn) and that with C_X 2.06 and 2.01 fF (ap
to xp, an to xn), as before.

The front-end figures after the fix are listed below, each as extracted
core / schematic core.

===============  =================  =================  =================
Figure           tt                 ss_cold            ff_hot
===============  =================  =================  =================
held_pos_mv      -198.07 / -200.53  -174.03 / -175.62  -226.92 / -230.07
held_neg_mv      +197.98 / +200.52  +173.95 / +174.15  +227.01 / +229.95
held_pos_10p_mv  -197.20 / -199.11  -173.58 / -173.18  -225.72 / -227.76
gain_error_pct   -0.92 / +0.33      -0.98 / -0.47      -0.95 / +0.38
shift_lsb        +0.12 / +0.20      +0.06 / +0.35      +0.17 / +0.33
===============  =================  =================  =================

The held outputs are now symmetric, and the shift is within 0.2 LSB at
every corner. The 1.2 % left against the schematic at tt is a gain loss,
which matches the 2.0 to 2.3 fF that the extraction counts in parallel with each
181.6 fF C_D unit (note 1.20), and it leaves the front-end gain error
within 0.1 % of the specification's -1 % limit.
Run: frontend at tt, ss_cold and ff_hot with the extracted core and with
--schematic; couplings read from build/extracted/osa_core.spice after
signoff extract signoff/osa_core.toml osa_core; signoff run
signoff/osa_core.toml passes, with the core start-up at 7.8 to 12.6 us.

1.23 MIM contact strip counted in parallel with C_D
----------------------------------------------------
Symptom: with the drawn core the convert bench read a gain error of
-0.97 % at tt and -1.05 % at ss_cold, against -0.15 % and -0.47 % with
the core's schematic, while the held outputs were symmetric (note 1.22).
Cause: the extraction counted 2.33 and 2.02 fF between aip and outp and
between ain and outn, beside each 181.6 fF C_D unit. About 1.2 fF of that
came from the edges of the top-plate contact strip, which ran the whole
length of every unit (note 1.20). The kit's extraction rules keep the MIM
plate on a plane of its own, so metal4 over the plate still counts
against the metal3 bottom plate below it, although the top plate lies
between them.
Fix: the contact of every MIM unit keeps only its top micron, where the
stub to the channel leaves (layout/osa_core.tcl, cap_contact_keep). The
contact carries only the plate's charge, so its length sets no figure.
The wiring in parallel with C_D fell to 0.88 and 0.58 fF, and that with
C_X to 0.62 and 0.56 fF. The first cuts failed DRC: erasing the contact
layer also erased the MIM plate under it (capm.1, capm.7), and the metal4
left about the cut, or painted across to the bottom plate's end contact,
gave slivers (met4.1) and shorted the plates. The script now paints the
plate back and takes only the metal4 about the contact.

The convert bench on the extracted core reads, before and after the fix:

========================  ===============  ===============  ===============
Figure                    tt               ss_cold          ff_hot
========================  ===============  ===============  ===============
gain_error_pct, before    -0.97            -1.05            -0.86
gain_error_pct, after     -0.14            -0.32            +0.09
codes pos / neg, after    156 / 99         153 / 102        160 / 95
ideals pos / neg, after   155.93 / 99.08   152.49 / 102.51  160.09 / 94.91
========================  ===============  ===============  ===============

Run: convert at tt, ss_cold and ff_hot with the extracted core (the CI
run of a477198 before, ``signoff sim signoff/noocel.toml convert`` after);
couplings read from build/signoff/osa_core/netlists/osa_core.spice after
``signoff run signoff/osa_core.toml --only drc,lvs,pex``, which passes.

1.24 Noise estimate against a transient with seeded sources
-----------------------------------------------------------
Symptom: the .noise estimate reads 1.91 fF at CP = 10 pF and 18.8 fF at
100 pF at tt. A transient of the front end with seeded sources for the
OTA's input noise and the thermal noise of S1, sized from .noise, reads
0.92 +/- 0.25 fF and 1.67 +/- 0.45 fF on eight seeds, so the estimate
grows 9.8 times with CP where the transient grows 1.8 times.
Cause: the noise on BP from .noise does not depend on CP (168.6 and
168.5 uV), so the estimate's growth is its referral through
(CP + C1 + C_D) / C_D alone. That referral assumes that each step's noise
reaches the held output in full. At 100 pF the transfer loop crosses over
at 31 kHz against 270 kHz at 10 pF (loop gain at the OTA input, ota_loop
wiring in the transfer configuration), and one transfer removes only
s = 0.30 of an error, against 0.94 at 10 pF (model bench, note 5.3). The
step equation of the model gives two bounds for noise added once a step.
Noise added at the output in the hold accumulates to 1 / sqrt(s (2 - s))
of itself, 1.40 times at 100 pF and 1.00 times at 10 pF, so it would grow
1.4 times from 10 to 100 pF. Noise frozen on BP and carried by the next
transfer at (CP + C1 + C_D) / C_D, of which s reaches the output, would
grow 4.4 times. The transient's 1.8 +/- 0.7 lies between them, nearer the
first, and neither is the estimate's 9.8.
The two also differ in what they count at 10 pF. Of the estimate's noise
on BP, 39 % of the power comes from the pin isolation switches MIP and
MIN, 35 % from the S7 switches that park the unused C_D units at VCM and
5 % from S4, against 4 % from the OTA's input pair and 3 % from S1, and
85 % of it lies above 100 MHz (.noise of ``noise.sp`` with its summary by
device). The first three sit on the sense node's side of C_OSA, and the
charge of BP moves only through S1 when it opens, so their noise at that
instant is not all kept. In the transient the OTA makes 0.89 of the
0.92 fF and S1 0.11 fF. The OTA's share of the estimate is about 0.4 fF,
so its noise also reaches the held output through the transfer, which an
estimate at the end of ph1 does not see.
The sources also moved the mean of the held output at 100 pF. Without
sources, on the same time grid, the held output reads -199.08 mV at
10 pF and -200.20 mV at 100 pF. With both sources the mean of the eight
seeds reads -199.52 mV at 10 pF, 0.3 standard errors away, and
-210.54 mV at 100 pF, 10.3 mV or 3.5 standard errors away, with seven of
the eight seeds below the run without sources. The OTA's source alone
reads -213.29 mV at 100 pF on three seeds, so the shift comes with it.
The cause was not found.
Fix: none to the circuit. The noise row stays the .noise estimate, whose
100 pF figure is too high by most of its tenfold growth. No referral from
.noise was found that agrees with both transient figures within their
errors, so ``benches/noise.py`` is unchanged, and the datasheet gives the
transient figures beside the estimate. The 100 pF transient figure is
under 2 fF, so the hold loop was not changed.
The sources were sized as follows. The OTA's input noise has a white floor
of 17.1 nV/rtHz across the pair (open-loop .noise of the OTA in the hold
configuration, ``benches/noise_sources.sp``), with 22.0 nV/rtHz at
100 kHz and 113 nV/rtHz at 1 kHz, so its flicker corner is near 65 kHz.
From 1 kHz to the hold loop's noise bandwidth of about 6 MHz the flicker
adds about 10 % of the white power, 5 % of the rms, before the step to
step differencing of the OSA removes its slow part, so the sources are
white. S1 conducts 124.6 uS (8.0 kOhm) at the end of ph1, and its thermal
noise enters as a current across the switch while ph1 is high, so that S1
leaves its own kT/C sample when it opens. The fastest pole is S1 into C_H
in series with C_OSA, about 11 ns. A value held for a step T into one pole
of time constant tau gives (2 tau / T) tanh(T / (2 tau)) of the variance,
94 % at 10 ns and 98 % at 5 ns, and more than 99 % for the hold loop at
4.0 MHz. Halving the step moved the 10 pF spread from 0.92 +/- 0.25 to
0.63 +/- 0.17 fF, within the sampling error of eight seeds and downward,
so 10 ns does not leave noise out.

===========================  ==============  ======================
Run, tt, schematic core      10 pF (fF rms)  100 pF (fF rms)
===========================  ==============  ======================
.noise estimate              1.91            18.8
Both sources, 10 ns step     0.92 +/- 0.25   1.67 +/- 0.45
Both sources, 5 ns step      0.63 +/- 0.17   not run
OTA source alone, 10 ns      0.89 +/- 0.24   not run
S1 source alone, 10 ns       0.11 +/- 0.03   not run
OTA source alone, 3 seeds    not run         1.42 +/- 0.71
===========================  ==============  ======================

Run: ``make noise-transient`` at commit 5f6632f, ``make
noise-transient-step`` and ``make noise-transient-sources`` at commit
6f1313b, eight seeds each, CP1 = CP2, dC = +40 fF, 4 OSA steps at 10 pF
and 32 at 100 pF; the ``noise_transient_reference`` bench of
``benches/noise_transient.toml`` at 6f1313b for the run without sources,
and its ``noise_transient_ota_100p`` bench at f8b0180 for the OTA's
source alone at 100 pF; ``noise.py`` at tt for the BP noise, and an ac
run of the ``ota_loop.sp`` wiring with ph2 closed at RANGE = 0, CP = 10
and 100 pF, for the transfer crossovers.

2. Clock generator
==================

2.1 Net name collision
----------------------
Symptom: two phases that must differ moved together in the first netlist.
Cause: two labels of the same name in different sections of the schematic.
Fix: the internal nets of the CMFB section are named apart.
Run: clockgen at tt.

2.2 xon lag jitter
------------------
Symptom: the lag from tx_drv to xon varied from cycle to cycle.
Cause: the deck's step was too coarse for an RC delay read by a slow
inverter.
Fix: the deck limits the step to 2 ns; the lag is read in three cycles and
spreads over 61.6 to 126.7 ns across the corners and crossings: 72.9 ns at
ff_hot, 125.7 ns at ss_cold and 61.6 ns at ff, -40 C, 1.98 V with low R and
C, below the project's own row of 70 ns (2.9).
Run: clockgen at all corners and the crossings of crossings/crossings.toml,
with the next stages as loads (schematic).

2.3 xon before ph3 in one step
------------------------------
Symptom: xon appeared to rise before ph3.
Cause: the integrator's default truncation tolerance let both edges fall in
one step; it was an artefact of the run.
Fix: the clockgen deck sets trtol = 1.
Run: clockgen at ff_hot.

2.4 Idle leakage
----------------
Symptom: the idle current with CLK stopped was high at ff_hot.
Cause: minimum-length logic devices.
Fix: L = 0.18 um for the logic devices.
Run: clockgen at ff_hot (idle_na).

2.5 xon spread over corners
---------------------------
Symptom: the xon lag spread too far over the crossings.
Cause: the delay's capacitance was mostly gate capacitance, which moves with
the process.
Fix: a 19 fF MIM capacitor on the sense node dominates it.
Run: clockgen at the crossings.

2.6 Enable latch flipping in the whole channel
----------------------------------------------
Symptom: at ss_cold one of three conversions read 159 for an ideal 152.5;
with the trapezoidal integrator, another opened the sampling switches at
22.5 us and never sampled at all.
Cause: the latches that hold en_sample and en_sar past the CLK rise used a
clocked transmission gate as feedback. In the whole channel the simulator
takes steps of several ns, and in the step where ck_settle fell the solution
jumped to the latch's other stable state, so sample rose again during the
SAR cycles (at 212.5 us in the failing run) and reset the top plates. The
clockgen deck, with its 2 ns steps, did not show it at ss_cold.
Fix: the clocked feedback is replaced by an always-on weak keeper (L = 2 um)
that the input gate overdrives; the hold no longer switches the feedback.
Run: convert at ss_cold before the fix (code 159 at +40 fF and 100 pF) and after it (153 for an ideal 152.5), both with Gear.

2.7 Comparator output latch balanced at power-up
------------------------------------------------
Symptom: the supply current at tt read 71 uA in some runs and 47 uA in
others, with the same netlist and the same codes; the extra 28 uA lasted
from the supply ramp until the third SAR cycle.
Cause: the NAND SR latch at the comparator output is symmetric and was only
clocked in the SAR cycles. From a supply ramp with no initial conditions the
simulator could leave it on its balanced point, both outputs near 0.84 V,
with both NAND stacks conducting. Implicit integration with steps of many
ns damps the growth that would tip it over in silicon.
Fix: clockgen also clocks the comparator in every reset cycle
(cmp_clk = ckb and (en_sar or en_rst)), so the latch is decided before each
conversion. The logic reads no decision outside the SAR cycles.
Run: convert at tt, 127.95 uW before and 86.0 uW after; a 20 us run of the
same deck with and without xtrtol = 7, which left the latch balanced and
decided.

2.8 Sample pulse in a SAR cycle at the fast cold crossing
---------------------------------------------------------
Symptom: at ff, -40 C, 1.98 V with low R and C, conversions at dC = +100 fF
and -130 fF (CP = 100 pF) read 223 and 16 for ideals 208.97 and 21.59,
while the held outputs were within 1 % of ideal. sample rose to 1.97 V for
about 4 ns in the fourth SAR cycle, just after ck_settle fell, and
reconnected the CDAC top plates.
Cause: the en_sample latch of 2.6 was still a transmission gate whose held
node only a weak keeper (L = 2 um) drove once the gate closed. The channel's
integrator crossed the fall of ck_settle in one step of 6.4 ns, and in the
next step the held node stood at 0.96 V and sample_en at 1.96 V. A held node
that the input gate overdrives can be left anywhere by a large step. The
clockgen bench did not show it, with plain capacitors or with the next
stages: the old latch in the loaded bench read extra_edges = 0 at the same
crossing, with 2 ns steps and with the channel's steps.
Fix: the en_sample and en_sar latches are gated NAND latches. ck_settle
gates the enable and its inverse into a set and a reset NAND, and two
cross-coupled NANDs hold the state, so every node is driven by a full gate
at all times. The clockgen bench now drives the OSA core, the CDAC's
sampling switches and the comparator's clock, with wire estimates.
Run: glitch of crossings/crossings.toml at ff_hot with temp = -40
(schematic), before the fix codes 223 and 16 with sample at 1.97 V in the
SAR cycles, after it 209 and 22 with sample below 0.1 mV.

2.9 xon lag short at the fast cold crossing
-------------------------------------------
Symptom: the xon lag reads 61.6 ns at ff, -40 C, 1.98 V with low R and C,
below the project's own row of 70 ns, while ss at 105 C and 1.62 V reads
126.7 ns against its 130 ns.
Cause: the lag is a 216 kOhm and 713 fF delay read by an inverter. Its RC
alone, at half the supply, spreads from 71.7 ns (ss, low R and C, -40 C) to
137.3 ns (ff, high R and C, 105 C), 1.91 to 1: the product of res_high_po
and the MIM capacitor moves by about 13 % each way over the passive corners,
and the resistor gains about 8 % from -40 C to 105 C. The window of 70 to
130 ns is 1.86 to 1, so no fixed threshold makes an RC lag hold at every
crossing. The present inverter
switches early at ff and late at ss, which keeps the crossed corners inside
but pushes ff at -40 C out.
Attempts: a short deck of the clock generator alone with plain loads ran
to the first OSA step at the three corners and five crossings. Without the
19 fF capacitor on the sense node the lag spread 2.03 to 1 (57.3 to
116.2 ns). A sense PMOS of 0.42/1 um as well gave 1.97 to 1 (52.5 to
103.3 ns). A PMOS-led sense inverter (NMOS 0.42/4 um) gave 2.16 to 1 and an
NMOS-led one (PMOS 0.42/4 um) 2.23 to 1. Rescaling the resistor brings every
corner inside only below 1.86 to 1, so none was kept.
Fix: not found yet. A lag referred to the bias current and VR, a MIM
capacitor charged by a mirrored current up to VR and read by a comparator,
would spread with the MIM corner alone; it needs ibias and vr at the clock
generator.
Run: clockgen at ff_hot with temp = -40 and at the crossings of
crossings/crossings.toml (schematic).

3. Back end and integration
===========================

3.1 START too soon after RST_N
------------------------------
Symptom: no conversion started.
Cause: START arrived before the reset synchroniser had released the logic.
Fix: the channel bench releases RST_N two CLK edges before START is
sampled (RST_N at 2.2 us, START from 8 us), so a conversion starts at
17.5 us.
Run: the back-end development deck at tt.

3.2 Comparator kickback through weak drivers
--------------------------------------------
Symptom: wrong decisions in the back-end deck when the top plates were
driven through weak bench sources.
Cause: the regeneration edge kicked back into the top plates.
Fix: the CDAC units are 39.6 fF, large against the comparator's input
capacitance; the comparator offset is 1.98 mV sigma over 20 samples.
Run: the back-end development deck at tt.

3.3 Integrator and run time
---------------------------
Symptom: one conversion took 3.5 to 3.9 CPU minutes.
Cause: XSPICE lowers the truncation tolerance to 1 when a d_cosim block is
present.
Fix: every channel deck sets xtrtol = 7 (the analog default) and uses KLU.
Gear was tried for every conversion, to damp the step-to-step ringing of
the trapezoidal rule on the logic nodes, and took 2.1 to 2.5 CPU minutes a
conversion; a 60 us run showed that it needs twice the iterations and
timepoints of the trapezoidal rule (27811 against 13552 iterations). The
conversions that only read a code therefore keep the trapezoidal rule and
take 1.25 CPU minutes at tt, and only the three conversions of the
convert bench use Gear (note 3.7). Starting the conversion 5 us earlier
saved about 3 % of the run. Device bypass (note 3.7), abstol = 1e-10, a 200 ns step limit and a
larger itl4 did not serve. The power of 128 uW that the first runs read at
tt came from the balanced latch of 2.7.
Run: one and convert at tt with each setting; 60 us runs of the one bench
with rusage for the iteration counts.

3.4 A co-simulated logic can't be restarted
-------------------------------------------
Symptom: a second ``tran`` in the same ngspice process stopped with "VVP
simulation has already run".
Cause: d_cosim starts Icarus once per process.
Fix: benches/channel.py runs each conversion as its own ngspice process.
Run: convert at tt.

3.5 ngspice control language
----------------------------
Symptom: comparisons written with ``>`` in a control block wrote files named
after the right-hand side; vectors of one analysis were missing in the next.
Cause: ``>`` is output redirection in the control language, and ``let``
vectors belong to the current plot.
Fix: ``gt`` and ``lt`` in comparisons; values carried across plots as
variables (``set x = $&v``).
Run: noise at tt.

3.6 First fall of sample at power-up
------------------------------------
Symptom: the held output read 0 mV at ss_cold.
Cause: the measurement took the first fall of sample, which at ss_cold came
from a power-up pulse at 2.5 us.
Fix: the fall is searched from 60 us before DONE.
Run: convert at ss_cold.


3.7 Held output and the simulator's tolerance
---------------------------------------------
Symptom: the gain error at tt read +0.33 %, +0.38 % and +0.66 % in runs
whose front end was the same, while the codes did not move.
Cause: at the default reltol of 1e-3 a node near 0.9 V converges only to
about 1 mV, which is 0.5 % of a 200 mV held output, and the error builds
over 32 steps.
Fix: the two gain conversions of the convert bench run at reltol = 1e-4
with Gear, and so does its 10 pF conversion, because the code shift
compares it with the 100 pF one. With the 10 pF run at the default
tolerance the shift read +1 at ss_cold, where the ideal code lies within
0.01 LSB of a transition, and -1 at ff_hot.
The same deck then reads -199.54 and +199.59 mV, a gain error of -0.15 %,
at 5.3 CPU minutes a conversion. The other conversions keep the default
tolerance, because their codes did not change. Device bypass (bypass = 1)
was tried to save run time: it cut a 60 us run from 43 to 26 CPU seconds,
but moved the held output by 1 mV at reltol = 1e-4 and by 12 mV at the
default (code 154 for an ideal 155.9), so it is not used.
Run: convert pos and neg at tt with reltol = 1e-4, with and without
bypass; one at tt with bypass.

3.8 Start-up bench with no figure
---------------------------------
Symptom: with the CMFB recharge switch labelled vcm in place of vbn, the
output common mode settled 50 mV from its target, and the startup bench
printed no settling time at all, so the row read as not measured instead of
missed.
Cause: the deck printed the figure only when the common mode ended inside
the band.
Fix: a common mode still outside 10 mV at the end of the run is printed as
settling after 60 us, the length of the run, which misses the 20 us row.
Run: startup at tt on a copy with that label changed, which is now the
planted fault of the project.

3.9 Common-mode step when the CDAC samples
------------------------------------------
Symptom: in a conversion at tt the CDAC top plates sat at -0.21 V before
cycle 32. When they connected, OUTP fell to 1 mV, OUTN to 68 mV and BP to
0.64 V, and the output common mode took 1.8 us of the 2.5 us phase to
return within 10 mV.
Cause: the top plates float from the supply ramp until the first sample,
and after a conversion they hold wherever the last SAR step left them.
Fix: the logic raises en_sample in reset and while idle as well as in
cycle 32, so the top plates follow the outputs while the OTA holds them at
VCM and reach cycle 32 precharged. In the same run the top plates read
0.904 V before sampling, the common mode stays within 1 mV, and only the
differential part of the held output is shared (OUTN dips by 53 mV). The
clockgen, start-up and front-end benches drive en_sample in the same way.
Run: the one bench at tt, rerun by hand with the outputs and top plates
saved, before and after the change to rtl/sar_logic.sv; one at tt,
ss_cold and ff_hot after it (codes 156, 152 and 160 for ideals 155.93,
152.49 and 160.09, schematic).

3.10 Comparator output without a load
-------------------------------------
Symptom: the comparator's output drove only the input bridge of the
co-simulated logic, which takes no current.
Cause: the logic's gates were left out of the channel netlist.
Fix: two minimum inverters, each the size of a sky130_fd_sc_hd flip-flop's
D input (about 2 fF), and 5 fF of wire load the decision in
spice/sar_digital.spice. The code of the one bench at tt did not move
(156).
Run: one at tt, schematic.

3.11 C_D replica size in a flat netlist
---------------------------------------
Symptom: with the drawn core in the channel configuration the convert bench
stopped at once with "no C_D unit (MIM capacitor from aip to outp) in
osa_network".
Cause: the benches read the replica's size from the netlist that signoff
hands them, which for a drawn core is the flat extraction with no
osa_network subcircuit.
Fix: the replica's size is read from the core's schematic netlist
(build/core/osa_core.spice), which is also the netlist that LVS compares
with the layout.
Run: one at tt with the extracted core.

3.12 A mismatch sample that ran away at the default tolerance
-------------------------------------------------------------
Symptom: with Gear at the default reltol, sample 3 of the mismatch bench
(extracted core, tt, dC = -40 fF, CP = 100 pF) held +203.5 mV after 20
steps, then jumped at 137.8 us, 240 ns into a ph2, and ended at +842 mV.
Cause: the integration at the default tolerance, not the circuit: the same
deck at reltol = 1e-4 with Gear holds +205.3 mV.
Fix: the mismatch samples run at the tight tolerance of the gain runs,
about twice the CPU time.
Run: mismatch with three samples at tt, and its sample 3 rerun by hand at
both tolerances with the outputs saved.


3.13 Mismatch samples on the core's schematic
---------------------------------------------
Symptom: the ten mismatch samples of the front end took 30 runs of about
5 CPU minutes each on the extracted core, the largest share of a 65 minute
CI run.
Cause: the tight tolerance that the held output needs (notes 1.12 and
3.12), on the flat extracted netlist.
Fix: the mismatch and offset samples run on the core's schematic, as the
specification states the offset row, which takes 190 CPU seconds a
front-end run against 303. Gear at the default tolerance took 79 seconds,
but on the schematic as well one sample in ten ran away (held output
-303.7 mV at dC = +40 fF where the others read -192 to -208 mV) and
another lost the falling edge of sample, so the samples keep reltol =
1e-4. The fullscale bench converts one sign a range (+170 fF at 5 mV/fF,
-850 fF at 1 mV/fF), which still drives both outputs to both ends of their
swing and the code to both rails.
Run: one front-end run at tt on the extracted core and on the schematic,
at both tolerances, timed with /usr/bin/time; mismatch with ten samples at
tt on the schematic with Gear at the default tolerance.

3.14 Two-bit phase change on a restart
--------------------------------------
Symptom: a restart in cycle 32 took the phase register from 11 to 00, and
each enable was a gate decode of that register, so skew between its two
flip-flops could pulse en_sar or en_sample. A zero-delay RTL run can't
show the pulse, but Yosys found three enables driven by gates.
Fix: each enable is a flip-flop of its own, loaded from the phase of the
next cycle. The old and new RTL matched at every clock edge over 200,000
random cycles with restarts, range changes and resets.
Run: ``sar_bench`` (``decoded_enables`` 3 before, 0 after); ``one`` at tt
(code 156, ideal 155.93); ``fastcold`` at ff, -40 C (codes 210 and 21
before and after).

3.15 Hold and removal at the fast corner of the logic
-----------------------------------------------------
Symptom: after clock-tree synthesis the flow found 16 hold endpoints, the
worst at -0.867 ns on the RESET_B pin of the first reset synchroniser
flip-flop.
Cause: RST_N is taken at 0 ns input delay against the propagated clock.
Fix: the post-CTS repair (flow/post_cts.tcl) adds six hold buffers, which
leave 0.158 ns at the fast corner.
Run: ``sar_flow``, log 4_1_cts.log of the flow.

3.16 Convert bench past its time-out under the whole run's load
----------------------------------------------------------------
Symptom: in the CI run of 445ad08 the convert bench at tt had not finished
after its 30 minutes of wall time, so its five rows gave no value, while
the same bench finished in 23 minutes in the CI run of 15361b6.
Cause: each of its three tight-tolerance conversions takes 7.3 CPU
minutes on the drawn core, and the model bench and the logic's flow added
to a load of 12 to 18 processes on 8 cores.
Fix: the tight-tolerance benches (convert, traces, mismatch, model) may
take an hour. The bench alone meets every row at the three corners.
Run: the CI run of 445ad08; ``signoff sim signoff/noocel.toml convert`` at
tt, ss_cold and ff_hot on the same circuit.

3.17 Latch states lost on the KLU solver
----------------------------------------
Symptom: the ten mismatch samples of the front end at tt (schematic core,
30 runs) were tried at cheaper step controls. With Gear at the default
tolerance, sample 7 at dC = +40 fF held -303.7 mV where the others read
-192 to -208 mV, and sample 8 lost the sampling edge. At reltol = 1e-4 with
trtol = 70, sample 3 at -40 fF held +336.5 mV, sample 9 at +40 fF -293.4
mV, and sample 4 lost the sampling edge.
Cause: in sample 8, the clock generator's sample_en latch fell from 1.80 to
0.29 V in one step of 0.3 ns at 180.159 us, with both its set and reset
inputs high and no input moving, so sample never rose in cycle 32. Every
deck had KLU as its linear solver; on ngspice's own sparse solver the same
three decks held -200.6, -200.2 and +191.7 mV and sampled.
Fix: the front-end runs (mismatch, traces and the model's block runs) use
the sparse solver with Gear at the default tolerance. Its ten samples held
in all 30 runs and read a shift of -1.32 to +1.41 LSB and a gain error of
-0.06 to +0.37 % as mean -/+ three sigma, against -1.30 to +1.43 LSB and
0.05 to 0.42 % at reltol = 1e-4, at about 0.6 of the CPU time a run. The
conversions keep KLU: the tight convert runs held in every run so far, and
the trapezoidal rule at the default tolerance on the sparse solver read the
codes at ff_hot one code further out (161 and 94 for ideals 160.09 and
94.91) and a shift of 1 LSB, so the convert bench keeps reltol = 1e-4 with
Gear. This replaces the tolerance that notes 1.12, 3.12 and 3.13 set for
the front-end runs.
Run: mismatch with ten samples at tt with each option set, the three
failing decks rerun on the sparse solver with their nodes saved, and
convert at tt, ss_cold and ff_hot with the trapezoidal rule on the sparse
solver, outside CI.

3.18 Touch status thresholds
----------------------------

The logic judges the touch status from the two codes when DONE rises, with
four thresholds that are parameters of ``rtl/sar_logic.sv`` in code space.
The status table is the reference paper's (Section III.B, Table I). A
common-mode code at or above the low threshold counts as 30 to 200 fF, and
one at or above the high threshold as above 200 fF. The differential code
counts as above 30 fF when it is at least 128 + T or at most 127 - T, where
T is the threshold of the latched RANGE.

======  ========================================  ========================  ===================
STATUS  Touch status                              Common mode               dC
======  ========================================  ========================  ===================
0       A, not touched                            below the low threshold   below T
1       B, fully touched by finger                at or above the high      either
2       C, partly touched (Y)                     between the two           below T
3       D, partly touched (X)                     below the low threshold   T or more
4       E, partly touched (X and Y)               between the two           T or more
======  ========================================  ========================  ===================

With CM_EN low at START, CM_CODE and STATUS stay cleared, so STATUS reads 0
and carries no judgement.

The codes are designed against the nominal common-mode transfer, code =
127.5 + VR (C1 + C2) / (C_CM LSB) with C_CM = 500 fF, which reads 1.95 fF
of C_cm = (C1 + C2) / 2 a code, and against the differential code 127.5 +
VR dC / (C_D LSB) with C_D = 180 or 900 fF. The SAR returns the ideal code
rounded, so a threshold T takes effect where the ideal passes T - 0.5 (in
the common mode) or 127.5 +/- T (in dC). C_CM and C_D move with the MIM
corner against the fixed cell. The table scales both by the C_D of the
model bench at each corner (204.88 and 157.11 fF against 180.12 fF at tt,
so +13.7 % at ss_cold and -12.8 % at ff_hot) and gives the ideal codes of
the five cells at the three MIM scales. The margin is the smallest distance
in codes, over the three scales, from the cell's ideal to the threshold
named. For the cells with dC = 0 it is taken after the 4 LSB of the offset
row.

=====================  =====  =====  ===========  =======  =======  =======  =========  =======
Cell                   C_cm   dC     Code         ss_cold  tt       ff_hot   Threshold  Margin
                       (fF)   (fF)                                                      (codes)
=====================  =====  =====  ===========  =======  =======  =======  =========  =======
untouched (A)          24.4   0      common mode  138.48   139.99   141.82   154        11.7
untouched (A)          24.4   0      range 0      127.50   127.50   127.50   T = 21     17.0
untouched (A)          24.4   0      range 1      127.50   127.50   127.50   T = 10     6.0
water (C)              144.8  0      common mode  192.68   201.64   212.50   218        5.0
water (C)              144.8  0      range 0      127.50   127.50   127.50   T = 21     17.0
water (C)              144.8  0      range 1      127.50   127.50   127.50   T = 10     6.0
finger (B)             213.1  0      common mode  223.42   236.61   252.59   218        5.9
finger, one plate (E)  118.8  188.7  common mode  180.95   188.30   197.20   218        20.3
finger, one plate (E)  118.8  188.7  range 0      245.47   261.69   281.34   T = 21     97.0
finger, one plate (E)  118.8  188.7  range 1      151.09   154.34   158.27   T = 10     13.6
water, one plate (E)   84.6   120.4  common mode  165.58   170.82   177.16   154        12.1
water, one plate (E)   84.6   120.4  range 0      202.77   213.12   225.66   T = 21     54.3
water, one plate (E)   84.6   120.4  range 1      142.55   144.62   147.13   T = 10     5.0
=====================  =====  =====  ===========  =======  =======  =======  =========  =======

The finger cell's differential code does not enter its status. The
thresholds and their values on the tt scale are listed below.

=============================  ========  =======  ==================================================
Parameter                      Value     tt (fF)  Set between
=============================  ========  =======  ==================================================
COMMON_LOW_THRESHOLD           154       50.8     untouched at ff_hot, water on one plate at ss_cold
COMMON_HIGH_THRESHOLD          218       175.8    water at ff_hot, finger at ss_cold
DIFFERENTIAL_THRESHOLD_RANGE0  21 codes  29.5     the offset row, water on one plate at ss_cold
DIFFERENTIAL_THRESHOLD_RANGE1  10 codes  70.3     the offset row, water on one plate at ss_cold
=============================  ========  =======  ==================================================

The tt column is C_cm for the common-mode thresholds and dC for the
differential ones. The paper's 200 fF would put the finger cell at ss_cold
(187 fF on the tt scale) under the high threshold, and its 30 fF would
leave the untouched cell at ff_hot (28 fF) one code from the low one. At RANGE = 0 the paper's 30 fF of dC holds as 21 codes, with the
margins above. At RANGE = 1 it would be 4.3 codes, inside the 4 LSB of the
offset row, so an untouched cell could read as partly touched; 10 codes
(70 fF at tt) sits between the offset row and the water drop on one plate
at ss_cold (15.1 codes). The smallest margin, 5.0 codes, is that of the
water cell at ff_hot and of the water drop on one plate at RANGE = 1 and
ss_cold, against the +/-3 LSB of the planned common-mode code row and the
4 LSB of the offset row. None of the five cells reads status D, so the
logic bench also converts cells partly touched along X alone (C_cm of
44.4 fF with dC of +/-40 fF at RANGE = 0, and 49 fF with +/-98 fF at
RANGE = 1) and cells placed on either side of each threshold.
Run: ``sar_bench`` (every status at both ranges in the model, which has
the nominal C_CM and the tt C_D); the codes of the table are computed.

3.19 Co-simulated outputs wider than 32 bits
--------------------------------------------
Symptom: with the common-mode outputs added, the ``one`` bench at tt had
not finished after its 20 minutes, where it took about 2 CPU minutes
before. A deck of the co-simulated logic alone with a toggling comparator
input ran to 60 us in 1.3 CPU seconds and then stalled short of 229 us, and
so did the old logic behind a wrapper with 41 outputs, while the new logic
behind the old 28 outputs ran in 2.9 CPU seconds.
Cause: the Icarus shim of ngspice's d_cosim keeps each port's value in one
32-bit word, so the upper bits of a 41-bit output vector are lost and their
change mask shifts past the word.
Fix: ``rtl/sar_cosim.sv`` splits the outputs into two vectors of 21 and 20
bits, which d_cosim joins in port order, so the bridge lists keep their
order. The deck of the logic alone gives the same code as the old logic
with CM_EN low (DONE at 227.5 us) and, with CM_EN high, DONE 45 us later
with en_cm high from cycle 41 to 49.
Run: ``one`` at tt (code 156, ideal 155.93, before and after); the deck of
the logic alone, by hand, with each wrapper.

3.20 Status cases aimed at the edge of a code
---------------------------------------------
Symptom: the logic bench's cells aimed at the codes on either side of each
threshold read one code high below mid-scale (107 for 106 at RANGE = 0,
118 for 117 at RANGE = 1), so the status cases there failed.
Cause: the bench placed each cell at an ideal of k + 0.5, the edge between
codes k and k + 1, because the SAR's code was taken as the ideal truncated.
A monotonic SAR returns the ideal rounded, so k + 0.5 reads k or k + 1 with
the model's small gain error.
Fix: the cells aim at an ideal of exactly k, the middle of code k, and the
bench checks that the code aimed at came out before it judges the status.
Run: ``sar_bench``.

3.21 Fewer OSA steps in the mismatch runs
-----------------------------------------
Symptom: the ten mismatch samples took 30 front-end runs of 32 OSA steps,
55.1 CPU minutes at tt (user and system time of ``signoff sim`` of the
bench, schematic core, commit 1eabc5e), the largest share of a CI run
after the convert bench.
Cause: every run went through all 32 steps of a conversion, while the held
output converges geometrically and the 10 pF runs settle within a few.
Comparison: the 32-step runs of seeds 1 to 10 read the held output at the
end of every step. The table lists the largest difference from the held
output after step 32 over the samples, for the 100 pF runs (+40 and
-40 fF) in LSB and in % of gain, and for the 10 pF run in LSB. Sample 3 is
left out of the first two 100 pF columns and counted in the third.

=====  ===============  ===============  =================  ===============
Steps  100 pF, LSB      100 pF, % gain   All ten, % gain    10 pF, LSB
=====  ===============  ===============  =================  ===============
3      8.39             27.6             27.6               0.0065
4      5.39             18.0             18.0               0.0047
8      0.938            3.27             3.27               0.0073
12     0.178            0.594            0.594              0.0083
16     0.037            0.131            49.6               0.0088
20     0.022            0.058            8.25               0.0091
22     0.013            0.035            3.33               0.0099
24     0.020            0.055            1.34               0.0103
28     0.015            0.033            0.191              0.0102
30     0.017            0.045            0.045              0.0093
31     0.010            0.031            0.031              0.0093
=====  ===============  ===============  =================  ===============

At 100 pF the held output closes on its final value by about 0.65 a step
up to step 16, and from step 20 on it wanders by 0.03 to 0.05 % of gain
from step to step, which is the default tolerance's own scatter (note
3.17). No step short of 32 comes within 0.02 % of gain on every sample.
In sample 3 at -40 fF the clock generator's sample_en latch went from
0 to 0.88 V in one step of 0.81 ns at the CLK edge of 87.5 us, in OSA
step 14, with its set and reset inputs idle, and sample pulsed for 2 ns.
The held output jumped from +191.1 to +671.9 mV and recovered by the same
ratio to +191.85 mV at step 32, so about 0.1 mV of it is still left in
the 32-step figure of that sample. The same deck cut at 87.6 us kept
the latch with a largest step of 20 ns (1.3 times the CPU time), at
reltol = 3e-4 (1.9 times) and at trtol = 1 (2.2 times).
At 10 pF every step from the third on lies within 0.011 LSB of step 32.
Fix: the 10 pF mismatch runs sample after four OSA steps, and the 100 pF
runs keep 32. The enables of ``frontend.inc`` follow the step count, which
the other front-end benches and the model's block runs keep at 32. On the
same seeds the four-step runs held within 0.0056 LSB of the 32-step ones,
and the rows read -1.326 to +1.415 LSB of shift and -0.056 to +0.373 % of
gain as mean -/+ three sigma, against -1.325 to +1.413 LSB and -0.056 to
+0.373 % with 32 steps. A 10 pF run takes 29 CPU seconds against 104, and
the bench 46.7 CPU minutes against 55.1, under a load at which its 100 pF
runs took 124.5 s against 105 s in the 32-step run (about 39 minutes at
that run's load). The aim of 15 minutes would need shorter 100 pF runs.
Run: mismatch at tt with ten samples, 32 steps with the held output read
after every step, and with the 10 pF runs at four steps (commit c70d1f7);
sample 3 at -40 fF rerun to 95 us with the clock generator's nodes saved,
and to 87.6 us with each option.

3.22 Convert bench at the default tolerance
-------------------------------------------
Symptom: with the gain taken from two front-end runs on the sparse solver
and the three conversions at the default tolerance with the trapezoidal
rule, the shift read 1 LSB at every corner (codes 156 and 155 at tt, 153
and 152 at ss_cold, 161 and 160 at ff_hot), where the conversions at
reltol = 1e-4 with Gear had read 0. At ff_hot the +40 and -40 fF codes
read 161 and 94 for ideals 160.09 and 94.91, against 160 and 95 before.
Cause: the SAR cycles, not the held output. The held outputs of these
conversions lie within 0.1 mV of the same decks run with Gear at the
default tolerance (at tt -199.66 against -199.56 mV at 100 pF and -198.74
mV for both at 10 pF, at ff_hot -229.22 mV for both at 100 pF), yet the
Gear runs read 156 and 156 at tt and 160, 95 and 160 at ff_hot. The
trapezoidal rule thus moves a decision by one code where the held output
lies near a transition, as the 10 pF runs did in note 3.7. On the code
scale of the held outputs the tt 10 pF input sits at 156.27 and read 155,
and the ff_hot 100 pF input at 160.60 and read 161, so the decisions moved
by at least 1.9 mV down and 2.8 mV up.
Gear at the default tolerance on KLU took 4.6 to 5.8 CPU minutes a
conversion against 1.5 to 2.2 for the trapezoidal rule, which would give
back most of the time saved.
Fix: every whole-channel conversion runs the trapezoidal rule damped with
xmu = 0.4 (channel.inc). The same decks then read 156 and 156 at tt, 160
and 160 at ff_hot, and 153 and 152 at ss_cold, each conversion at about
2.5 CPU minutes under full load. The ss_cold pair is a true straddle: the
held outputs put the +40 fF inputs at 152.92 (100 pF) and 152.86 (10 pF)
on the code scale, so the 100 pF conversion sits 0.08 LSB (0.6 mV) under
the transition to 153 and reads it, while the held shift is 0.06 LSB.
Run: convert at tt, ss_cold and ff_hot, commit c70d1f7; the 10 and
100 pF conversions at tt and all three at ff_hot rerun by hand with Gear;
the 10 and 100 pF conversions at all three corners rerun by hand with
xmu = 0.4.

3.23 Top plates below ground at power-up
----------------------------------------
Symptom: in a conversion at tt (extracted core), the CDAC top plates fell
to -0.63 V and the outputs to -0.48 V at 0.8 us of the 2 us supply ramp,
then floated near -0.35 V until sample first closed, and recovered by
7 us. The startup bench at tt read -650 mV on the top plates and -497 mV
on the outputs.
Cause: VREFP is up before VDD. With VDD near 0 V the CDAC's input
inverters held the plate drivers' gates at 0 V, so every driver PMOS held
its bottom plate at VREFP. When VDD passed about 0.7 V the inverters
switched and every bottom plate fell to VREFN, which pushed the floating
top plates about 0.6 V below ground. The LVT sampling switches, with their
gates at 0 V, then conducted and pulled the outputs down.
Fix: the input inverters run from an internal supply that one PMOS takes
from VDD and another from VREFP while VDD is below it (cdac.sch, MSUPD and
MSUPR). Every driver NMOS then holds its bottom plate at VREFN from the
start of the ramp. With VDD up the VREFP switch has its gate at VDD and
carries no DC current, and the CDAC keeps its ports.
Run: startup at tt, ss_cold and ff_hot before and after (schematic CDAC,
extracted core), with the lowest top-plate and output voltages over the
first 5 us. The figures before at ss_cold and ff_hot come from the same
deck rerun by hand on the previous netlist. The figures are listed below.

=========================  ========  ========  ========
Figure                     tt        ss_cold   ff_hot
=========================  ========  ========  ========
top_min_mv, before         -650      -675      -594
top_min_mv, after          0         0         0
out_min_mv, before         -497      -595      -229
out_min_mv, after          0         0         0
cm_settle_us, before       10.41     10.17     6.99
cm_settle_us, after        6.85      7.70      7.23
=========================  ========  ========  ========

After the fix neither node goes below its starting 0 V. The rows idle_ph2
and idle_reset read 0 at each corner before and after.

3.24 Negative values in a composed vector
-----------------------------------------
Symptom: the startup deck printed -1299.8 mV as the lowest of two top
plates that each read -650 mV.
Cause: ``compose v values $&a $&b`` expands to a list such as
``-0.64988 -0.64994``, which the control language reads as one
subtraction. The clockgen deck composes its guards the same way, so a
negative guard would have been subtracted from its neighbour and hidden
from the phase_guards row (20 and -5 read as 15).
Fix: the startup and sample_select decks take the lower or higher of two
measures with comparisons, and the clockgen deck brackets every composed
value, which keeps each one apart.
Run: startup at tt; a three-value deck by hand, which read 15 and 30
without brackets and 20, -5 and 30 with them; clockgen at tt.

3.25 Last decision at the default tolerance
-------------------------------------------
Symptom: with the CDAC's input inverter supply of note 3.23, ``one`` at tt
read 157 for an ideal of 155.93, where the same channel read 156 before
that change.
Cause: the held outputs of the two netlists agree within 0.1 mV, and the
top plates carried -2.69 mV (before) and -2.74 mV (after) into the last
decision. Before, the comparator's latch kept its low state; after, the
comparator flipped it high 88 ns after cmp_clk rose. The comparator
integrates slowly through its long tail, and at the default tolerance,
with steps of up to 100 ns, its resolution of a few mV is not reliable.
Fix: none in the circuit. The conversions now run the damped
trapezoidal rule of note 3.22, and ``one`` at tt then reads 156 on the
new netlist. The same conversion at reltol = 1e-4 with Gear also reads
156. A code read with the plain trapezoidal rule can be one code off where
the last residue is a few mV.
Run: the pos deck of ``one`` at tt rerun by hand on both netlists with the
top plates and the comparator outputs saved, and once at reltol = 1e-4
with Gear; ``signoff sim signoff/noocel.toml one --corner tt`` with
xmu = 0.4 (156, 3.2 CPU minutes under full load).

3.26 Sample pulse in an OSA step of a mismatch run
--------------------------------------------------
Symptom: in the CI run of commit ecb3a42, the -40 fF run of mismatch
sample 9 held +218.1 mV against about +201 mV, so that sample read a gain
error of 4.19 %, and the row mismatch_gain read -3.34 to +4.40 % as mean
minus and plus three sigma, where the run of commit 1eabc5e read -0.06 to
+0.37 %. The other nine samples read -0.09 to +0.23 %.
Cause: the same deck rerun by hand with a measure of sample between the
second OSA step and the sample cycle shows sample at 1.83 V at 137.5 us,
in OSA step 23, with the enables idle. This is the lost latch state of
note 3.21, now on a sample of the bench whose decks changed with the
sampling select, and not a fault of the circuit: the latch holds in the
channel benches and in the other 29 runs.
Fix: every front-end run measures the highest level of sample from 30 us
to the start of its sample cycle. A run in which sample passed half the
supply there is run once more at reltol = 1e-4, and fails if the pulse is
still there (frontend.py). Sample 9's -40 fF deck at reltol = 1e-4 keeps
sample below 3 uV over the same window and holds +202.6 mV, in line with
the other samples, at 7.0 CPU minutes against 2.6 at the default
tolerance.
Run: the -40 fF deck of mismatch sample 9 from the CI run of ecb3a42,
rerun by hand at the default tolerance and at reltol = 1e-4.

3.27 Run time with the common-mode channel
------------------------------------------
Symptom: with the common-mode channel in every conversion and front-end
run, the benches took about a third more CPU time at tt than without it,
and the new rows added conversions and held-output runs at every corner.
One sample of the mismatch bench took 6.9 CPU minutes (two samples with
``--samples 2``), and the unequal bench 21.9 CPU minutes at ss_cold.
Cause: a conversion with CM_EN high runs 51 cycles instead of 42 and
carries a second amplifier, and every 100 pF held-output run needs 32 OSA
steps on the sparse solver, at about 4 CPU minutes.
Fix: the 1 pF held runs of ``low_cp_gain`` sample after four OSA steps,
which read -0.206 % against -0.210 % after 32 steps at ss_cold. The
mismatch bench reads the gain's mismatch from a +/-40 fF pair at 10 pF
after four steps instead of a pair at 100 pF, because the mismatch that
the row guards, C_D against C_X, does not depend on CP, and the gain
error at 100 pF is judged at every corner by ``gain_error`` on the drawn
core. Only the shift row keeps a 100 pF run in each sample.
Run: the 1 pF pair rerun by hand from the unequal bench's ss_cold decks
with four steps, and ``signoff sim signoff/noocel.toml mismatch --corner
tt --samples 2``.

3.28 Code runs stopped after the differential pass
--------------------------------------------------
Symptom: with CM_EN high every conversion ran all 51 cycles to 274 us,
also where the bench's rows read only the differential code. The offset
bench ran its 20 samples in about 40 CPU minutes.
Cause: the common-mode pass, cycles 41 to 50, adds 45 us to each run,
while the logic latches the last differential decision at the clock edge
that ends cycle 40 and holds CODE until the next START.
Fix: the runs whose rows read only CODE, the held output and C_D stop at
229 us and read the code 40.5 us after the differential sample falls
(``DIFFERENTIAL_RUNS`` in ``channel.py``). These are the -40 fF and 10 pF
conversions of convert, both conversions of unequal, the offset samples,
both fullscale conversions and the model's reference conversion. The deck
up to that time is the same, with the same 100 ns step limit, so each run
is the same simulation cut short. The power, the common-mode codes, the
status and the fast cold sample level keep whole conversions (convert at
+40 fF, range1, fastcold and cm_off).
The offset bench with two samples read the same figures before and after,
to every digit that ngspice prints: codes 128 and 127, held outputs of
+0.0131 and -0.6669 mV, the same C_D replica currents and the same highest
sample level in the SAR cycles (0.39 and 0.37 uV). It took 4.41 CPU
minutes before and 3.98 after, 2.20 and 1.99 a sample, with one to four
further ngspice runs of other work on the machine. The convert and
model benches, each run before and after at the same time, also read the
same figures: codes 156, 99 and 156 at +40 fF, -40 fF and 10 pF, a gain
error of -0.10574 %, 125.68 uW, and a transistor code of 156 in the model
bench. The convert bench took 24.8 CPU minutes before and 23.1 after, and
the model bench 10.8 and 10.1, on a machine slower than in the offset
pair. The unequal and fullscale benches at tt read the same codes and gain
errors (codes 155 and 157 with gain errors of -0.13243 and -0.274725 %,
codes 249 and 7) at 26.9 against 25.7 and 9.90 against 8.49 CPU minutes.
Run: ``signoff sim signoff/noocel.toml offset --corner tt --samples 2``,
and ``convert``, ``model``, ``unequal`` and ``fullscale`` at tt, on
ce88f57 and with the change.

3.29 Shorter 100 pF runs of the mismatch bench
----------------------------------------------
Symptom: the mismatch bench took 33.3 CPU minutes at tt for its ten
samples, against a share of 15. Each sample's 100 pF run of 32 OSA steps
took about 2.2 of its 3.3 minutes.
Cause: the shift row reads the 100 pF held output, which by note 3.21 has
come within the default tolerance's own scatter of its 32-step value from
step 20 on (0.010 to 0.022 LSB from step to step). Steps 23 to 32 only
add that scatter. Note 3.21 kept 32 steps because the gain row then read
the 100 pF pair to 0.02 % of gain. That row now reads the 10 pF pair
(note 3.27).
Fix: the 100 pF mismatch run samples after 22 OSA steps, the first step
within 0.035 % of gain and 0.013 LSB of step 32 in every sample of note
3.21 whose latch states held. A run that loses one is run again at the
tight tolerance by the checks of notes 3.26 and 3.31. The noise transient
keeps 32 steps at 100 pF.
The ten samples read as below before and after. The 10 pF runs are
unchanged, so mismatch_gain reads the same digits. No run was repeated.

========================================  ===================  ===================
Figure                                    32 steps             22 steps
========================================  ===================  ===================
hold_charge_shift, mean -/+ 3 sigma       -1.0404 to +1.0402   -1.0404 to +1.0358
Largest change of a sample's shift        (reference)          0.0163 LSB (sample 8)
Held output at 100 pF, samples            -204.32 to -192.84   -204.29 to -192.83
mismatch_gain, mean -/+ 3 sigma           -0.2588 to +0.2140   -0.2588 to +0.2140
CPU time of the bench                     33.3 min             26.8 min
========================================  ===================  ===================

The row is missed in both, at the same lower end. The CPU times were taken
with two cases of a sample at once (NOOCEL_WORKERS=2) while the other run
and one to four further ngspice runs of other work shared the machine.
Run: ``signoff sim signoff/noocel.toml mismatch --corner tt --samples 10``
on 06d6bc4 with 32 steps and with the change.

3.30 Shorter 100 pF held runs on the drawn core, not made
---------------------------------------------------------
Symptom: the 100 pF held-output pairs of convert, unequal and traces run
32 OSA steps at about 4 CPU minutes each, on the drawn core and, except
traces, at every corner.
Cause: traced to see whether these runs could stop sooner, as the
mismatch runs of note 3.29 do. The convert bench's held pair at dC =
+/-40 fF and CP1 = CP2 = 100 pF was run at each corner with the held
output read at the end of every OSA step. The table lists the gain error
read after step N less that after step 32, in % of gain.

=====  =========  =========  =========
Steps  tt         ss_cold    ff_hot
=====  =========  =========  =========
20     -0.098     -0.046     +0.315
22     -0.052     -0.023     +0.441
24     -0.026     -0.022     +0.511
26     -0.014     -0.010     +0.519
28     -0.006     -0.008     -1.356
30     -0.004     -0.007     -0.483
=====  =========  =========  =========

The drawn core settles more slowly than the schematic core of note 3.21,
by about 0.72 a step near step 20 at tt, so 22 steps would move the tt
gain by 0.05 %. At ff_hot the -40 fF run stepped by -11.7 mV of held
output in OSA step 27 (from +229.29 to +217.60 mV) and was still
recovering at step 32. Sample stayed below 4 uV in every OSA step, so the
stray sample check of note 3.26 did not rerun it, and no phase of the
clock generator had an extra edge. At the fall of xon in that step OUTCP
fell by 53 mV within one time step of 7.6 ns. The pair read a gain error of
-0.466 %, where its trend up to step 26 pointed to about +0.05 % and the
CI run of 46af9c3 read +0.020 %. The cause is not traced.
Fix: none. The held runs on the drawn core keep 32 steps. At 22 steps
the tt gain moves by 0.05 %, 28 steps would save only about a tenth of
each run, and at ff_hot a run of 28 steps would have sampled the
disturbance near its peak.
Run: the traces bench with its cells set to the convert bench's held pair
and a measure of the held output at the end of each step, at tt, ss_cold
and ff_hot on 06d6bc4; the -40 fF ff_hot deck rerun by hand to 160 us
with the clock generator's phases and the common-mode outputs saved.

3.31 Sampling edge lost in a mismatch run
----------------------------------------
Symptom: in the CI run of commit 8ecff35, the mismatch bench failed at
tt: the 100 pF run of sample 6, sampled after 22 OSA steps, stopped with
"Error: measure tsample when(WHEN) : out of interval", so no held output
was read, and hold_charge_shift and mismatch_gain were not measured. The
other 29 runs read their held outputs.
Cause: the same deck rerun by hand with sample and the outputs written
out keeps sample below 0.3 uV from 100 us to the end of the run at 134 us,
with the OSA steps going on through the sample cycle from 127.5 us: the
clock generator's en_sample latch never took the sample cycle's enable,
whose ramp the bench drives as in every other run. This is the lost latch
state of notes 3.21 and 3.26 with the opposite sign, a missing edge
instead of an extra one, and the check of note 3.26 could not see it,
because the run stopped at its first failed measure.
Fix: a front-end run whose log holds that one error, the sampling edge
not found after its look-out time, is run once more at reltol = 1e-4, as
a run with a stray sample is; a run that fails again fails the bench, as
does any other error (``frontend.py``, ``missed_sample``). Sample 6's
100 pF deck at reltol = 1e-4 samples at 132.5 us and holds -204.3 mV,
within the ten samples' -204.3 to -192.8 mV of note 3.29. In the CI run
of 12e29b4 three of the thirty runs were run again: sample 6 for the lost
edge and samples 3 and 7 for a stray sample (1.82 and 1.84 V in OSA steps
10 and 12), and the three reruns held -204.3, -198.7 and -201.9 mV, among
the other samples.
Run: ``signoff sim signoff/noocel.toml mismatch --corner tt`` on 8ecff35,
and sample 6's 100 pF deck from it rerun by hand at the default tolerance
with sample, OUTP and OUTN written out and at reltol = 1e-4.

4. Crossings of the corners
===========================

Each block's shortest bench and a pair of conversions at dC = +100 and
-100 fF (CP1 = CP2 = 100 pF, 5 mV/fF) were run once at the crossings that
the specification's ranges allow, outside CI, with ``make crossings``
(crossings/run.sh and crossings/crossings.toml). The conversions use the
extracted core, and the block benches the schematic as in CI. The table
lists the worst figure of each bench at each crossing.

===========  ============  ========  ===========  ======  =======  ========  ==========
Crossing     Devices,      Guard     xon lag      OTA PM  CMFB PM  Start-up  Code error
             V, C, R/C     (ns)      (ns)         (deg)   (deg)    (us)      (LSB)
===========  ============  ========  ===========  ======  =======  ========  ==========
ss_hot       ss 1.62 105   30.1      127.7        93.2    92.9     7.51      0.02
ff_hot_low   ff 1.62 105   17.8      74.9         87.4    90.7     10.29     0.03
ff_cold      ff 1.98 -40   14.6      62.0 (miss)  85.7    89.4     7.76      1.03
ss_low_rc    ss 1.62 -40   18.1      77.3         68.2    97.1     12.60     0.97
             low R and C
ff_high_rc   ff 1.98 105   29.4      122.6        87.1    90.6     15.79     0.98
             high R and C
===========  ============  ========  ===========  ======  =======  ========  ==========

Every crossing converts within 1.03 LSB of the ideal referred to C_D at
its MIM corner, and the clock generator counts no extra edge, no ph2
pulse in the SAR and at least 49.0 ns from xon to blank. The xon lag at
the fast cold crossing stays below the project's own 70 ns (note 2.9 and
``signoff/pending``). Since the pin isolation, the lag no longer sets the
gain. The lowest OTA margin, 68.2 deg, is the ss_low_rc hold configuration.
Run: ``crossings/run.sh clockgen ota_loop cmfb_loop startup crossing``
on the commit that cuts the MIM contacts, logs in build/crossings.

5. Real-number model
====================

The model and its fit are described in ``doc/model.rst``. The notes below
come from building the model bench.

5.1 Measures on a node difference
---------------------------------
Symptom: the CDAC block run of the model bench stopped with "no such vector
as v(topp)-v(topn)", and again with the node pair v(topp,topn).
Cause: this ngspice's ``meas ... find`` takes a vector, not an expression.
Fix: the difference is made a vector with ``let`` before it is measured, in
every block deck of ``benches/model.py``.
Run: ``model_cdac`` at tt.

5.2 Step settling read as one minus the step ratio
--------------------------------------------------
Symptom: on held outputs made by the model's own step equation with
K_SETTLE = 230, the fit returned 233, 1.3 % high.
Cause: the ratio of successive steps is 1 - s C_X / C_D, and the hold adds
(C_OSA / C_H) / A0 of the previous output, so it is not 1 - s.
Fix: the fit solves the whole step for s (``fit.step_settling``), with C_X
and s found together in a few passes.
Run: ``tests/test_model.py``, the known-answer test of the block fit.

5.3 Hold offset against the parasitic
-------------------------------------
The model shows that an offset added in the hold phase, such as the OTA's
offset or a hold-switch charge, reaches the held output divided by the
settling s of one transfer, because each transfer removes only s of it. At
tt, s is 0.30 at CP = 100 pF and 0.94 at 10 pF, so 1 mV of hold offset
reads 3.34 mV at 100 pF and 1.06 mV at 10 pF, a code shift of 0.32 LSB
between them. The shift spread of the ``hold_charge_shift`` row (sigma of
0.64 LSB) would need about 2 mV of hold offset sigma by this mechanism. This
is a model figure, not a transistor run.
Run: the model with the tt parameters of the model bench and V_OS of 0, 1
and 2 mV, at dC = 40 fF.

5.4 Default tolerance of the front-end block runs
-------------------------------------------------
Symptom: the model bench's front-end runs at +/-40 fF (extracted core, Gear
at the default reltol) give a held output of -199.61 and +199.54 mV at tt,
a gain error of -0.15 % against C_D at the corner, where the convert bench
at reltol = 1e-4 with Gear read -0.97 % in the CI run of a477198. The
transistor conversion of the model bench (default tolerance, trapezoidal)
holds -199.66 mV.
Cause: the convert figure came from the drawn core before its MIM contacts
were cut to their top end (note 1.23). On the same drawn core as the model
bench, the convert bench reads -199.57 and +199.59 mV, -0.14 % (CI run of
15361b6), within 0.01 % of the block runs.
Fix: none needed. The model follows its block runs at the default
tolerance, and its reference conversion runs at the same tolerance.
Run: model at tt; convert at tt in the CI runs of a477198 and 15361b6.

5.5 Settling of the model at 1 nF
---------------------------------
Symptom: at CP = 1 nF the model read a gain error of -57.9 % (code 140 at
dC = +40 fF) where the transistor conversions read -30.6 % (code 148), with
the two within 0.05 % at 100 pF.
Cause: the model's transfer settled with the time constant sigma C_L / gm.
A single-pole OTA in a loop of feedback factor 1 / sigma settles with its
own pole over 1 + A0 / sigma, which adds a 1 / A0 term to the exponent. Once
sigma passes A0 (near 700 pF) that term dominates, and without it the
model's transfer was more than twice too slow.
Fix: the settling exponent is K_SETTLE (1 / sigma + 1 / A0), in the model
and in its fit.
Run: ``make cp-sweep`` at tt before the change; the figures after it are in
``doc/model.rst``.

5.6 Parked array units on the sense node
----------------------------------------
Symptom: at CP = 1 pF the model read a gain error of -3.20 % where the
transistor conversions read -1.64 %. A front-end run at 1 pF (tt, extracted
core, dC = +40 fF) raised the sense nodes' common mode by 13.1 mV in the
third transfer, where the model put it at 28.4 mV.
Cause: the model counted only the active C_D and C_X units on each sense
node. At RANGE = 0 the other four units of each array are parked at VCM,
which adds 1.44 pF a side to the capacitance that takes the common-mode
charge. With it the model's rise is 14.0 mV.
Fix: the sense-node capacitance in the model and its fit counts all five
units of each array at either range (parameter UNITS).
Run: the front-end block deck of the model bench at CP = 1 pF, run by hand
with the pins' and outputs' common mode measured at the end of ph2; the
figures after the change are in ``doc/model.rst``.

6. Common-mode channel (cm_network, cm_bias, cm_channel)
========================================================

6.1 Design and sizes
--------------------
The channel holds the sense pins' common mode at ground through every
transfer and reads C1 + C2 as OUTCP - OUTCN = VR (C1 + C2) / C_CM, with
C_CM = 500 fF. It attaches at the core's pins AP and AN through two NMOS
switches (2/0.15) that close while cm_en_q is high, so the drawn core is
unchanged. A fully differential amplifier, the ``ota`` cell, has its inp on
the sense side and its inn on a dummy side. Its CMFB is the ``cmfb`` cell
with its own VCM divider. Both run from vddc, a supply that a PMOS header
in ``cm_bias`` switches with CM_EN, and an NMOS holds vddc at ground when
CM_EN is low. The amplifier's bias diode takes 2 uA from a PMOS mirror fed
by one 1 um finger (1 uA) on the core's bias diode, so the core's current is
not shared. The sense pair reaches the pins through minimum switches that
close when xon falls; while xon is high its pin side sits on ground
(note 6.9). All capacitors are 250 fF MIM units of 11 um, repeated.

The sizes and their reasons are listed below.

======================  ====================  ================================================
Element                 Size                  Reason
======================  ====================  ================================================
sense, CSP and CSN      4 units a pin (1 pF)  pins' common mode on bc, S1 charge over 2 pF
dummy sense, CDA, CDB   8 units to ground     bd sees what bc sees, so S1's charge cancels
return, CXP and CXN     2 units a pin         C_CM = 500 fF at half the swing (note 6.2)
dummy return, CXD       4 units to ground     meets the return pair at the outputs' midpoint
feedback, CFP and CFN   4 units a pin         twice the return: ph2 loop 1.4 times wider
hold, CHS and CHD       2 units (500 fF)      hold loop feedback factor near 0.2
S1 (ph3), LVT           n 0.42/0.15, p 0.35   minimum charge, opens before the pins float
S0, S2 (rst)            n 2/0.15, p 4/0.35    reset loop beside S1
S3 (ph2)                n 1/0.15, p 2/0.35    C_H to vcm in ph2
S4, S5 (xon, xonb)      n 2/0.15, p 4/0.35    return switches, twice for CXD
SI, SG (xonb, xon)      n 0.42/0.15 LVT       sense isolation, charge lands as common mode
SI, SG on ta and tb     n 0.42/0.15 LVT       dummy side, same gates on bd
bias                    2 uA                  38.2 uW for the channel at 1.8 V
======================  ====================  ================================================

In ph3 and ph1 the pins are grounded by the core, S1 closes the hold loop
through C_H, and each return capacitor's bottom plate sits on OUTCP while
the dummy return sits on OUTCN. In ph2 S3 puts C_H on vcm and bc floats on
the sense pair. When xon falls the three return bottom plates are joined,
so they settle at the outputs' common mode and each pin receives
C_X (OUTCN - OUTCP) / 2 against the excitation's VR C1 or VR C2. The
amplifier then moves OUTCN through the feedback pair until bc returns to
its stored level. The stage converges when VR (C1 + C2) = C_X,total x / 2,
so x = OUTCP - OUTCN = VR (C1 + C2) / 500 fF. With the feedback pair at
twice the return, x moves by half of its remaining error in each step,
which leaves well under 1 uV of it after 32 steps. The CDAC takes vinp from
OUTCP, and its code rises with C_cm.

6.2 Return on the opposite output in ph2
----------------------------------------
Symptom: with the return pair switched from OUTCP in the hold to OUTCN in
ph2 (250 fF a pin, the full swing), x stopped at 0.111 V for an ideal of
0.161 V, the pins' common mode ended each ph2 at +105 uV, and the held
differential output read -80.6 mV for -199.9 mV at (CP1, CP2) = (100,
10) pF.
Cause: at the fall of xon the return pair shares C_R x of charge with
OUTCN, which rose by 28 to 36 mV. The ph2 loop, with a time constant near
2 us at 110 pF, took that back only in part before C_H stored the output,
and the hold restored the partly recovered level in every step.
Fix: each return capacitor moves by half the swing, from OUTCP to a
midpoint that no output drives, and its value is doubled to 500 fF a pin,
so C_CM stays 500 fF. The feedback pair stays on OUTCN.
Run: front-end deck with the core's schematic at tt, dC = +40 fF, run by
hand with the channel's nodes saved, before and after.

6.3 Return referred to vcm
--------------------------
Symptom: with the return moving from OUTCP to the channel's vcm, x read
0.173 V against 0.161 V (+7.7 %), and 0.167 to 0.172 V once S1 had moved to
ph3 (note 6.4).
Cause: the outputs' common mode sat about 5 mV below vcm (8 mV of header
drop halves to 4 mV on vcm, and the CMFB's own offset), and each step the
return added C_X,total (vcm - common mode) to the pins.
Fix: a dummy return of 1 pF from OUTCN to ground, whose bottom plate joins
the two returns' when xon falls. The three settle at the outputs' own
common mode, which also leaves vcm unloaded. x then read 0.159 to 0.161 V
(-1.2 to +0.1 %).
Run: as in 6.2, at (100, 10), (10, 100) and (100, 100) pF.

6.4 Hold switch on ph1
----------------------
Symptom: with S1 on ph1 the pins' common mode ended ph2 at -35 uV and the
held differential output was 1.9 LSB off at (100, 10) pF.
Cause: the core's ph3 switches leave about -1.7 fC on each pin when ph3
falls, a common mode of -92 uV at (100, 10) pF. ph1 falls 20 ns later, and
in between the hold loop had partly followed the step, so the level that
bc stored lay part way between ground and that pedestal.
Fix: S1 and its dummy open on ph3, whose high phase lies inside ph1's. The
minimum LVT gate at 0.9 V turns off early in the falling edge, before the
core's ground switch, so bc stores the pins at ground.
Run: as in 6.2; the held output then read 0.61, 1.16 and 0.04 LSB from
ideal at (100, 10), (10, 100) and (100, 100) pF.

6.5 Attempts on the pins' residual
----------------------------------
The figures below are from the front-end deck with the core's schematic at
tt, dC = +40 fF: the held differential output against ideal at the end of
ph2 in OSA steps 30 to 32, in LSB, and the pins' common mode at the same
times. Each change was run in the same deck as the committed network.

=========================================  ============  ============  =================
Change                                     (100, 10) pF  (10, 100) pF  Pins at ph2 end
=========================================  ============  ============  =================
committed network                          -0.2 to +0.8  +1.3 to +2.0  -3 to -27 uV
sense and feedback behind blank isolation  +2.6 to +3.1  -3.6 to -2.4  +4 to +18 uV
return switched with tx_drv, not xon       +2.9 to +3.0  -0.6 to -0.1  -12 to +12 uV
return held from the fall of ph3           -1.2 to -1.0  +3.5 to +4.0  -13 to -39 uV
feedback pair doubled                      not run       +1.4 to +2.4  -17 to -23 uV
feedback pair doubled, 2 uA of bias        +0.0 to +0.7  +0.9 to +1.6  -4 to -15 uV
=========================================  ============  ============  =================

The blank isolation, as the core uses for its own inner nodes, joined the
channel's inner nodes to pins of unequal voltage when blank fell and gave
the core's slow ph2 loop a differential transient. The last row shows that
more bias helps, but it takes 38.3 uW of the 40 uW budget.

The next attempts ran on the extracted core with the schematic common-mode
channel, in the deck of ``cm_frontend.py`` run by hand with the channel's
nodes saved. The table gives the held differential output against ideal
when sample falls after 32 OSA steps, in LSB (the code error has the
opposite sign, as the CDAC reads OUTN - OUTP), the pins' common mode 20 ns
before ph2 falls in steps 30 to 32, and the channel's power.

===========================================  =========  ==============  ==============  ============  ======
Change                                       Corner     (100, 10) pF    (10, 100) pF    Pins (uV)     uW
===========================================  =========  ==============  ==============  ============  ======
network of note 6.1 before note 6.9          tt         +0.21           +1.81           -10 to -27    30.3
feedback pair doubled, 2 uA of bias          tt         +0.43           +1.42           -3 to -13     38.2
feedback pair tripled, 2 uA of bias          tt         +0.21           +1.12           -3 to -12     38.2
sense isolation on xon, 1.5 uA (note 6.9)    tt         not run         -1.22           -3 to -5      30.3
isolation, feedback doubled, 2 uA (kept)     tt         +1.50           -1.01           0 to -3       38.2
isolation, feedback doubled, 2 uA (kept)     ss_cold    +0.06           +0.49           -11 to -13    29.8
isolation, feedback doubled, 2 uA (kept)     ff_hot     +1.81           -1.86           +3 to +18     47.3
isolation, feedback tripled, 2 uA            tt         +1.57           not run         -1 to +2      38.2
===========================================  =========  ==============  ==============  ============  ======

A wider ph2 loop alone halved the pins' residual but not the held error at
(10, 100) pF. The isolation brought the pins within the budget at tt and
held ss_cold within 0.5 LSB, where the network before it read +3.56 LSB
(note 6.6), but it leaves an error of either sign at tt and ff_hot that
follows CP1 - CP2 while the pins end near zero (note 6.9).

6.6 Residual common mode on the pins
------------------------------------
Symptom: the pins ended ph2 at -12 to -25 uV of common mode in the
front-end bench with the extracted core at tt, against the 10 uV budget; at
(10, 100) pF the held output was 1.78 LSB from ideal. At ss_cold the same
bench read -9 to -44 uV, and the held output was 3.56 LSB from ideal at
(10, 100) pF, over the 3 LSB limit, and -1.33 LSB at (100, 10) pF.
Cause: traced in step 31 at (10, 100) pF and tt with the channel's nodes
saved. Three parts add up. The core's ph3 ground switches and its pin
isolation leave about -4 fC on AP and -5 fC on AN before TX rises, so the
pins start ph2 near -210 uV. TX then raises the pins 90 ns before xon
returns the charge, and the amplifier moves x up by about 15 mV in that
time, so the return overshoots and the pins sit near -180 uV after it.
Last, the ph2 loop, with a time constant near 1 us, trails the core's own
differential settling, which on unequal plates moves the pins' common mode
by some 20 uV/us late in ph2, and the pins end near -20 uV.
Fix: the sense pair behind an isolation on xon, the feedback pair doubled
and 2 uA of bias (note 6.9).
Run: ``signoff sim signoff/noocel.toml cm_frontend --corner tt`` and
``--corner ss_cold`` for the symptom, and the front-end deck run by hand at
tt for the cause.

6.7 Results
-----------
The front-end figures of this note, up to the loop table, are of the
network before note 6.9; the figures of the network since then are in
note 6.9. The front-end benches run the extracted core with the channel's
schematic at tt, dC = +40 fF (and -40 fF for the gain pairs), and read the held
outputs 20 ns before the sampling switches open in cycle 32. The held
differential error is the output against -VR dC / C_D in LSB of 7.03 mV,
and the common-mode error OUTCP - OUTCN against VR (C1 + C2) / C_CM, with
C_D and C_CM from their replicas (180.12 and 497.29 fF).

The table lists, for each pair of plate parasitics, the held differential
error with CM_EN high (on), with CM_EN low (off) and without the channel
(bare), then the pins' common mode at the end of ph2 and the common-mode
error with CM_EN high.

================  ========  =========  =========  ===========  ==========
(CP1, CP2), pF    On (LSB)  Off (LSB)  Bare       Pins, on     CM error
                                       (LSB)      (uV)         (LSB)
================  ========  =========  =========  ===========  ==========
(100, 10)         +0.29     +48.33     +48.29     -11.9        -1.08
(10, 100)         +1.78     -47.44     -47.57     -24.8        -0.35
(100, 100)        +0.03     +0.04      +0.06      -14.7        -0.46
(100, 90)         -0.03     +3.16      +3.16      -12.9        -0.60
(100, 90), -40    -0.08     +3.09      +3.09      -12.0        -0.09
(1, 1)            +0.08     +0.45      +0.45      +14.3        -0.33
(1, 1), -40       -0.08     -0.47      -0.47      +10.8        -0.57
================  ========  =========  =========  ===========  ==========

The gain errors with CM_EN high are -0.09 % at (100, 90) pF and -0.28 % at
1 pF, against -0.13 % and -1.61 % with CM_EN low; the bare front end, with
no channel on its pins, reads -0.12 % and -1.62 %. With CM_EN low the held
outputs stay within 0.9 mV (0.13 LSB) of the bare front end.

The channel's supply current, averaged over the 32 OSA steps in the same
runs, gives 30.3 uW with CM_EN high and 1.6 nW with CM_EN low at 1.8 V and
27 C.

In the load bench a second CDAC samples OUTCP and OUTCN inside the hold of
cycle 32, with its top plates tracked to the reset level, as the second
pair of sampling gates will in cycle 41. At (100, 100) pF and dC = +40 fF,
OUTCP - OUTCN held 1.0 mV below its level at the end of the last ph2 when
sample fell (156.5 mV against 157.5 mV without the load). With the finger
cell on both plates (C1 = C2 = 213.1 fF) it ended the last ph2 at 782.8 mV
and held 762.7 mV, 20.1 mV (2.9 LSB) lower, against an ideal of 771.3 mV;
the pins' common mode read -41.7 uV at the end of ph2 (note 6.8).

The loop and start-up rows of the network of note 6.9 are listed below
(schematic channel; the start-up bench runs the extracted core). Before
it the transfer margins read 80.4, 81.6 and 81.2 deg.

=====================================  =======  =======  =======
Figure                                 tt       ss_cold  ff_hot
=====================================  =======  =======  =======
Phase margin, transfer at 1 pF (deg)   75.7     78.1     76.3
Phase margin, hold (deg)               93.2     84.2     93.5
Start-up to 10 mV of vcm (us)          10.13    7.80     10.11
Output offset from vcm at 60 us (mV)   4.7      7.2      0.8
=====================================  =======  =======  =======

Run: ``signoff sim signoff/noocel.toml BENCH --corner C`` with the benches
cm_frontend, cm_frontend_off, cm_frontend_bare, cm_frontend_load, cm_loop
and cm_startup.

6.8 Hold under the CDAC's load near full scale
----------------------------------------------
Symptom: with the finger cell on both plates, OUTCP - OUTCN lost 20.1 mV
(2.9 LSB) of its end-of-ph2 level while a CDAC's 5 pF top plates, tracked
to the reset level, were sampled inside the hold (load bench at tt).
Cause: not traced yet. Each top plate needs about 1.9 pC to reach its
output at 0.38 V from the reset level, against a fold current near 5 uA
at 1.5 uA of bias, so the hold loop slews for a large part of the window.
Fix: not made. Top plates precharged near the expected level, or more
bias for the sampling cycle, would shorten the slew. The bias is 2 uA
since note 6.9, and the load bench has not been rerun with it.
Run: ``signoff sim signoff/noocel.toml cm_frontend_load --corner tt``.

6.9 Sense isolation on xon
--------------------------
Symptom: with the loop made wider alone (feedback pair doubled or tripled,
2 uA of bias), the pins still ended ph2 at -10 to -13 uV at (10, 100) pF
and tt, and the held output stayed 1.1 to 1.4 LSB from ideal (note 6.5).
Cause: the pedestal that the core's switches leave on the pins and the
amplifier's move between TX and the return (note 6.6) start each ph2 near
-180 to -290 uV, and a wider loop also moves further before the return.
Fix: the sense pair's pin side, nodes tp and tn, sits on ground through a
minimum LVT switch while xon is high and joins the pins through another
when xon falls, together with the return. The amplifier then sees neither
TX nor the core's pedestal before the return, and bc stores its level
against a hard ground, so S1's timing against the core's ground switch no
longer sets it. The switches' charge reaches the pins as common-mode charge,
which the loop returns. The dummy side carries the same switches on two
nodes of its own, so bd takes the same charge. The feedback pair doubled
and 2 uA of bias stay for the loop's speed. The nominal transfer is
unchanged, since the return pair, C_CM = 500 fF, still sets x.
Run: the front-end deck run by hand at tt, ss_cold and ff_hot (note 6.5),
and the channel and block benches below.

With the isolation the pins end within 3 uV at tt, and the held output at
(10, 100) and (100, 10) pF reads within 0.5 LSB at ss_cold but -1.0 to
+1.9 LSB at tt and ff_hot, of a sign that follows CP1 - CP2. That part is
not traced. At tt it acts as a pin common mode of +14 to +21 uV at the end
of ph2, while the pins read near zero there; they step by about +35 uV of
common mode as ph2 falls, from the core's own switches.

The channel benches read as below (schematic common-mode channel with the
extracted core, conversions with CM_EN high). The code errors are against
the ideal referred to C_D at the corner; before the isolation the unequal
bench read +0.07 and -1.93 LSB at tt.

==========================================  =========  =========  =========
Figure                                      tt         ss_cold    ff_hot
==========================================  =========  =========  =========
Code error, (100, 10) pF (LSB)              -0.93      -0.49      -1.09
Code error, (10, 100) pF (LSB)              +1.07      -0.49      +0.91
Gain error, (100, 90) pF (%)                -0.14      -0.26      +0.20
Gain error, 1 pF (%)                        -0.27      -0.21      -0.37
Common-mode code error, range1 (LSB)        +0.80      -3.23      +2.11
                                            to +0.96   to -2.23   to +4.30
Wrong statuses, range1                      0          0          0
==========================================  =========  =========  =========

Run: ``signoff sim signoff/noocel.toml unequal --corner C`` and ``range1
--corner C`` at the three corners; the front-end benches cm_frontend,
cm_frontend_off and cm_frontend_load were not rerun with the isolation.
The common-mode codes at ss_cold and ff_hot miss their row (note 6.11).

6.10 Front-end deck without its OSA step count
----------------------------------------------
Symptom: every case of ``cm_frontend`` stopped in ngspice with "Undefined
parameter [osa_end]".
Cause: ``frontend.inc`` takes the number of OSA steps as the parameter
osa_steps, and the deck of ``cm_frontend.py`` did not give it.
Fix: the deck gives the 32 steps of a conversion, and a test checks it.
Run: ``signoff sim signoff/noocel.toml cm_frontend --corner tt``.

6.11 Common-mode code at the extreme corners
--------------------------------------------
Symptom: in the channel with the sense isolation of note 6.9, the
common-mode codes of the untouched, water and finger cells on both plates
read -2.58, -2.23 and -3.23 LSB from 127.5 + VR (C1 + C2) / (C_CM LSB) at
ss_cold, +3.14, +4.30 and +2.11 LSB at ff_hot (the finger on its top code),
and +0.80 to +0.96 LSB at tt. The finger and water drops on one plate read
-2.4 and -1.9 LSB at ss_cold and +3.6 and +3.7 LSB at ff_hot. The row
cm_codes allows 3 LSB. The statuses stay right, with the water cell at
ff_hot one code under the high threshold.
Cause: an offset of the held common-mode output, about -18 mV at ss_cold
and +23 mV at ff_hot, traced in note 6.12 to the common-mode charge of the
core's replica return.
Fix: three attempts that cancelled the charge at the pins failed, and the
replica of the core OTA's sink bias was mended at its cause (note 6.12).
Run: ``signoff sim signoff/noocel.toml range1 --corner ss_cold`` and
``--corner ff_hot``, and ``--corner tt`` with the circuit of note 6.9.

6.12 Common-mode charge of the core's replica return
----------------------------------------------------
Symptom: a conversion deck of the untouched cell on both plates at RANGE =
1 and CP = 100 pF held x = OUTCP - OUTCN at 60.75 mV at ss_cold against an
ideal of 77.88 mV (-2.44 LSB), and 124.11 mV at ff_hot against 100.95 mV
(+3.29 LSB). With +40 fF at RANGE = 0 the same deck read the common-mode
code within 0.7 LSB at ss_cold. The integration method does not set it.
The RANGE = 0 deck held 140.31 mV with the damped trapezoidal rule on KLU,
139.78 mV with Gear on KLU and 140.44 mV with the damped trapezoidal rule
on the sparse solver, against 141.7 mV.
Cause: when xon falls, each C_X bottom plate of the core moves from the
opposite output to the core's vcm, so the pins take a common-mode charge of
2 C_X (vcm - V_ocm) besides the differential return, where V_ocm is the
core outputs' common mode. The core's switched-capacitor CMFB is a
proportional loop, so V_ocm sits above vcm by the difference between the
control voltage that the OTA's sinks need and vbn. At the fall of xon in
OSA steps 16 to 31 this read +6.3 mV at ss_cold and -4.4 mV at ff_hot.
The common-mode loop returns that charge as if it were sense charge, so x
moves by -2 C_X (V_ocm - vcm) / C_CM. With 5 C_X
units at RANGE = 1 that is about -20 mV at ss_cold and +16 mV at ff_hot,
and a fifth of it at RANGE = 0. With the core's return switches S5 taken
to an ideal source at (OUTP + OUTN) / 2 instead of vcm, the same decks
held x at +3.4 mV (ss_cold) and +7.4 mV (ff_hot) from ideal. That rest
also follows V_ocm - vcm, as the fix below shows.

The first three attempts cancelled the charge with a pair of capacitors on
each pin, each C_X / 2 (a 6.6 um MIM square, one at RANGE = 0 and five at
RANGE = 1), whose bottom plates move from a common-mode reference to OUTP
and to OUTN.
They were run as hand edits of the same decks with ideal switches.

1. Reference on the common-mode channel's own vcm, switched with xon: x
   read +27.8 mV from ideal at ss_cold. That vcm lies 6.6 mV (ss_cold) and
   4.0 mV (ff_hot) below the core's, because the channel's CMFB divider
   runs from vddc behind the CM_EN header.
2. Reference on the core's vcm, brought out as a port of the core: x read
   +8.6 mV (+1.2 LSB) at ss_cold and +1.4 mV (+0.2 LSB) at ff_hot. The
   differential held output at ff_hot, RANGE = 0 and +40 fF then read
   -206.1 mV against -229.3 mV without the pair (ideal -229.2 mV), a gain
   error of -10 %. When xon falls, the pair's plates, charged to vcm, pull
   OUTP up by 6.9 mV and OUTN down by 4.9 mV while AI floats in the blank
   window, and the ph2 loop keeps part of that step. Limiting the pair's
   connection to the blank window read -205.3 mV. With the plates taken to
   an ideal (OUTP + OUTN) / 2 source instead of the outputs, the held
   output stayed at -229.3 mV.
3. As 2, with the plates moved on the fall of ph3 (delayed by about 14 ns)
   instead of xon: the held output at the end of step 30 read -183.8 mV,
   further off.

The pair can't take its charge from the outputs without stepping them, so
the fix goes to the source of V_ocm - vcm instead. The SC CMFB holds
V_ocm - vcm equal to the control voltage on the sinks minus vbn, and vbn
comes from a replica that subtracts a quarter of the half tail (MNRT) from
a quarter of a fold source (MPR). At ss_cold the tail node sat at 0.233 V
while MNRT's drain sat at 0.325 V, and at ff_hot at 0.520 V against
0.393 V, because MNRI, which sets MNRT's drain, took its gate from vbnc
while the input pair's sources follow the inputs' common mode, which the
network holds at vcm. The replica's current error left the control voltage
4.8 mV above vbn at ss_cold and 5.6 mV below it at ff_hot.

Fix: MNRI's gate moves to a new input of the ``ota`` cell, vic, which the
core and the common-mode channel tie to their own vcm. At the pair's
current density MNRT's drain then follows the tail. With the core's netlist
edited that way, the RANGE = 1 decks held x within +0.55 mV of ideal at
ss_cold and at ff_hot, and the differential held output at ff_hot, RANGE =
0, +40 fF stayed at -229.3 mV. The core's layout script and schematic
change together; DRC, LVS and the core's start-up row pass
(``signoff run signoff/osa_core.toml``).

The range1 bench then read as below (extracted core, schematic
common-mode channel).

==========================================  =========  =========  =========
Figure                                      tt         ss_cold    ff_hot
==========================================  =========  =========  =========
Common-mode code error, range1 (LSB)        -0.20      -1.23      +0.14
                                            to +0.96   to +0.42   to +2.11
Differential code error, range1 (LSB)       -0.61      -0.54      -0.25
                                            to +0.68   to -0.08   to -0.12
Wrong statuses                              0          0          0
==========================================  =========  =========  =========

The +2.11 LSB at ff_hot is the finger cell on its top code (255 against
252.89). The fix also moved the unequal-parasitic codes: in the CI run of
0a446bf the unequal bench read -0.93 and +2.07 LSB at tt, -0.49 at
ss_cold and -0.09 and +0.91 LSB at ff_hot, against -0.93 and +1.07,
-0.49 and -1.09 and +0.91 before, so the (10, 100) pF code at tt moved by
one code, within the row's 3 LSB. The core's outputs now sit nearer vcm
at the fall of xon, and the residual of note 6.9 that follows CP1 - CP2
is still not traced (``cm_pin_budget`` in ``signoff/pending``).
Run: hand decks built from ``signoff sim signoff/noocel.toml one --corner
ss_cold`` with the cell, RANGE, corner and circuit edited, outputs and
phases saved, at ss_cold and ff_hot; ``signoff sim signoff/noocel.toml
range1`` at the three corners with the fix.


6.13 Common-mode amplifier's output level at ff_hot
---------------------------------------------------
Symptom: in the CI run of commit 12e29b4, cm_startup read 57.6 us at
ff_hot against 20 us, where the CI run of 46af9c3 read 10.1 us; tt and
ss_cold read 7.70 and 7.74 us. The deck rerun by hand with the channel's
nodes written out shows the common-mode outputs settled by 20 us, but
1.98 V and 105 C leave their common mode 6.46 mV above the channel's vcm,
and each clock edge of the idle channel kicks them by up to 7.3 mV more,
to 13.8 mV, so the last exit from the 10 mV band falls at 57.6 us.
Cause: the amplifier is the ``ota`` cell, whose sink replica takes MNRI's
gate from the new vic input since note 6.12, tied here to the channel's
vcm. Its switched-capacitor CMFB is proportional, so the outputs sit off
vcm by the control voltage that the sinks need less the replica's vbn.
With vic on vcm, MNRT's drain (0.557 V) now follows the tail (0.559 V),
yet the control voltage sits 6.34 mV above vbn at ff_hot, -0.42 mV at tt
and -6.87 mV at ss_cold (the outputs' offsets at 60 us). The same ff_hot
deck at 27 C reads +6.35 mV, so the spread follows the process corner and
not leakage. With MNRI's gate on the cell's own vbnc, as before note
6.12, the decks read -0.79 mV at ff_hot, -4.70 mV at tt and -7.24 mV at
ss_cold, and settled at 10.1, 10.1 and 7.8 us: MNRT's lower drain there
offsets part of the rest of the replica's error at the amplifier's 2 uA.
Attempts, each a hand edit of the ff_hot deck of that CI run (schematic
common-mode channel, extracted core), and of the tt and ss_cold decks
where said:

1. vic 30 mV below and above vcm: +5.74 and +7.17 mV, 55.1 and 57.6 us.
2. vic on the amplifier's vbn: -4.85 mV and 10.2 us at ff_hot, but
   -8.53 mV and 12.6 us at tt and -11.2 mV with the outputs never inside
   10 mV at ss_cold.
3. vic on the amplifier's bias node ibc: -7.24 mV and 12.6 us at ff_hot,
   further off than 2 in the direction that failed ss_cold.

Fix: none yet. The row is listed in ``signoff/pending`` with these
figures. The ways left are an amplifier for the common-mode channel whose
replica keeps MNRI on vbnc (the core keeps vic), which the hand decks
above show meeting the row at the three corners, or a CMFB that
integrates instead of a proportional one, and a smaller kick from the
idle channel's CMFB switches; each needs the common-mode rows run again
at the three corners.
Run: ``signoff sim signoff/noocel.toml cm_startup --corner ff_hot`` on
12e29b4 (57.6 us), and its ff_hot, tt and ss_cold decks from the CI run
rerun by hand with the outputs, vcm, cmfb, vbn, the tail and MNRT's drain
written out, as edited above.
