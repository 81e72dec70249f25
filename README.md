# Noocel

Noocel is a SKY130 capacitance-to-digital channel for mutual-capacitance
touch controllers. It converts the differential capacitance dC = C1 - C2 of
one sensing cell with up to 100 pF of parasitic on each plate into an 8-bit
code, at 5 mV/fF (RANGE = 0, full scale +/-180 fF) or 1 mV/fF (RANGE = 1,
+/-900 fF). The front end is a fully differential switched-capacitor charge
amplifier that uses oversampling successive approximation: over 32 steps of
nested non-overlapping phases, C_OSA absorbs the error that the parasitics
leave, while C_D stays connected and a cross-coupled replica C_X returns its
charge. Each sense pin is isolated from C_OSA and C_D while the excitation
and replica charges meet, so the gain does not follow the trace resistance
of the panel. The held output is then sampled by a top-plate CDAC and
resolved by a StrongARM comparator and the SAR logic. The channel runs from
a 200 kHz clock, 1.62 to 1.98 V and -40 to 105 C.

## 1. Block diagram

The bench supplies everything to the left of the pins.

```
 bench                    |  Noocel channel
 VR 0.9 V ---[50R]--------+--> TX driver --TX----------+-- C1 --+-- AP --[iso]-- AI --+-- C_OSA -- BP (OTA inn) --+
                          |                            +-- C2 --+-- AN --[iso]-- AJ --+-- C_OSA -- BN (OTA inp) --+--> OTA + SC CMFB
                          |              CP1, CP2 to ground at the cell   C_X on the pins, C_D and C_H inside          |
                          |                                                                        OUTN, OUTP -+--> CDAC (vinp, vinn)
 CLK 200 kHz --[50R]------+--> clockgen: ph1 ph2 ph3 tx xon blank rst sample cmp_clk, cph1 cph2 <-- enables -- SAR logic (d_cosim) <-- comparator
 IBIAS 5 uA, VREFP 0.9 V, VREFN 0 V, RST_N, START, RANGE                                                       --> CODE[7:0], DONE
```

The blocks and their sources are listed below.

| Block | Source | Contents |
|---|---|---|
| ota | `cells/ota.sch` | folded-cascode OTA, low-Vt input pair, sinks set by the CMFB |
| cmfb | `cells/cmfb.sch` | switched-capacitor CMFB on the free-running phases, VCM divider |
| osa_network | `cells/osa_network.sch` | pin isolation switches, C_OSA, C_H, C_D and C_X unit arrays, hold, reset and phase switches, TX driver, RANGE |
| osa_core | `spice/osa_core.spice`, `layout/osa_core.tcl` | ota, cmfb and osa_network, drawn as one core |
| clockgen | `cells/clockgen.sch` | nested phases, xon delay, blank window, sample and comparator clocks, CMFB phases |
| comparator | `cells/comparator.sch` | StrongARM with NAND SR latch |
| cdac | `cells/cdac.sch` | 2 x 128 unit instances of 39.6 fF, monotonic switching |
| sample_select | `cells/sample_select.sch` | differential or common-mode top-plate sampling, selected by en_cm |
| cm_network | `cells/cm_network.sch` | common-mode sense, hold and return network on the pins, its dummy side |
| cm_bias | `cells/cm_bias.sch` | CM_EN supply switch and 1.5 uA bias mirrored from the core's bias diode |
| cm_channel | `spice/cm_channel.spice` | cm_bias, ota, cmfb and cm_network: the common-mode channel, attached at the core's pins |
| noocel | `spice/noocel.spice` | the whole channel |
| SAR logic | `rtl/sar_logic.sv`, `rtl/sar_cosim.sv`, `spice/sar_digital.spice` | sequencer and register, run in d_cosim under Icarus |

The core is drawn by one Magic script and signed off on its own in
`signoff/osa_core.toml` (DRC, LVS, capacitance extraction and a start-up
row). The channel benches of `signoff/noocel.toml` simulate its extracted
netlist, except the mismatch samples (the offset row and the front-end
mismatch rows), which run on the core's schematic as the specification
states the offset row. The OTA and CMFB loop benches break the loop between
the OTA and the network, inside the drawn core, so they run on the
schematic blocks.
The layout is shown in `doc/osa_core_layout.png`, made by
`make layout-png`.

The common-mode channel holds the sense pins' common mode and measures
C_cm = (C1 + C2) / 2, so that a finger can be told from water. It meets
the core at its pins in `spice/noocel.spice`, and with CM_EN high at START
the logic converts its outputs in a second SAR pass and decides STATUS.
CM_EN high is the channel's normal mode, in which every conversion bench
runs; the `cm_off` bench converts with CM_EN low. Unequal plate parasitics
are held up to C_cm = 250 fF, where the common-mode code reaches its top;
a larger C_cm reads as fully touched, and the sense pins' common mode is
then no longer held.

The stage inverts, so the CDAC takes vinp from OUTN, and positive dC gives
codes above 128. The ideal code is 127.5 + VR dC / (C_D LSB), with C_D
measured on a replica in each deck at its corner.

## 2. Results

The table below is generated with the datasheet from the sign-off run that
it names (`make datasheet`). Each row gives every CI corner: tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 105 C, low
R and C). The channel benches simulate the extracted core with the other
blocks as schematics, while the OTA and CMFB loop benches and the noise
estimate run on the schematic blocks of the core, as the View column says.

<!-- results:begin -->
<!-- Generated by doc/datasheet.py (make datasheet RUN=/tmp/x/build/signoff COMMIT=0a446bf DATE=2026-12-24), not edited by hand. -->

The figures come from `signoff run` on both configurations at commit 0a446bf on 2026-12-24. The conditions of each row are given in `doc/datasheet.rst`, and the open items with their reasons in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status | View | Bench |
|---|---|---|---|---|---|---|---|
| gain_error | +/-1 % | -0.107 | -0.261 | 0.111 | met | extracted core | convert |
| parasitic_shift | +/-1 LSB | 0 | 0 | 0 | met | extracted core | convert |
| range1_codes | +/-3 LSB | 0.681 | -0.544 | -0.247 | met | extracted core | range1 |
| offset | +/-4 LSB | -1.89 to 1.69 (mean +/- 3 sigma, 20 samples) | - | - | met | schematic | offset |
| convert_typical | +/-3 LSB | -0.0745 | - | - | met | extracted core | convert |
| convert | +/-3 LSB | -0.0745 | -0.491 | -0.0879 | met | extracted core | convert |
| power | at most 150 uW | 126 | - | - | met | extracted core | convert |
| ota_phase_margin | at least 55 deg | 88.9 | 69.1 | 85.2 | met | schematic | ota_loop |
| cmfb_phase_margin | at least 50 deg | 90.9 | 97.6 | 90.1 | met | schematic | cmfb_loop |
| startup | at most 20 us | 6.94 | 10.4 | 7.00 | met | extracted core | startup |
| model_agreement | +/-2 LSB | 0 | 1 | 0 | met | model | model |
| inl | at most 1 LSB (stretch) | 0.178 | 0.193 | 0.174 | met, stretch | model | model |
| noise | at most 0.5 fF (stretch) | 1.91 (missed) | 1.63 (missed) | 2.21 (missed) | missed at tt, ss_cold, ff_hot, stretch | schematic blocks | noise |
| core_area | reported | 163,772 (the bounding box of osa_core) | - | - | reported, stretch | layout | - |
| logic_bench | at most 0 | 0 | - | - | met | RTL in Icarus | sar_bench |
| logic_reset | at most 0 | 0 | - | - | met | RTL in Icarus | sar_bench |
| logic_setup_slack | at least 0 ns | 7.68 | - | - | met | routed logic | sar_flow |
| logic_hold_slack | at least 0 ns | 0.0953 | - | - | met | routed logic | sar_flow |
| logic_route_violations | at most 0 | 0 | - | - | met | routed logic | sar_flow |
| hold_charge_shift | +/-1 LSB | -1.03 to 1.05 (mean +/- 3 sigma, 10 samples) (missed) | - | - | missed at tt | schematic | mismatch |
| mismatch_gain | +/-1 % | -0.245 to 0.212 (mean +/- 3 sigma, 10 samples) | - | - | met | schematic | mismatch |
| fullscale_codes | +/-3 LSB | 0.692 | -0.289 | 0 | met | extracted core | fullscale |
| phase_guards | at least 10 ns | 20.9 | 29.0 | 17.5 | met | schematic, extracted core as load | clockgen |
| xon_lag | 70 to 130 ns | 88.7 | 127 | 73.3 | met | schematic, extracted core as load | clockgen |
| sar_ph2_pulses | at most 0 | 0 | 0 | 0 | met | schematic, extracted core as load | clockgen |
| phase_edges | at most 0 | 0 | 0 | 0 | met | schematic, extracted core as load | clockgen |
| idle_ph2 | at most 0 | 0 | 0 | 0 | met | extracted core | startup |
| idle_reset | at most 0 | 0 | 0 | 0 | met | extracted core | startup |
| blank_after_xon | at least 30 ns | 63.5 | 92.6 | 47.4 | met | schematic, extracted core as load | clockgen |
| phase_edges_fast_cold | at most 0 | - | - | 0 (-40 C) | met | schematic, extracted core as load | clockgen |
| sar_sample_fast_cold | at most 90 mV | - | - | 0.784 (-40 C) | met | extracted core | fastcold |
| codes_fast_cold | +/-3 LSB | - | - | 1.03 (-40 C) | met | extracted core | fastcold |
| trace_gain | +/-1 % | -0.214 | - | - | met | extracted core | traces |
| top_attenuation | at most 2 % | 0.656 | 0.604 | 0.760 | met | schematic | model_cdac |
| cm_phase_margin | at least 50 deg | 75.7 | 78.1 | 76.3 | met | schematic | cm_loop |
| cm_startup | at most 20 us | 7.70 | 7.74 | 57.6 (missed) | missed at ff_hot | extracted core | cm_startup |
| unequal_cp_codes | +/-3 LSB | 2.07 | -0.491 | 0.912 | met | extracted core | unequal |
| unequal_cp_gain | +/-1 % | -0.113 | -0.272 | 0.0276 | met | extracted core | unequal |
| low_cp_gain | +/-1 % | -0.282 | -0.209 | -0.324 | met | extracted core | unequal |
| cm_codes | +/-3 LSB | 0.958 | -1.23 | 2.11 | met | extracted core | range1 |
| touch_status | at most 0 | 0 | 0 | 0 | met | extracted core | range1 |
| power_cm_low | at most 150 uW | 87.7 | - | - | met | extracted core | cm_off |
| convert_cm_low | +/-3 LSB | 0.0745 | - | - | met | extracted core | cm_off |
| core_startup | at most 20 us | 10.1 | 10.2 | 10.2 | met | extracted core | core_startup |

Rows missed in this run: hold_charge_shift, cm_startup.
<!-- results:end -->

The rows at the fast cold crossing (ff, -40 C, 1.98 V, low R and C) stand
in the ff_hot column with their temperature. The drawn core is signed off
on its own in `signoff/osa_core.toml` (DRC, LVS, capacitance extraction and
its start-up row), and its area is the core_area row.

Every open item, with its figure, is listed in `signoff/pending` and in
section 10 of the datasheet.

The model rows come from the model bench, which fits the model at each CI
corner from block runs (extracted core) and converts one cell in
transistors as its reference. The model, its fit and the sweeps against CP
and over the full code range are in `doc/model.rst`.

## 3. Usage

One conversion at the typical corner, dC = +40 fF and CP1 = CP2 = 100 pF,
printing the code and its ideal:

    make convert

Everything that CI runs, the Python tests and the whole sign-off:

    make test

`make test` builds the netlists, the logic and the core's layout, runs the
Python tests, and then `signoff run` on `signoff/osa_core.toml` and on
`signoff/noocel.toml`. It needs `signoff`, the project's sign-off command,
installed on the path with ngspice, xschem, Icarus, Magic, Netgen, KLayout
and the SKY130 kit under `$PDK_ROOT`. The last line of each run is its
verdict, and only a last line of `SIGNOFF PASS` is signed off. Items that
are not met yet are listed in `signoff/pending`, which CI prints first;
with those open, the verdict is `SIGNOFF OPEN`.

The block benches and conversions at +/-100 fF at the crossings of the
corners (ss at 105 C and 1.62 V, ff at 105 C and 1.62 V, ff at -40 C and
1.98 V, and transistors against passives of the other corner) run outside
CI:

    make crossings

The real-number model (`model/noocel_model.sv`) takes its parameters from
block runs at a corner in the `model` bench, which also converts one cell in
transistors as its reference. Two sweeps of the fitted model run outside CI
at tt and keep their tables and plots under `doc/`: the gain error and codes
against CP from 1 pF to 1 nF with transistor conversions at 1 pF, 10 pF,
100 pF and 1 nF, and the full-code transfer and INL on both ranges:

    make cp-sweep
    make linearity

The noise row is an estimate from .noise. A transient check of it runs the
front end at tt with seeded random sources for the OTA's input noise and
the hold switch's thermal noise, at CP1 = CP2 = 10 pF and 100 pF, and keeps
the spread of the held output over the seeds in `doc/noise_transient.csv`
(datasheet section 7). The step check and the runs of each source alone
keep theirs beside it:

    make noise-transient
    make noise-transient-step
    make noise-transient-sources

The datasheet's tables and plots and the results table above are made from
a sign-off run's figures (`build/signoff` by default) by one command, which
names the run by the commit and date given or read from git:

    make datasheet RUN=build/signoff COMMIT=15361b6 DATE=2026-12-23

## 4. Run time

Each bench below was timed with /usr/bin/time as the user and system
time of `signoff sim` of that bench at tt (fastcold at ff_hot and -40
C), which runs the bench's cases side by side. The benches ran on this
machine while other simulations of the project kept further ngspice runs
busy, so the figures are those of a loaded machine, as in a CI run.
Every conversion runs with CM_EN high (51 cycles) except that of
`cm_off`, and the conversions whose rows read only the differential code
stop after the differential pass (42 cycles, design note 3.28). The
environment variable NOOCEL_WORKERS caps the cases of a command bench
that run at once.

| Bench | Core | CPU time a run | Runs in CI | CPU time in CI |
|---|---|---|---|---|
| offset, one conversion a sample | schematic | 1.99 min (1) | 20 | 39.8 min |
| convert, three conversions and two front-end runs | extracted | 15.5 min (2) | 3 | about 46.5 min (2) |
| unequal, two conversions and four front-end runs | extracted | 20.9 min at ss_cold (3) | 3 | about 62.8 min (3) |
| range1, five conversions | extracted | not timed alone (4) | 3 | about 39 min (4) |
| mismatch, one sample | schematic | 2.68 min (1) | 10 | 26.8 min |
| model | extracted | 6.01 min (2) | 3 | 18.0 min (2) |
| fullscale, two conversions | extracted | 4.50 min (2) | 3 | 13.5 min (2) |
| clockgen | schematic, extracted core as load | 3.36 min | 4 | 13.4 min |
| traces, two front-end runs | extracted | 10.1 min | 1 | 10.1 min |
| fastcold, two conversions at -40 C | extracted | 9.11 min | 1 | 9.1 min |
| startup | extracted | 0.94 min | 6 (3 for a planted fault) | 5.6 min |
| cm_off, one conversion with CM_EN low | extracted | 2.62 min | 1 | 2.6 min |
| sar_flow, osa_core configuration, model_cdac, noise, ota_loop, cmfb_loop, cm_loop, cm_startup, sar_bench | | timed at commit c70d1f7 | | about 5 min |
| Total, as measured and estimated | | | | about 292 min |

(1) Measured at commit 3675f3a with two cases at once (NOOCEL_WORKERS=2)
beside one to four ngspice runs of other work: offset with two samples,
mismatch with ten. (2) The earlier figure (16.7, 6.41 and 5.25 min) less
the share that the same bench saved when it was run before and after the
change side by side, as listed below. (3) The figure measured at ss_cold
before design notes 3.27 and 3.28 (21.9 min) less the share that the
stop after the differential pass saved at tt in the pair below. The 1 pF
runs at four OSA steps of note 3.27 save about two of the bench's four
front-end runs' time and are not counted. (4) Five conversions at about
2.6 CPU minutes each, the convert bench's figure.

The benches timed before and after the cuts of design notes 3.28 and
3.29 are listed below. Each pair ran at the same time on the same load,
with identical figures in both runs except the mismatch bench's 100 pF
held outputs and the shift read from them, which moved within their
scatter (note 3.29). The machine was slower during the convert, model,
unequal and fullscale pairs than in the earlier measurements of the
table above.

| Bench, at tt | Before | After | Saved |
|---|---|---|---|
| offset, two samples | 4.41 min | 3.98 min | 10 % |
| convert | 24.8 min | 23.1 min | 7 % |
| mismatch, ten samples | 33.3 min | 26.8 min | 20 % |
| model | 10.8 min | 10.1 min | 6 % |
| unequal | 26.9 min | 25.7 min | 4 % |
| fullscale | 9.90 min | 8.49 min | 14 % |

The total counts unequal without the cut of its 1 pF runs, so it is high
by an amount that was not measured. It is still over the 250 CPU minutes
of the stage before and far over the 140 minutes that 30 minutes of wall
time hold on 8 cores. The largest shares left are the held-output runs
of 100 pF on the drawn core, which need 32 OSA steps (design note 3.30),
and the whole conversions of range1, unequal and convert.

The `.ci/run` of commit 0a446bf on a fresh clone with 8 cores and an
empty HOME passed in 70 min 34 s of wall time, against 91 min for commit
46af9c3 before the cuts of design notes 3.28 and 3.29 and 50 min 32 s for
commit 5422ba6 before the common-mode channel ran in every conversion.
Its processes took 530 CPU minutes of user and system time under that
load (614 for 46af9c3). In it, three of the mismatch bench's thirty
front-end runs were run again at reltol = 1e-4 for a lost latch state
(design note 3.31). The run-time aim of 30 minutes is not met (`ci_time`
in `signoff/pending`).

## 5. Documents

- `doc/datasheet.rst`: the datasheet of the channel, with the results of
  every row by corner.
- `doc/design_review.rst`: the review findings of the plan and the runs
  that cover them.
- `doc/model.rst`: the real-number model, its fit and its results.
- `doc/design_notes.rst`: the design failures met while building the
  channel.
